#!/usr/bin/env python3
"""Napix integrator"""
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
PAIR_A = (10, 2, "SUM", "TAIL", "X")
PAIR_B = (10, 2, "VCM", "TAIL", "Y")
PAIR_DUMMY = (10, 2, "VSS", "VSS", "VSS")
SINK = (4, 2, "IB", "VSS", "OUT")
TAIL = (4, 2, "IB", "VSS", "TAIL")
DIODE = (4, 2, "IB", "VSS", "IB")
MIRROR_A = (4, 1, "X", "VDDA", "X")
MIRROR_B = (4, 1, "X", "VDDA", "Y")
MIRROR_DUMMY = (4, 1, "VDDA", "VDDA", "VDDA")
DRIVER = (8, 1, "Y", "VDDA", "OUT")

# rows from the bottom: PMOS or not, devices, gate tracks below, source and drain tracks above
ROWS = [
    (False, [PAIR_DUMMY, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_DUMMY],
     ["SUM", "VCM", "VSS"], ["TAIL", "X", "Y", "VSS"]),
    (False, [SINK, SINK, TAIL, DIODE, TAIL, SINK, SINK, SINK,
             (1, 0.45, "PDH", "VSS", "IB"), (1, 0.45, "PDH", "VSS", "OUT"), (1, 0.45, "AZH", "SUM", "OUT")],
     ["IB", "PDH", "AZH"], ["VSS", "IB", "TAIL", "OUT", "SUM"]),
    (True, [MIRROR_DUMMY, MIRROR_A, MIRROR_B, MIRROR_B, MIRROR_A, MIRROR_DUMMY,
            (1, 0.4, "AZL", "SUM", "OUT"), (1, 0.4, "PDL", "VDDA", "Y")],
     ["X", "VDDA", "AZL", "PDL"], ["VDDA", "X", "Y", "SUM", "OUT"]),
    (True, [DRIVER] * 8, ["Y"], ["VDDA", "OUT"]),
]
DEVICE_GAP = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3

