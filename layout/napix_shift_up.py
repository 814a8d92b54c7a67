#!/usr/bin/env python3
"""Napix level shifter up"""
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
from drawing import Canvas  # noqa: E402

# The right half from the axis outward, each column a PMOS above an NMOS as (w, l, gate, source, drain):
# the latch pair, the buffer on Q and the OUTH driver. The left half is drawn as its mirror image with
# the nets renamed by MIRROR, so Q and QB see the same devices and wiring.
RIGHT = [
    ((0.5, 0.8, "QB", "VDDA", "Q"), (4, 0.45, "INB", "VSS", "Q")),
    ((2, 0.4, "Q", "VDDA", "QQ"), (1, 0.45, "Q", "VSS", "QQ")),
    ((4, 0.4, "QQ", "VDDA", "OUTH"), (2, 0.45, "QQ", "VSS", "OUTH")),
]
MIRROR = {"Q": "QB", "QB": "Q", "INB": "IN", "QQ": "QBB", "OUTH": "OUTL"}
COLUMN_GAP = 1.0

# the input inverter on VDDD, below the latch and across the axis
INPUT_NMOS = (-3.2, (1, 0.45, "IN", "VSS", "INB"))
INPUT_PMOS = (1.0, (2, 0.4, "IN", "VDDD", "INB"))
VDDD_TAP_X = 3.2

# tracks from the active outward, the nets of one entry sharing a track, one net in each half
INPUT_TRACKS = ["INB", ("VSS", "VDDD")]
NMOS_TRACKS = [("QB", "Q"), ("QBB", "QQ"), ("OUTL", "OUTH"), "VSS"]
# The channel between the rows holds the gates of both. In each column the NMOS's gate track lies
# below the PMOS's unless both are one net, so the two gate drops of a latch column never meet.
# QB and Q cross the axis on tracks of their own one pitch apart, the only place where the halves differ.
CHANNEL = [("IN", "INB"), ("QBB", "QQ"), "QB", "Q"]
PMOS_TRACKS = [("QB", "Q"), ("QBB", "QQ"), ("OUTL", "OUTH"), "VDDA"]
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3

# Metal3 trunks in mirrored pairs, the latch nodes nearest the devices
TRUNK_START = 8.0
TRUNK_PITCH = 1.0
LEFT_TRUNKS = ["QB", "QBB", "OUTL", "IN", "VSS"]
RIGHT_TRUNKS = ["Q", "QQ", "OUTH", "INB", "VDDA", "VDDD"]
TRUNK_X = {**{net: -TRUNK_START - index * TRUNK_PITCH for index, net in enumerate(LEFT_TRUNKS)},
           **{net: TRUNK_START + index * TRUNK_PITCH for index, net in enumerate(RIGHT_TRUNKS)}}
PORTS = ["VDDA", "VDDD", "VSS", "IN", "OUTH", "OUTL"]

layout = db.Layout()
layout.dbu = 0.001
canvas = Canvas(layout)
variants = {}
tracks = {}
trunk_span = {}


def device(cell, pcell, params, x, y, mirrored_width=None):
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
    place = db.DTrans(db.DTrans.M90, x + mirrored_width, y) if mirrored_width else db.DTrans(x, y)
    cell.insert(db.DCellInstArray(variants[key], place))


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


def transistor(cell, pmos, spec, x, base, flipped, gate_y, diffusion_y, mirrored=False):
    """One single-finger device, its gate tracked on one side and its diffusions on the other."""
    width, length, gate, source, drain = spec
    device(cell, "pmosHV" if pmos else "nmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, base,
           length + 0.68 if mirrored else None)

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

    # run source and drain to their tracks, swapped on a mirrored device
    start = base + 0.2 if flipped else base + width - 0.2
    near, far = x + 0.15, x + length + 0.53
    for net, column in ((source, far if mirrored else near), (drain, near if mirrored else far)):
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


def columns():
    """Each column's left edge and its width on the right half."""
    x = COLUMN_GAP / 2
    for pmos, nmos in RIGHT:
        width = max(pmos[1], nmos[1]) + 0.68
        yield x, width, pmos, nmos
        x += width + COLUMN_GAP


