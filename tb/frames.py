#!/usr/bin/env python3
"""Napix single-frame benches: each spot runs the whole macro from power-up to its first code."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import exposure  # noqa: E402
import napix_bench as bench  # noqa: E402
import napix_measure as measure  # noqa: E402

PIXELS = 64
CENTRE = (27, 28, 35, 36)
RING = (18, 19, 20, 21, 26, 29, 34, 37, 42, 43, 44, 45)
FOCUS_EXPOSURE = 55
# pixel 27 of the focused spot, the last place of the first tile
FOCUSED_TILE = "xtop.xarray.xt0"
FOCUSED_PLACE = 15
FAST_FRAME_CLOCKS = 500
FAST_EXPOSURE_MAX = 100
OVERRANGE_LEVEL = 20.0


def spot(levels):
    """Photodiode lines for a level in nA on each pixel, one source a level."""
    sources = {}
    lines = []
    for pixel, level in enumerate(levels):
        name = sources.setdefault(level, f"lev{len(sources)}")
        lines.append(f"XPD{pixel} pd{pixel} 0 {name} napix_photodiode")
    return "\n".join([f"V{name.upper()} {name} 0 {level:g}" for level, name in sources.items()] + lines)


def lit(pixels, level):
    return [level if pixel in pixels else 0.0 for pixel in range(PIXELS)]


def deck(text, clocks, levels, save="", measures=""):
    """The frame template for one spot, with a bench's own saved vectors and measures added."""
    if len(levels) != PIXELS:
        raise measure.MeasureError(f"a spot needs {PIXELS} levels, not {len(levels)}")
    text = text.replace("@EXPBITS@", bench.exposure_bits(clocks)).replace("@EXPCLOCKS@", str(clocks))
    text = text.replace("@SAVE@", save).replace("@MEASURE@", measures)
    return text.replace("@SPOT@", spot(levels))


def drop_probe(netlist, clocks, start=0):
    """Saved vector and measures for the drop of a pixel of the focused spot, from Isolate into Hold.

    start is the number of clocks from the first Reset phase to the frame's own.
    """
    node = f"v({bench.storage_node(netlist, FOCUSED_TILE, FOCUSED_PLACE)})"
    measures = f"""
* drop of a focused pixel, settled in Isolate against frozen in Hold
let tsettled = tstart + {start + 38}*tclk
let tfrozen = tstart + {start + 30 + clocks + 2}*tclk
meas tran vsettled find {node} at=$&tsettled
meas tran vfrozen find {node} at=$&tfrozen
let focused_drop = vsettled - vfrozen
echo "focused_drop_v = $&focused_drop"
"""
    return f"save {node}", measures


def focus_runs(clocks=FOCUS_EXPOSURE):
    """64 nA on 64, 16 and 4 pixels, each for the given exposure."""
    return {
        "lit64": (clocks, [1.0] * PIXELS),
        "lit16": (clocks, lit(RING + CENTRE, 4.0)),
        "lit4": (clocks, lit(CENTRE, 16.0)),
    }


def overrange_runs(clocks=None):
    """Every pixel at 20 nA, at the shortest and the longest exposure that the bench tries."""
    return {"exp40": (40, [20.0] * PIXELS), "exp400": (400, [20.0] * PIXELS)}


def focus(logs, codes):
    values = {}
    for index, name in enumerate(("lit64", "lit16", "lit4"), 1):
        values[f"frame{index}_lit"] = name[3:]
        values[f"frame{index}_code"] = str(single(codes, name))
    result = measure.focus(values)
    result["power_mw"] = measure.number(measure.figures(logs["lit4"]), "power_mw")
    result["focused_drop_v"] = measure.number(measure.figures(logs["lit4"]), "focused_drop_v")
    return values, result


def macro_runs(clocks=FOCUS_EXPOSURE):
    """The uniform and the focused spot of the focus bench."""
    runs = focus_runs(clocks)
    return {"lit64": runs["lit64"], "lit4": runs["lit4"]}


