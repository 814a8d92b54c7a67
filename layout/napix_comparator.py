#!/usr/bin/env python3
"""Napix comparator"""
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# devices: width, length, gate, source, drain
INPUT_A = (2.5, 1, "REF", "TAIL", "A")
INPUT_B = (2.5, 1, "Y", "TAIL", "B")
INPUT_DUMMY = (2.5, 1, "VSS", "VSS", "VSS")
DIODE_D = (0.5, 1, "D", "VSS", "D")
DIODE_Z = (0.5, 1, "Z", "VSS", "Z")
CROSS_D = (0.55, 1, "Z", "VSS", "D")
CROSS_Z = (0.55, 1, "D", "VSS", "Z")
LATCH_DUMMY = (0.5, 1, "VSS", "VSS", "VSS")
BIAS = (4, 2, "IB", "VSS", "IB")
TAIL = (4, 2, "IB", "VSS", "TAIL")
SINK = (4, 2, "IB", "VSS", "Y")

# Rows from the bottom: PMOS or not, gates above the active (else below), left edge, devices,
# and the gates' and the diffusions' tracks, nearest the active first. The latch and its output
# stage sit between their own well at the bottom and the bias row, and the pair faces the gain
# stage across the upper well's edge, so that Y, Z, D, ZB and OUT stay short. None leaves a track
# empty between nets that must not couple.
PAIR_X = 8.8
ROWS = [
    (True, False, 0.0,
     [(5, 1, "A", "VDDA", "Z"), (5, 1, "B", "VDDA", "D"), (2, 0.4, "ZB", "VDDA", "OUT"),
      (2, 2, "PB", "VDDA", "ZB"), (0.5, 0.4, "PDL", "VDDA", "ZB"), (1, 2, "PB", "VDDA", "PB"),
      (0.5, 0.4, "PDL", "VDDA", "PB")],
     ["ZB", None, "A", "B", "PB", "PDL"], ["Z", None, "D", None, "ZB", None, "OUT", None, "VDDA", "PB"]),
    (False, False, 0.0,
     [LATCH_DUMMY, DIODE_D, CROSS_D, CROSS_Z, DIODE_Z, DIODE_Z, CROSS_Z, CROSS_D, DIODE_D, LATCH_DUMMY,
      (2, 1, "Z", "VSS", "ZB"), (1, 0.45, "ZB", "VSS", "OUT"), (0.5, 0.45, "PDH", "VSS", "Z"),
      (0.5, 0.45, "PDH", "VSS", "D")],
     ["D", None, "Z", None, "ZB", "PDH", "VSS"], ["D", None, "Z", None, "ZB", None, "OUT", "VSS"]),
    (False, False, 0.0,
     [(1, 2, "IB", "VSS", "PB"), (1, 0.45, "PDH", "VSS", "IB"), TAIL, BIAS, TAIL, SINK],
     ["IB", "PDH"], ["Y", None, "TAIL", "VSS", "IB", "PB"]),
    (False, True, PAIR_X,
     [INPUT_DUMMY, INPUT_A, INPUT_B, INPUT_B, INPUT_A, INPUT_DUMMY],
     ["Y", "REF", "VSS"], ["TAIL", "A", "B", "VSS"]),
    (True, True, 0.0,
     [(3, 1, "B", "VDDA", "A"), (4, 1, "A", "VDDA", "A"), (4, 1, "B", "VDDA", "B"), (3, 1, "A", "VDDA", "B"),
      (0.5, 0.4, "PDL", "VDDA", "A"), (0.5, 0.4, "PDL", "VDDA", "B"),
      (4, 0.5, "G", "VDDA", "Y"), (0.3, 0.4, "AZL", "Y", "G"), (0.3, 0.4, "AZL", "REF", "Y")],
     ["G", "A", "B", "PDL", "AZL"], ["Y", None, "G", None, "REF", "A", "B", "VDDA"]),
]
# PMOS keep 0.7 um between actives for the pSD space
DEVICE_GAP = {False: 0.6, True: 0.7}
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3

# Vertical Metal3 trunks right of the rows, one a net, the latch's nodes first with an empty place
# beside each. Y runs instead up a spine between the two middle fingers of the pair, which meets
# the gain stage above it.
TRUNKS = ["Z", None, "D", None, "ZB", None, "OUT", None, "TAIL", "G", "REF", "A", "B", "VSS", "VDDA", "IB",
          "PB", "PDH", "PDL", "AZL", "INP"]
CHANNEL_X = 32.0
TRUNK_PITCH = 1.0
TRUNK_X = {net: CHANNEL_X + index * TRUNK_PITCH for index, net in enumerate(TRUNKS) if net}

# place Y's spine midway between the pair's second drain and third source
FINGER_PITCH = 1 + 0.68 + DEVICE_GAP[False]
TRUNK_X["Y"] = round((2 * PAIR_X + 5 * FINGER_PITCH + 1.68) / 2 / 0.05) * 0.05
PORTS = ["VDDA", "VSS", "INP", "OUT", "IB", "AZL", "PDH", "PDL"]