def mirror_spec(spec):
    width, length, *nets = spec
    return (width, length, *(MIRROR.get(net, net) for net in nets))


def shifter_cell():
    cell = layout.create_cell("napix_shift_up")
    half = max(x + width for x, width, *_ in columns())

    # place the input inverter, its diffusions tracked below and its gates above
    input_base = 0.7 + (len(INPUT_TRACKS) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    input_width = max(INPUT_NMOS[1][0], INPUT_PMOS[1][0])
    input_tracks = track_places(INPUT_TRACKS, input_base - 0.7, -TRACK_PITCH)
    input_gate = {"IN": input_base + input_width + 1.2}
    transistor(cell, False, INPUT_NMOS[1], INPUT_NMOS[0], input_base, True, input_gate, input_tracks)
    transistor(cell, True, INPUT_PMOS[1], INPUT_PMOS[0], input_base, True, input_gate, input_tracks)

    # tie the input PMOS's own well to VDDD beside it
    device(cell, "ntap1", {"w": "1u", "l": "1u"}, VDDD_TAP_X, input_base)
    canvas.box(cell, "Metal1", VDDD_TAP_X + 0.42, input_tracks["VDDD"], VDDD_TAP_X + 0.58, input_base + 0.5)
    canvas.via(cell, 1, VDDD_TAP_X + 0.5, input_tracks["VDDD"])
    tracks.setdefault(("VDDD", input_tracks["VDDD"]), []).append(VDDD_TAP_X + 0.5)
    canvas.box(cell, "NWell", INPUT_PMOS[0] - 1.0, input_base - 1.0, VDDD_TAP_X + 2.0,
               input_base + input_width + 1.0)

    # tie the substrate between the inverter and the latch
    strip_y = input_gate["IN"] + TRACK_WIDTH / 2 + 0.75
    tap_strip(cell, "ptap1", "VSS", -half, half, strip_y)

    # place the latch rows about the axis, NMOS gates up and PMOS gates down into the channel
    nmos_width = max(nmos[0] for _, nmos in RIGHT)
    pmos_width = max(pmos[0] for pmos, _ in RIGHT)
    nmos_base = strip_y + 1.75 + 0.7 + (len(NMOS_TRACKS) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    nmos_tracks = track_places(NMOS_TRACKS, nmos_base - 0.7, -TRACK_PITCH)
    channel = track_places(CHANNEL, nmos_base + nmos_width + 1.2, TRACK_PITCH)
    pmos_base = max(channel.values()) + 1.2
    pmos_tracks = track_places(PMOS_TRACKS, pmos_base + pmos_width + 0.7, TRACK_PITCH)
    for x, width, pmos, nmos in columns():
        for spec, base, flipped, diffusions in ((nmos, nmos_base, True, nmos_tracks),
                                                (pmos, pmos_base, False, pmos_tracks)):
            # centre the column's gates on one line
            offset = (width - spec[1] - 0.68) / 2
            transistor(cell, spec is pmos, spec, x + offset, base, flipped, channel, diffusions)
            transistor(cell, spec is pmos, mirror_spec(spec), -x - offset - spec[1] - 0.68, base, flipped, channel,
                       diffusions, mirrored=True)

    # tie the latch's well above its tracks
    well_y = max(pmos_tracks.values()) + TRACK_WIDTH / 2 + 0.75
    top = well_y + 1.8
    tap_strip(cell, "ntap1", "VDDA", -half, half, well_y)
    canvas.box(cell, "NWell", -half - 1.0, pmos_base - 1.0, half + 1.0, top)
    canvas.box(cell, "ThickGateOx", -half - 1.5, -0.5, half + 1.5, top + 0.5)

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
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/napix_shift_up.gds")
    print("napix_shift_up: drawing the input inverter and the mirrored latch")
    cell = shifter_cell()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"napix_shift_up: wrote {output}, {size.width():.2f} by {size.height():.2f} um")


if __name__ == "__main__":
    main()
