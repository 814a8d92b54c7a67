#!/usr/bin/env python3
"""Napix single-frame benches: each spot runs the whole macro from power-up to its first code."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import napix_bench as bench  # noqa: E402
import napix_measure as measure  # noqa: E402

PIXELS = 64
CENTRE = (27, 28, 35, 36)
RING = (18, 19, 20, 21, 26, 29, 34, 37, 42, 43, 44, 45)
FOCUS_EXPOSURE = 55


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


def focus_runs():
    """64 nA on 64, 16 and 4 pixels, each at EXP 55."""
    return {
        "lit64": (FOCUS_EXPOSURE, [1.0] * PIXELS),
        "lit16": (FOCUS_EXPOSURE, lit(RING + CENTRE, 4.0)),
        "lit4": (FOCUS_EXPOSURE, lit(CENTRE, 16.0)),
    }


def overrange_runs():
    """Every pixel at 20 nA, at the shortest and the longest exposure that the bench tries."""
    return {"exp40": (40, [20.0] * PIXELS), "exp400": (400, [20.0] * PIXELS)}


def focus(logs, codes):
    values = {}
    for index, name in enumerate(("lit64", "lit16", "lit4"), 1):
        values[f"frame{index}_lit"] = name[3:]
        values[f"frame{index}_code"] = str(single(codes, name))
    result = measure.focus(values)
    result["power_mw"] = measure.number(measure.figures(logs["lit4"]), "power_mw")
    return values, result


def macro_runs():
    """The uniform and the focused spot of the focus bench."""
    runs = focus_runs()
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
    return values, measure.macro(values)


def overrange(logs, codes):
    values = {f"frame{index}_code": str(single(codes, name)) for index, name in enumerate(("exp40", "exp400"), 1)}
    return values, measure.overrange(values)


def single(codes, name):
    if len(codes[name]) != 1:
        raise measure.MeasureError(f"the {name} run strobed {len(codes[name])} codes, not one")
    return codes[name][0]


BENCHES = {"focus": (focus_runs, focus), "macro": (macro_runs, macro), "overrange": (overrange_runs, overrange)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    arguments = parser.parse_args(argv)
    runs, judge = BENCHES[arguments.bench]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        text = bench.template("frame.sp", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        decks = {name: deck(text, clocks, levels) for name, (clocks, levels) in runs().items()}
        logs, codes = bench.run_all(decks, folder)
        values, result = judge(logs, codes)
        result["analysis_s"] = bench.analysis_seconds(logs)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"Error: {arguments.bench} bench failed: {error}")
        return 1
    for name, value in list(values.items()) + list(result.items()):
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