# vertical Metal3 trunks right of the rows, one a net
TRUNKS = ["VSS", "VDDA", "IB", "PDH", "PDL", "AZH", "AZL", "VCM", "TAIL", "X", "Y", "CZ", "OUT", "SUM"]
CHANNEL_X = 40.0
TRUNK_PITCH = 1.0
TRUNK_X = {net: CHANNEL_X + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
PORTS = ["VDDA", "VSS", "VCM", "SUM", "OUT", "AZH", "AZL", "IB", "PDH", "PDL"]

# C_INT as two by two 6 pF units on one Metal5 sheet (OUT), CC above the amplifier
UNIT = 63.2
UNIT_GAP = 2.0
CINT_X = 58.0
CINT_Y = 0.6
CC_SIDE = 36.0
SUM_TAP_Y = 20.0
OUT_TAP_Y = 10.0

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


def transistor_row(cell, pmos, devices, bottom, below, above):
    """Place a row of single-finger devices with gates tracked below and diffusions tracked above."""
    top_width = max(width for width, *_ in devices)
    below_y = {net: bottom - 1.2 - index * TRACK_PITCH for index, net in enumerate(below)}
    above_y = {net: bottom + top_width + 0.7 + index * TRACK_PITCH for index, net in enumerate(above)}
    x = 0.0
    for width, length, gate, source, drain in devices:
        device(cell, "pmosHV" if pmos else "nmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, bottom)

        # contact the gate below the active and drop it to its track
        gate_x = x + 0.34 + length / 2
        box(cell, "GatPoly", x + 0.34, bottom - 0.85, x + 0.34 + length, bottom)
        square(cell, "Cont", gate_x, bottom - 0.55, 0.16)
        square(cell, "Metal1", gate_x, bottom - 0.55, 0.3)
        box(cell, "Metal1", gate_x - 0.08, below_y[gate], gate_x + 0.08, bottom - 0.55)
        via(cell, 1, gate_x, below_y[gate])
        tracks.setdefault((gate, below_y[gate]), []).append(gate_x)

        # raise source and drain to their tracks
        for net, column in ((source, x + 0.15), (drain, x + length + 0.53)):
            box(cell, "Metal1", column - 0.08, bottom + width - 0.2, column + 0.08, above_y[net])
            via(cell, 1, column, above_y[net])
            tracks.setdefault((net, above_y[net]), []).append(column)
        x += length + 0.68 + DEVICE_GAP
    return min(below_y.values()) - TRACK_WIDTH / 2, max(above_y.values()) + TRACK_WIDTH / 2, x - DEVICE_GAP


def tap_strip(cell, pcell, net, y, right):
    """A Metal1 strip of 1 um taps from the left edge to the net's trunk."""
    x = 0.0
    while x + 1.0 <= right:
        device(cell, pcell, {"w": "1u", "l": "1u"}, x, y)
        x += 4.0
    box(cell, "Metal1", -0.3, y, TRUNK_X[net] + 0.3, y + 1.0)
    to_trunk(cell, net, TRUNK_X[net], y + 0.5)


def amplifier(cell):
    """Draw the rows, taps and resistor; returns the top of the drawn area."""
    cursor = 0.0
    right = 0.0
    nwell_bottom = None
    for pmos, devices, below, above in ROWS:
        if not pmos:
            tap_strip(cell, "ptap1", "VSS", cursor, 36.0)
            cursor += 1.75
        elif nwell_bottom is None:
            cursor += 1.0
            nwell_bottom = cursor
            tap_strip(cell, "ntap1", "VDDA", cursor + 0.8, 20.0)
            cursor += 2.55
        bottom = cursor + 1.2 + (len(below) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
        _, top, width = transistor_row(cell, pmos, devices, bottom, below, above)
        right = max(right, width)
        cursor = top + 0.75

    # tie the well above the PMOS rows too, so every PMOS is within reach of a tie (LU.a)
    tap_strip(cell, "ntap1", "VDDA", cursor, 20.0)
    well_top = cursor + 1.8
    box(cell, "NWell", -1.0, nwell_bottom, 22.5, well_top)
    box(cell, "ThickGateOx", -1.5, -0.5, right + 1.0, well_top + 0.5)

    # join each row's tracks to the trunks
    for (net, y), xs in tracks.items():
        box(cell, "Metal2", min(xs) - 0.2, y - TRACK_WIDTH / 2, TRUNK_X[net] + 0.2, y + TRACK_WIDTH / 2)
        via(cell, 2, TRUNK_X[net], y)
        reach(net, y)

    # place the zero resistor above the well, Y at its foot and CZ at its head
    resistor_x, resistor_y = 30.0, well_top + 3.0
    device(cell, "rppd", {"w": "0.5u", "l": "19u", "b": "0"}, resistor_x, resistor_y)
    to_trunk(cell, "Y", resistor_x + 0.25, resistor_y - 0.28)
    to_trunk(cell, "CZ", resistor_x + 0.25, resistor_y + 19.28)
    return resistor_y + 19.61


def capacitors(cell, bottom):
    # place C_INT's units and join their bottom plates in one Metal5 sheet
    step = UNIT + UNIT_GAP
    for column in range(2):
        for row in range(2):
            device(cell, "cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, CINT_X + column * step, CINT_Y + row * step)
    sheet_right = CINT_X + step + UNIT + 0.6
    sheet_top = CINT_Y + step + UNIT + 0.6
    box(cell, "Metal5", CINT_X - 0.6, CINT_Y - 0.6, sheet_right, sheet_top)

    # join the top plates across the gaps
    middle = UNIT / 2
    for offset in (0, step):
        box(cell, "TopMetal1", CINT_X + UNIT - 1.0, CINT_Y + offset + middle - 10, CINT_X + step + 1.0,
            CINT_Y + offset + middle + 10)
        box(cell, "TopMetal1", CINT_X + offset + middle - 10, CINT_Y + UNIT - 1.0, CINT_X + offset + middle + 10,
            CINT_Y + step + 1.0)

    # strap the top plates to the SUM trunk and the sheet to the OUT trunk
    sum_x, out_x = TRUNK_X["SUM"], TRUNK_X["OUT"]
    to_top_metal(cell, sum_x, SUM_TAP_Y)
    box(cell, "TopMetal1", sum_x - 0.82, SUM_TAP_Y - 0.82, CINT_X + 2.0, SUM_TAP_Y + 0.82)
    reach("SUM", SUM_TAP_Y)
    via(cell, 3, out_x, OUT_TAP_Y, 0.4)
    via(cell, 4, out_x, OUT_TAP_Y, 0.4)
    box(cell, "Metal5", out_x - 0.3, OUT_TAP_Y - 0.5, CINT_X, OUT_TAP_Y + 0.5)
    reach("OUT", OUT_TAP_Y)

    # place CC above the amplifier, its bottom plate bridged to the sheet and its top plate to CZ
    cz_x = TRUNK_X["CZ"]
    cc_x, cc_y = TRUNK_X["Y"] - CC_SIDE, bottom + 4.0
    device(cell, "cmim", {"w": f"{CC_SIDE}u", "l": f"{CC_SIDE}u"}, cc_x, cc_y)
    box(cell, "Metal5", cc_x + CC_SIDE, cc_y + 5.0, CINT_X, cc_y + 30.0)
    cz_y = cc_y - 2.5
    to_top_metal(cell, cz_x, cz_y)
    box(cell, "TopMetal1", cc_x + CC_SIDE - 2.0, cz_y - 0.82, cz_x + 0.82, cc_y + 2.0)
    reach("CZ", cz_y)


def integrator_cell():
    cell = layout.create_cell("napix_integrator")
    top = amplifier(cell)
    capacitors(cell, top)

    # run the trunks
    for net, (low, high) in trunk_span.items():
        x = TRUNK_X[net]
        box(cell, "Metal3", x - 0.15, low - 0.25, x + 0.15, high + 0.25)

    # label the ports on their trunks
    for net in PORTS:
        low, high = trunk_span[net]
        y = (low + high) / 2
        cell.shapes(layout.layer(LAYERS["Metal3"][0], 25)).insert(db.DText(net, db.DTrans(TRUNK_X[net], y)))
        cell.shapes(layout.layer(LAYERS["Metal3"][0], 2)).insert(
            db.DBox(TRUNK_X[net] - 0.05, y - 0.05, TRUNK_X[net] + 0.05, y + 0.05))
    return cell


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/napix_integrator.gds")
    print("napix_integrator: drawing the amplifier and the capacitors")
    cell = integrator_cell()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"napix_integrator: wrote {output}, {size.width():.2f} by {size.height():.2f} um")


if __name__ == "__main__":
    main()
