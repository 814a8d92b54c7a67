#!/bin/sh
# 16 by 16 study runner
set -eu

run=${MODEL_RUN:-build/signoff/napix.sim.model/spec/model/tt}
out=${STUDY_DIR:-build/array16}
kit=${PDK_ROOT:-/opt/pdk}
root=$(pwd)
decks="vrst_wake window_dark line_load integrator_line window_spots"

# check the inputs
if [ ! -f "$run/cells.spice" ]; then
    echo "study: no extracted netlist in $run, run make model-run first"
    exit 1
fi
grep -q "napix_tile, extracted by Magic" "$run/cells.spice" || { echo "study: $run/cells.spice holds no extracted tile"; exit 1; }
mkdir -p "$out"

# write the start-up file with the kit's compiled models
models=$(ls "$kit"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi 2>/dev/null || true)
[ -n "$models" ] || { echo "study: no compiled device models under $kit"; exit 1; }
{ echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set norefvalue"; echo "set numdgt=10"
  for model in $models; do echo "osdi $model"; done; } > "$out/.spiceinit"

# write every deck of every corner
jobs=""
for corner in tt slow_cold fast_hot; do
    mkdir -p "$out/$corner"
    sed "s|@PDK_ROOT@|$kit|g" "study/$corner.spice" > "$out/$corner/header.spice"
    list=$decks
    [ "$corner" = slow_cold ] || list="$list leakage"
    [ "$corner" = tt ] && list="$list cpu_tiles4 cpu_tiles16"
    for deck in $list; do
        sed -e "s|@HEADER@|$root/$out/$corner/header.spice|" -e "s|@NETLIST@|$root/$run/cells.spice|" \
            -e "s|@ROOT@|$root|g" "study/$deck.sp" > "$out/$corner/$deck.sp"
        jobs="$jobs $corner/$deck"
    done
done

# write the dark-window deck on three fixed mismatch draws at tt
for seed in 11 12 13; do
    sed -e "s|@PDK_ROOT@|$kit|g" -e "s|^\(\.lib .*cornerMOS[a-z]*\.lib mos_tt\)$|\1_mismatch|" \
        -e "s| seed=1 | |" "study/tt.spice" > "$out/tt/mismatch$seed.spice"
    grep -q "mos_tt_mismatch$" "$out/tt/mismatch$seed.spice" || { echo "study: no mismatch section in the tt header"; exit 1; }
    echo ".option seed=$seed" >> "$out/tt/mismatch$seed.spice"
    sed -e "s|@HEADER@|$root/$out/tt/mismatch$seed.spice|" -e "s|@NETLIST@|$root/$run/cells.spice|" \
        -e "s|@ROOT@|$root|g" "study/window_mismatch.sp" > "$out/tt/window_mismatch$seed.sp"
    jobs="$jobs tt/window_mismatch$seed"
done

# run them, three at once
echo "study: running $(echo "$jobs" | wc -w | tr -d ' ') decks, three at once, one thread each"
echo "$jobs" | tr ' ' '\n' | grep . | xargs -P 3 -I {} sh -c \
    'cd "$1/$(dirname {})" && SPICE_USERINIT_DIR="$1" timeout 1800 ngspice -b "$(basename {}).sp" > "$(basename {}).log" 2> "$(basename {}).err"; echo "rc=$?" >> "$(basename {}).log"; echo "study: finished {}"' \
    sh "$root/$out"

# check every log and print its figures
status=0
for job in $jobs; do
    log="$out/$job.log"
    if ! grep -q "^rc=0$" "$log" || ! grep -q "^deck complete" "$log" \
        || grep -Eiq "^error|failed|no such|timestep too small" "$log" "$out/$job.err"; then
        echo "study: $job failed, see $log"
        status=1
        continue
    fi
    if ! grep -q "^figure " "$log"; then
        echo "study: $job printed no figure, see $log"
        status=1
        continue
    fi
    if grep "^figure " "$log" | grep -Evq "^figure [a-z0-9_]+ = -?[0-9.]+([eE][-+]?[0-9]+)?$"; then
        echo "study: $job printed a figure without a number, see $log"
        status=1
        continue
    fi
    grep "^figure " "$log" | sed "s|^figure |$job |"
    grep "^Total analysis time" "$log" | sed "s|^Total analysis time (seconds) = *|$job analysis_s = |"
    grep "^Total iterations" "$log" | sed "s|^Total iterations = *|$job iterations = |"
done
exit $status
