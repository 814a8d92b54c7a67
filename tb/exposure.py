#!/usr/bin/env python3
"""Napix exposure for a 0.6 V focused drop"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import napix_bench as bench  # noqa: E402
import napix_measure as measure  # noqa: E402

# A focused pixel may end this far from 0.6 V, one clock's worth of drop at 16 nA.
DROP_TOLERANCE = 0.012
TARGET = 0.6


def pixel_deck(header, netlist):
    """The pixel bench as a command bench's deck, its probes renamed for the netlist's tile."""
    title, _, body = bench.template("pixel.sp", header, netlist).partition("\n")
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    for pixel in (0, 1):
        text = text.replace(f"v(xt0.xp{pixel}.s)", f"v({bench.storage_node(netlist, 'xt0', pixel)})")
    return text


def search_figures(text):
    """Exposure in clocks and the drop of the lit pixel from a pixel bench log."""
    values = measure.figures(text)
    clocks = measure.number(values, "exposure_clocks")
    drop = measure.number(values, "drop_lit_v")
    if clocks != int(clocks) or not 11 <= clocks <= 400:
        raise measure.MeasureError(f"the exposure search gave {clocks} clocks, outside 11 to 400")
    if abs(drop - TARGET) > DROP_TOLERANCE:
        raise measure.MeasureError(f"the lit pixel dropped {drop} V at {int(clocks)} clocks, not {TARGET} V")
    return int(clocks), drop


def focused_exposure(header, netlist, folder):
    """Run the pixel bench at the corner and return the exposure nearest a 0.6 V drop and that drop."""
    text = bench.run(pixel_deck(header, netlist), "exposure", pathlib.Path(folder))
    clocks, drop = search_figures(text)
    print(f"exposure: {clocks} clocks for a drop of {drop:.4f} V", file=sys.stderr, flush=True)
    return clocks, drop