def macro(logs, codes):
    """Ratio and step of one mismatch sample, whose two runs must hold the same draw."""
    levels = {name: measure.number(measure.figures(logs[name]), "vcm_mv") for name in ("lit64", "lit4")}
    if abs(levels["lit64"] - levels["lit4"]) > 0.01:
        raise measure.MeasureError(f"the two runs hold different mismatch draws (VCM {levels['lit64']} and {levels['lit4']} mV)")
    values = {"vcm_mv": str(levels["lit64"])}
    for index, name in enumerate(("lit64", "lit4"), 1):
        values[f"frame{index}_lit"] = name[3:]
        values[f"frame{index}_code"] = str(single(codes, name))
    result = measure.macro(values)
    result["focused_drop_v"] = measure.number(measure.figures(logs["lit4"]), "focused_drop_v")
    return values, result


def once(text, old, new):
    """The deck with one line or block replaced; it must appear exactly once."""
    if text.count(old) != 1:
        raise measure.MeasureError(f"the frame deck holds {old.splitlines()[0]!r} {text.count(old)} times, not once")
    return text.replace(old, new)


def fast_frames(text):
    """The deck with FAST high from power-up."""
    return once(text, "VFAST fasts 0 0\n", "VFAST fasts 0 {vddd}\n")


def sequence_spot(spots):
    """Photodiode lines for one spot a frame, each taking over at the start of its frame's Reset phase."""
    if any(len(levels) != PIXELS for levels in spots):
        raise measure.MeasureError(f"a spot needs {PIXELS} levels, not {[len(levels) for levels in spots]}")
    sources = {}
    lines = []
    for pixel, series in enumerate(zip(*spots)):
        name = sources.setdefault(series, f"lev{len(sources)}")
        lines.append(f"XPD{pixel} pd{pixel} 0 {name} napix_photodiode")
    sources_lines = []
    for series, name in sources.items():
        points = [f"0 {series[0]:g}"]
        for frame, (early, late) in enumerate(zip(series, series[1:]), 1):
            points.append(f"{{tframe{frame + 1}}} {early:g} {{tframe{frame + 1}+10n}} {late:g}")
        sources_lines.append(f"V{name.upper()} {name} 0 PWL({' '.join(points)})")
    return "\n".join(sources_lines + lines)


def fast_sequence(text, spots):
    """A frame deck of the last spot made into consecutive fast frames, one spot a frame, ending two clocks
    after the last strobe."""
    count = len(spots)
    text = once(text, spot(spots[-1]) + "\n", sequence_spot(spots) + "\n")
    starts = "".join(f".param tframe{frame}='tframe1+{(frame - 1) * FAST_FRAME_CLOCKS}*tclk'\n"
                     for frame in range(2, count + 1))
    text = once(text, ".param tframe1='trelease+(wakeclocks+1)*tclk' tframe='1000*tclk'\n",
                ".param tframe1='trelease+(wakeclocks+1)*tclk' tframe='1000*tclk'\n"
                f"{starts}.csparam tlast={{tframe{count}}}\n")
    text = once(text, ".tran 50n {tframe1+(30+", f".tran 50n {{tframe{count}+(30+")
    return once(text, "* stop two clocks after the strobe rises\nstop when v(valid) > 0.8\nrun\n",
                "* stop two clocks after the last frame's strobe rises\nstop when time > $&tlast\nrun\n"
                "delete all\nstop when v(valid) > 0.8\nresume\n")


def fast_level(clocks, drop):
    """Photocurrent in nA of a focused pixel for a 0.6 V drop at the fast frames' longest exposure.

    The pixel bench found a drop at 16 nA after clocks of exposure. The drop grows with the exposure
    counted from the start of Isolate, as the search counts it, so the level scales with the exposures' ratio.
    """
    if not 11 <= clocks <= 400 or not 0.3 < drop < 0.9:
        raise measure.MeasureError(f"a drop of {drop} V after {clocks} clocks is no exposure search's answer")
    return 16.0 * exposure.TARGET / drop * clocks / FAST_EXPOSURE_MAX


def fast_runs(level):
    """The focused spot after an over-range frame, and focused, focused, uniform in consecutive fast frames."""
    focused = lit(CENTRE, level)
    uniform = [level * len(CENTRE) / PIXELS] * PIXELS
    return {"recovery": [[OVERRANGE_LEVEL] * PIXELS, focused], "steady": [focused, focused, uniform]}