# CS beside the trunks and level with the top, REF below it
CS_SIDE = 36.5
REF_SIDE = 12.0
CAP_X = TRUNK_X["INP"] + 4.0
CAP_GAP = 3.0

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}
tracks = {}
trunk_span = {}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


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


def via(cell, lower, x, y, pad=0.29):
    square(cell, VIAS[lower - 1], x, y, 0.19)
    square(cell, METALS[lower - 1], x, y, pad)
    square(cell, METALS[lower], x, y, pad)


def to_trunk(cell, net, x, y):
    """Drop Metal1 at (x, y) onto the net's trunk over a short Metal2 stub."""
    via(cell, 1, x, y, 0.4)
    box(cell, "Metal2", x - 0.2, y - 0.2, TRUNK_X[net] + 0.2, y + 0.2)
    via(cell, 2, TRUNK_X[net], y, 0.4)
    reach(net, y)


def reach(net, y):
    low, high = trunk_span.get(net, (y, y))
    trunk_span[net] = (min(low, y), max(high, y))


def to_top_metal(cell, x, y):
    """Stack Metal3 at (x, y) up to a TopMetal1 pad."""
    via(cell, 3, x, y, 0.4)
    via(cell, 4, x, y, 0.62)
    square(cell, "TopVia1", x, y, 0.42)
    square(cell, "TopMetal1", x, y, 1.64)


def on_grid(value):
    return round(value / 0.05) * 0.05


def row_width(pmos, left, devices):
    return left + sum(length + 0.68 + DEVICE_GAP[pmos] for _, length, *_ in devices) - DEVICE_GAP[pmos]


