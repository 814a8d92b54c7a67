napix model pixel mismatch
* Sixteen tiles, each on its own reference current at the array's density, light one pixel each
* (a different position in every tile) to a 0.6 V drop. The header's MOS corner is swapped for its
* mismatch section with a fixed seed, so each instance draws once and the run repeats exactly.
.include @HEADER@
.include @NETLIST@

VVDDA vdda 0 {vdd}
VCM hold 0 {0.6*vdd}
VDROP lit 0 0
@TILES@

.dc VDROP 0 0.6 0.6
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt @PROBES@
rusage all
.endc
.end