def fast_decks(text, netlist, level):
    """Fast frames at EXP 100, where Idle is shortest, each run probing the drop of its second frame."""
    save, measures = drop_probe(netlist, FAST_EXPOSURE_MAX, FAST_FRAME_CLOCKS)
    return {name: fast_sequence(fast_frames(deck(text, FAST_EXPOSURE_MAX, spots[-1], save, measures)), spots)
            for name, spots in fast_runs(level).items()}


def fast(logs, codes):
    """Codes, ratio and recovery of the fast frames, with each run's analysis time.

    The ratio takes the steady run's second and third frames, which each follow a fast frame; the
    recovery compares the focused frame after an over-range frame with the focused frame after a focused one.
    """
    for name, count in (("recovery", 2), ("steady", 3)):
        if len(codes[name]) != count:
            raise measure.MeasureError(f"the {name} run strobed {len(codes[name])} codes, not {count}")
    values = {"uniform_code": str(codes["steady"][2]), "focused_code": str(codes["steady"][1]),
              "overrange_code": str(codes["recovery"][0]), "after_overrange_code": str(codes["recovery"][1])}
    result = measure.fast(values)
    result["focused_drop_v"] = measure.number(measure.figures(logs["steady"]), "focused_drop_v")
    result["after_overrange_drop_v"] = measure.number(measure.figures(logs["recovery"]), "focused_drop_v")
    for name in ("recovery", "steady"):
        result[f"{name}_analysis_s"] = bench.analysis_seconds({name: logs[name]})
    return values, result


def overrange(logs, codes):
    values = {f"frame{index}_code": str(single(codes, name)) for index, name in enumerate(("exp40", "exp400"), 1)}
    return values, measure.overrange(values)


def single(codes, name):
    if len(codes[name]) != 1:
        raise measure.MeasureError(f"the {name} run strobed {len(codes[name])} codes, not one")
    return codes[name][0]


def wakeup_deck(header, netlist):
    """The wake-up deck with the sign-off header and netlist in, which signoff adds itself to a deck bench."""
    title, _, body = bench.template("wakeup.sp", header, netlist).partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def wakeup(folder, header, netlist):
    """The wake-up run, which the runner forgives a co-simulator step taken back by under a nanosecond."""
    log = bench.run(wakeup_deck(header, netlist), "wakeup", folder / "wakeup")
    codes = measure.decode(measure.table((folder / "wakeup" / "codes.txt").read_text()))
    values = measure.with_codes(measure.figures(log), codes)
    result = measure.wakeup(values)
    for name in ("pd_current_ua", "pd_iref_ua", "pd_iref_v"):
        result[name] = measure.number(values, name)
    result["analysis_s"] = bench.analysis_seconds({"wakeup": log})
    return {f"frame{index}_code": code for index, code in enumerate(codes, 1)}, result


# bench: its runs, its judge, and whether its spots are exposed for a 0.6 V focused drop
BENCHES = {"focus": (focus_runs, focus, True), "macro": (macro_runs, macro, True),
           "overrange": (overrange_runs, overrange, False), "fast": (macro_runs, fast, True)}


def measured(bench_name, folder, header, netlist):
    """Printed values and judged results of one whole-macro bench."""
    if bench_name == "wakeup":
        return wakeup(folder, header, netlist)
    runs, judge, focused = BENCHES[bench_name]
    text = bench.frame_template("frame.sp", header, netlist)
    extra = {}
    if focused:
        clocks, drop = exposure.focused_exposure(header, netlist, folder / "exposure")
        extra["exposure_clocks"] = clocks
        if bench_name == "fast":
            extra["fast_level_na"] = fast_level(clocks, drop)
            decks = fast_decks(text, netlist, extra["fast_level_na"])
        else:
            save, measures = drop_probe(netlist, clocks)
            decks = {name: deck(text, clocks, levels, save, measures) for name, (clocks, levels) in runs(clocks).items()}
    else:
        decks = {name: deck(text, clocks, levels) for name, (clocks, levels) in runs().items()}
    logs, codes = bench.run_all(decks, folder)
    values, result = judge(logs, codes)
    result.update(extra)
    result["analysis_s"] = bench.analysis_seconds(logs)
    return values, result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=list(BENCHES) + ["wakeup"])
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        values, result = measured(arguments.bench, folder, header, netlist)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"Error: {arguments.bench} bench failed: {error}")
        return 1
    for name, value in list(values.items()) + list(result.items()):
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