def transistor_row(cell, pmos, flipped, left, devices, base, gates, diffusions):
    """Place a row of single-finger devices with their gates tracked on one side and diffusions on the other."""
    top_width = max(width for width, *_ in devices)
    side = -1 if flipped else 1
    gate_edge = base + top_width if flipped else base
    diffusion_edge = base if flipped else base + top_width
    gate_y = {net: gate_edge - side * (1.2 + index * TRACK_PITCH) for index, net in enumerate(gates) if net}
    diffusion_y = {net: diffusion_edge + side * (0.7 + index * TRACK_PITCH) for index, net in enumerate(diffusions)
                   if net}
    x = left
    for width, length, gate, source, drain in devices:
        device(cell, "pmosHV" if pmos else "nmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, base)

        # contact the gate beyond the active and run it to its track
        gate_x = x + 0.34 + length / 2
        foot = base + width if flipped else base
        box(cell, "GatPoly", x + 0.34, foot, x + 0.34 + length, foot - side * 0.85)
        contact_y = foot - side * 0.55
        square(cell, "Cont", gate_x, contact_y, 0.16)
        square(cell, "Metal1", gate_x, contact_y, 0.3)
        box(cell, "Metal1", gate_x - 0.08, gate_y[gate], gate_x + 0.08, contact_y)
        via(cell, 1, gate_x, gate_y[gate])
        tracks.setdefault((gate, gate_y[gate]), []).append(gate_x)

        # run source and drain to their tracks
        start = base + 0.2 if flipped else base + width - 0.2
        for net, column in ((source, x + 0.15), (drain, x + length + 0.53)):
            box(cell, "Metal1", column - 0.08, start, column + 0.08, diffusion_y[net])
            via(cell, 1, column, diffusion_y[net])
            tracks.setdefault((net, diffusion_y[net]), []).append(column)
        x += length + 0.68 + DEVICE_GAP[pmos]
    return max(gate_y.values() if flipped else diffusion_y.values()) + TRACK_WIDTH / 2


def row_base(cursor, flipped, gates, diffusions):
    """The active's lower edge of a row whose lowest track clears the cursor."""
    lower = diffusions if flipped else gates
    return cursor + (0.7 if flipped else 1.2) + (len(lower) - 1) * TRACK_PITCH + TRACK_WIDTH / 2


def tap_strip(cell, pcell, net, y, right):
    """A Metal1 strip of 1 um taps from the left edge to the net's trunk."""
    x = 0.0
    while x + 1.0 <= right:
        device(cell, pcell, {"w": "1u", "l": "1u"}, x, y)
        x += 4.0
    box(cell, "Metal1", -0.3, y, TRUNK_X[net] + 0.3, y + 1.0)
    to_trunk(cell, net, TRUNK_X[net], y + 0.5)


def amplifier(cell):
    """Draw the rows, their taps and wells; returns the top of the drawn area."""
    right = max(row_width(pmos, left, devices) for pmos, _, left, devices, *_ in ROWS)
    cursor = 0.0
    well_bottom = None
    for pmos, flipped, left, devices, gates, diffusions in ROWS:
        if pmos and well_bottom is None:
            # clear the NMOS row below, if any
            if cursor > 0:
                cursor += 1.0
            well_bottom = cursor
            tap_strip(cell, "ntap1", "VDDA", cursor + 0.8, right)
            cursor += 2.55
        elif not pmos and well_bottom is not None:
            # tie the well on its other side too, so every PMOS is within reach of a tie (LU.a)
            tap_strip(cell, "ntap1", "VDDA", cursor, right)
            box(cell, "NWell", -1.0, well_bottom, right + 1.5, cursor + 1.8)
            well_bottom = None
            cursor += 2.8
        if not pmos:
            tap_strip(cell, "ptap1", "VSS", cursor, right)
            cursor += 1.75
        base = row_base(cursor, flipped, gates, diffusions)
        cursor = transistor_row(cell, pmos, flipped, left, devices, base, gates, diffusions) + 0.75

    # close the last well
    tap_strip(cell, "ntap1", "VDDA", cursor, right)
    top = cursor + 1.8
    box(cell, "NWell", -1.0, well_bottom, right + 1.5, top)
    box(cell, "ThickGateOx", -1.5, -0.5, right + 1.0, top + 0.5)

    # join each row's tracks to the trunks
    for (net, y), xs in tracks.items():
        box(cell, "Metal2", min(xs + [TRUNK_X[net]]) - 0.2, y - TRACK_WIDTH / 2, max(xs + [TRUNK_X[net]]) + 0.2,
            y + TRACK_WIDTH / 2)
        via(cell, 2, TRUNK_X[net], y)
        reach(net, y)
    return top


def capacitors(cell, top):
    # place CS level with the amplifier's top and under G's strap, its top plate on G and its bottom plate on INP
    g_low, g_high = trunk_span["G"]
    g_tap_y = on_grid((g_low + g_high) / 2)
    cs_y = on_grid(min(top - CS_SIDE - 0.6, g_tap_y - 1.0))
    device(cell, "cmim", {"w": f"{CS_SIDE}u", "l": f"{CS_SIDE}u"}, CAP_X, cs_y)
    g_x, inp_x = TRUNK_X["G"], TRUNK_X["INP"]
    to_top_metal(cell, g_x, g_tap_y)
    box(cell, "TopMetal1", g_x - 0.82, g_tap_y - 0.82, CAP_X + 2.0, g_tap_y + 0.82)
    inp_tap_y = on_grid(cs_y + CS_SIDE / 2)
    via(cell, 3, inp_x, inp_tap_y, 0.4)
    via(cell, 4, inp_x, inp_tap_y, 0.4)
    box(cell, "Metal5", inp_x - 0.3, inp_tap_y - 0.5, CAP_X, inp_tap_y + 0.5)
    reach("INP", inp_tap_y)

    # place REF below CS, its top plate strapped to REF and its bottom plate to VSS
    ref_y = cs_y - CAP_GAP - REF_SIDE
    device(cell, "cmim", {"w": f"{REF_SIDE}u", "l": f"{REF_SIDE}u"}, CAP_X, ref_y)
    ref_x, vss_x = TRUNK_X["REF"], TRUNK_X["VSS"]
    ref_tap_y = on_grid(ref_y + REF_SIDE * 0.75)
    to_top_metal(cell, ref_x, ref_tap_y)
    box(cell, "TopMetal1", ref_x - 0.82, ref_tap_y - 0.82, CAP_X + 2.0, ref_tap_y + 0.82)
    reach("REF", ref_tap_y)
    vss_tap_y = on_grid(ref_y + REF_SIDE * 0.25)
    via(cell, 3, vss_x, vss_tap_y, 0.4)
    via(cell, 4, vss_x, vss_tap_y, 0.4)
    box(cell, "Metal5", vss_x - 0.3, vss_tap_y - 0.5, CAP_X, vss_tap_y + 0.5)
    reach("VSS", vss_tap_y)


def comparator_cell():
    cell = layout.create_cell("napix_comparator")
    top = amplifier(cell)
    capacitors(cell, top)

    # run the trunks
    for net, (low, high) in trunk_span.items():
        x = TRUNK_X[net]
        box(cell, "Metal3", x - 0.15, low - 0.25, x + 0.15, high + 0.25)

    # label the ports on their trunks
    for net in PORTS:
        low, high = trunk_span[net]
        y = on_grid((low + high) / 2)
        cell.shapes(layout.layer(LAYERS["Metal3"][0], 25)).insert(db.DText(net, db.DTrans(TRUNK_X[net], y)))
        cell.shapes(layout.layer(LAYERS["Metal3"][0], 2)).insert(
            db.DBox(TRUNK_X[net] - 0.05, y - 0.05, TRUNK_X[net] + 0.05, y + 0.05))
    return cell


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/napix_comparator.gds")
    print("napix_comparator: drawing the amplifier and the capacitors")
    cell = comparator_cell()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"napix_comparator: wrote {output}, {size.width():.2f} by {size.height():.2f} um")


if __name__ == "__main__":
    main()
