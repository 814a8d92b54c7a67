#!/usr/bin/env python3
"""Napix datasheet curves."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import napix_measure as measure  # noqa: E402

SPOTS = ((64, 1.0), (16, 4.0), (4, 16.0))
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")
COLOURS = ("#1f4e79", "#2e8b57", "#c0504d", "#7f6084", "#d08a2e")


def corner_key(name):
    return (CORNER_ORDER.index(name), name) if name in CORNER_ORDER else (len(CORNER_ORDER), name)


def spot_codes(text):
    """Code of each spot in one focus bench log, by the number of lit pixels."""
    records = measure.frames(measure.figures(text), ("code", "lit"))
    codes = {}
    for record in records:
        lit = int(record["lit"])
        if lit in codes:
            raise measure.MeasureError(f"two frames light {lit} pixels")
        codes[lit] = int(record["code"])
    for lit, _ in SPOTS:
        if lit not in codes:
            raise measure.MeasureError(f"no frame lights {lit} pixels")
    return codes


DRAWN = (("napix_tile", "tile"), ("napix_bias", "bias"), ("napix_integrator", "integrator"),
         ("napix_comparator", "comparator"))


def run_view(text):
    """View of the drawn blocks that a run simulated, from the cells it included.

    Names the extracted blocks in a fixed order, whatever their order in the cells file,
    and reads "schematic" when none of them was extracted.
    """
    if ".subckt napix_tile " not in text.lower():
        raise measure.MeasureError("the run's cells hold no napix_tile")
    extracted = [short for cell, short in DRAWN if f"* {cell}, extracted" in text]
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def focus_results(folder):
    """Codes and tile view of every corner that a focus bench folder holds."""
    folder = pathlib.Path(folder)
    results = {}
    for log in sorted(folder.glob("*/command.log")):
        corner = log.parent.name
        cells = log.parent / "cells.spice"
        if not cells.is_file():
            raise measure.MeasureError(f"{corner} has no cells.spice, so its view is unknown")
        try:
            codes = spot_codes(log.read_text())
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{corner}: {error}") from None
        try:
            exposure = int(measure.number(measure.figures(log.read_text()), "exposure_clocks"))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{corner}: {error}") from None
        results[corner] = {"codes": codes, "exposure": exposure, "view": run_view(cells.read_text())}
    if not results:
        raise measure.MeasureError(f"no focus bench log under {folder}")
    return dict(sorted(results.items(), key=lambda item: corner_key(item[0])))


def draw_focus(results, output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.2, 3.2), dpi=110)

    # draw one bar a corner in each spot's group
    width = 0.8 / len(results)
    for index, (corner, result) in enumerate(results.items()):
        positions = [spot + (index - (len(results) - 1) / 2) * width for spot in range(len(SPOTS))]
        heights = [result["codes"][lit] for lit, _ in SPOTS]
        bars = axes.bar(positions, heights, width * 0.9, color=COLOURS[index % len(COLOURS)],
                        label=f"{corner}, EXP {result['exposure']}, {result['view']}")
        axes.bar_label(bars, fontsize=7, padding=1)

    # mark full scale
    axes.axhline(255, color="grey", linewidth=0.8, linestyle="--")
    axes.text(0.99, 250, "full scale", fontsize=7, color="grey", ha="right", va="top", transform=axes.get_yaxis_transform())

    # label the spots and the axes
    axes.set_xticks(range(len(SPOTS)), [f"{lit} pixels at {level:g} nA" for lit, level in SPOTS], fontsize=8)
    axes.set_ylabel("code")
    axes.set_ylim(0, 270)
    axes.set_title("Code against spot size, 64 nA in all, exposure for a 0.6 V focused drop", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--focus", required=True, help="focus bench folder of a signoff run, one subfolder a corner")
    parser.add_argument("--output", default="doc/focus_codes.png")
    arguments = parser.parse_args(argv)
    try:
        results = focus_results(arguments.focus)
    except (OSError, measure.MeasureError) as error:
        print(f"Error: plots: {error}")
        return 1
    for corner, result in results.items():
        codes = ", ".join(f"{lit} lit: {result['codes'][lit]}" for lit, _ in SPOTS)
        print(f"plots: focus {corner} (EXP {result['exposure']}, {result['view']}): {codes}")
    draw_focus(results, arguments.output)
    print(f"plots: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
