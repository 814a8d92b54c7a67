#!/usr/bin/env python3
"""Napix level shifter down"""
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
from drawing import Canvas  # noqa: E402

# Columns left to right, each a PMOS above an NMOS: the PMOS's well, then (w, l, gate, source, drain).
# The PMOS wells sit at different supplies, so the columns keep 1.8 um of PWell between them (NW.b1).
COLUMNS = [
    ("VDDA", (1, 0.4, "IN", "VDDA", "INB"), (0.5, 0.45, "IN", "VSS", "INB")),
    ("VDDD", (2, 0.4, "INB", "VDDD", "OUT"), (0.5, 0.45, "INB", "VSS", "OUT")),
]
COLUMN_PITCH = 5.0

# tracks from the active outward, the nets of one entry sharing a track on either side of the cell
NMOS_TRACKS = ["INB", "OUT", "VSS"]
CHANNEL = [("IN", "INB")]
PMOS_TRACKS = ["INB", "OUT", ("VDDA", "VDDD")]
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3

# Metal3 trunks, the input's side on the left and the output's on the right
TRUNK_X = {"VDDA": -5.0, "VSS": -4.0, "IN": -3.0, "INB": 9.0, "OUT": 10.0, "VDDD": 11.0}
PORTS = ["VDDA", "VDDD", "VSS", "IN", "OUT"]

layout = db.Layout()
layout.dbu = 0.001
canvas = Canvas(layout)
variants = {}
tracks = {}
trunk_span = {}


def device(cell, pcell, params, x, y):
    """Place one kit PCell, drawn once for each set of parameters and kept as a static cell."""
    key = (pcell, tuple(sorted(params.items())))
    if key not in variants:
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        index = layout.convert_cell_to_static(proxy.cell_index())
        name = pcell + "_" + "_".join(str(value).replace(".", "p") for _, value in sorted(params.items()))
        layout.rename_cell(index, name)
        layout.delete_cell(proxy.cell_index())
        variants[key] = index
    cell.insert(db.DCellInstArray(variants[key], db.DTrans(x, y)))


def reach(net, y):
    low, high = trunk_span.get(net, (y, y))
    trunk_span[net] = (min(low, y), max(high, y))


def to_trunk(cell, net, x, y):
    """Drop Metal1 at (x, y) onto the net's trunk over a short Metal2 stub."""
    canvas.via(cell, 1, x, y, 0.4)
    canvas.box(cell, "Metal2", x - 0.2, y - 0.2, TRUNK_X[net] + 0.2, y + 0.2)
    canvas.via(cell, 2, TRUNK_X[net], y, 0.4)
    reach(net, y)


def track_places(entries, start, step):
    return {net: start + step * index for index, entry in enumerate(entries)
            for net in (entry if isinstance(entry, tuple) else (entry,))}


def transistor(cell, pmos, spec, x, base, flipped, gate_y, diffusion_y):
    """One single-finger device, its gate tracked on one side and its diffusions on the other."""
    width, length, gate, source, drain = spec
    device(cell, "pmosHV" if pmos else "nmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, base)

    # contact the gate beyond the active and run it to its track
    side = -1 if flipped else 1
    gate_x = x + 0.34 + length / 2
    foot = base + width if flipped else base
    canvas.box(cell, "GatPoly", x + 0.34, foot, x + 0.34 + length, foot - side * 0.85)
    contact_y = foot - side * 0.55
    canvas.square(cell, "Cont", gate_x, contact_y, 0.16)
    canvas.square(cell, "Metal1", gate_x, contact_y, 0.3)
    canvas.box(cell, "Metal1", gate_x - 0.08, gate_y[gate], gate_x + 0.08, contact_y)
    canvas.via(cell, 1, gate_x, gate_y[gate])
    tracks.setdefault((gate, gate_y[gate]), []).append(gate_x)

    # run source and drain to their tracks
    start = base + 0.2 if flipped else base + width - 0.2
    for net, column in ((source, x + 0.15), (drain, x + length + 0.53)):
        canvas.box(cell, "Metal1", column - 0.08, start, column + 0.08, diffusion_y[net])
        canvas.via(cell, 1, column, diffusion_y[net])
        tracks.setdefault((net, diffusion_y[net]), []).append(column)


def tap_strip(cell, pcell, net, x0, x1, y):
    """A Metal1 strip over 1 um taps from x0 to x1, carried to the net's trunk."""
    x = x0
    while x + 1.0 <= x1 + 1e-6:
        device(cell, pcell, {"w": "1u", "l": "1u"}, x, y)
        x += 4.0
    canvas.box(cell, "Metal1", min(x0 - 0.3, TRUNK_X[net] - 0.3), y, max(x1 + 0.3, TRUNK_X[net] + 0.3), y + 1.0)
    to_trunk(cell, net, TRUNK_X[net], y + 0.5)


def join_tracks(cell):
    """Run each track to its trunk, and refuse two nets on one track that come too close."""
    spans = {}
    for (net, y), xs in tracks.items():
        low, high = min(xs + [TRUNK_X[net]]) - 0.2, max(xs + [TRUNK_X[net]]) + 0.2
        for other, (other_low, other_high) in spans.get(y, {}).items():
            if low < other_high + 0.3 and other_low < high + 0.3:
                raise RuntimeError(f"{net} and {other} share the track at y = {y:.2f} and overlap")
        spans.setdefault(y, {})[net] = (low, high)
        canvas.box(cell, "Metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        canvas.via(cell, 2, TRUNK_X[net], y)
        reach(net, y)


def shifter_cell():
    cell = layout.create_cell("napix_shift_down")
    nmos_width = max(nmos[0] for _, _, nmos in COLUMNS)
    pmos_width = max(pmos[0] for _, pmos, _ in COLUMNS)
    right = (len(COLUMNS) - 1) * COLUMN_PITCH + 1.13

    # tie the substrate below the NMOS tracks
    tap_strip(cell, "ptap1", "VSS", 0.0, right, 0.0)

    # place the NMOS with their diffusions tracked below and their gates in the channel above
    nmos_base = 1.75 + 0.7 + (len(NMOS_TRACKS) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    nmos_tracks = track_places(NMOS_TRACKS, nmos_base - 0.7, -TRACK_PITCH)
    channel = track_places(CHANNEL, nmos_base + nmos_width + 1.2, TRACK_PITCH)
    pmos_base = max(channel.values()) + 1.2
    pmos_tracks = track_places(PMOS_TRACKS, pmos_base + pmos_width + 0.7, TRACK_PITCH)
    for index, (_, pmos, nmos) in enumerate(COLUMNS):
        # centre both gates on one line, so that they meet the channel at one via
        middle = index * COLUMN_PITCH + 0.6
        transistor(cell, False, nmos, middle - 0.34 - nmos[1] / 2, nmos_base, True, channel, nmos_tracks)
        transistor(cell, True, pmos, middle - 0.34 - pmos[1] / 2, pmos_base, False, channel, pmos_tracks)

    # give each PMOS a well of its own, tied above its tracks
    strip_y = max(pmos_tracks.values()) + TRACK_WIDTH / 2 + 0.75
    top = strip_y + 1.8
    for index, (well, pmos, _) in enumerate(COLUMNS):
        x = index * COLUMN_PITCH
        tap_strip(cell, "ntap1", well, x, x + 1.0, strip_y)
        canvas.box(cell, "NWell", x - 1.0, pmos_base - 1.0, x + pmos[1] + 0.68 + 1.0, top)
    canvas.box(cell, "ThickGateOx", -1.5, -0.5, right + 1.0, top + 0.5)

    # join the tracks and run the trunks
    join_tracks(cell)
    for net, (low, high) in trunk_span.items():
        canvas.box(cell, "Metal3", TRUNK_X[net] - 0.15, low - 0.25, TRUNK_X[net] + 0.15, high + 0.25)

    # label the ports on their trunks
    for net in PORTS:
        low, high = trunk_span[net]
        canvas.port(cell, net, "Metal3", TRUNK_X[net], round((low + high) / 2 / 0.05) * 0.05)
    return cell


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/napix_shift_down.gds")
    print("napix_shift_down: drawing the two inverters")
    cell = shifter_cell()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"napix_shift_down: wrote {output}, {size.width():.2f} by {size.height():.2f} um")


if __name__ == "__main__":
    main()
