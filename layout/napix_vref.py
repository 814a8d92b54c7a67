#!/usr/bin/env python3
"""Napix common-mode reference"""
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
from drawing import Canvas  # noqa: E402

# One row of 100 kohm rhigh units, each named by the nets at its top and bottom ends. The divider
# runs up and down the row between a dummy at each end, so every unit has a neighbour on both sides.
# The dummies have both ends on VSS, and LVS drops them as shorted devices, so the schematic has none.
UNITS = [
    ("VSS", "VSS"),
    ("NTOP", "N1"),
    ("VCM", "N1"),
    ("VCM", "N2"),
    ("N3", "N2"),
    ("N3", "VSS"),
    ("VSS", "VSS"),
]
UNIT_W = 1.0
UNIT_L = 70.0
UNIT_PITCH = 2.5
RAIL_X = 1.2

# the power-down switch above the first unit of the divider
SWITCH = (8, 0.4)
SWITCH_Y = 73.5

# Metal3 trunks right of the row. NTOP drops from the switch's drain straight onto the first unit.
TRUNKS = ["VSS", "VCM", "PDH", "PDL", "VDDA"]
TRUNK_START = 19.5
TRUNK_PITCH = 1.0
TRUNK_X = {net: TRUNK_START + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
PORTS = ["VDDA", "VSS", "PDH", "PDL", "VCM"]

# the decoupling capacitor beside the trunks, level with the middle of the row
CAP_SIDE = 36.0
CAP_X = TRUNK_X["VDDA"] + 4.0
CAP_Y = (UNIT_L - CAP_SIDE) / 2

layout = db.Layout()
layout.dbu = 0.001
canvas = Canvas(layout)
variants = {}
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
    """Carry a point on Metal1 to the net's trunk along Metal2."""
    canvas.via(cell, 1, x, y, 0.4)
    canvas.box(cell, "Metal2", x - 0.2, y - 0.2, TRUNK_X[net] + 0.2, y + 0.2)
    canvas.via(cell, 2, TRUNK_X[net], y, 0.4)
    reach(net, y)


def divider(cell):
    """Draw the row of units, their end straps and the VSS rails around them."""
    ends = {}
    for index, (top, bottom) in enumerate(UNITS):
        x = index * UNIT_PITCH
        device(cell, "rhigh", {"w": f"{UNIT_W}u", "l": f"{UNIT_L}u", "b": "0"}, x, 0.0)
        ends.setdefault((top, UNIT_L + 0.28), []).append(x)
        ends.setdefault((bottom, -0.28), []).append(x)
    right = (len(UNITS) - 1) * UNIT_PITCH + UNIT_W

    # frame the row with VSS rails down to a substrate tie strip
    strip_y = -3.2
    for rail in (-RAIL_X, right + RAIL_X):
        canvas.box(cell, "Metal1", rail - 0.3, strip_y, rail + 0.3, UNIT_L + 0.41)
    x = -RAIL_X
    while x + 1.0 <= right + RAIL_X + 1e-6:
        device(cell, "ptap1", {"w": "1u", "l": "1u"}, x, strip_y)
        x += 4.0
    canvas.box(cell, "Metal1", -RAIL_X - 0.3, strip_y, TRUNK_X["VSS"] + 0.3, strip_y + 1.0)
    canvas.via(cell, 1, TRUNK_X["VSS"], strip_y + 0.5, 0.4)
    canvas.via(cell, 2, TRUNK_X["VSS"], strip_y + 0.5, 0.4)
    reach("VSS", strip_y + 0.5)

    # strap neighbouring ends of one net, and each VSS end out to the nearer rail
    for (net, y), xs in ends.items():
        if net == "VSS":
            for x in xs:
                rail = -RAIL_X - 0.3 if x < right / 2 else right + RAIL_X + 0.3
                canvas.box(cell, "Metal1", x + 0.02, y - 0.13, rail, y + 0.13)
        else:
            canvas.box(cell, "Metal1", min(xs) + 0.02, y - 0.13, max(xs) + UNIT_W - 0.02, y + 0.13)


def switch(cell):
    """Draw the power-down PMOS above the first unit, its drain dropping onto the unit's top."""
    width, length = SWITCH
    ntop_x = UNIT_PITCH + UNIT_W / 2
    x = ntop_x - length - 0.53
    device(cell, "pmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, SWITCH_Y)

    # contact the gate below the active and carry it to PDH
    gate_x = x + 0.34 + length / 2
    gate_y = SWITCH_Y - 1.2
    canvas.box(cell, "GatPoly", x + 0.34, SWITCH_Y, x + 0.34 + length, SWITCH_Y - 0.85)
    canvas.square(cell, "Cont", gate_x, SWITCH_Y - 0.55, 0.16)
    canvas.square(cell, "Metal1", gate_x, SWITCH_Y - 0.55, 0.3)
    canvas.box(cell, "Metal1", gate_x - 0.08, gate_y, gate_x + 0.08, SWITCH_Y - 0.55)
    to_trunk(cell, "PDH", gate_x, gate_y)

    # run the drain up and over the gate's track onto the first unit, on Metal3
    top = SWITCH_Y + width
    drain_y = top + 0.7
    canvas.box(cell, "Metal1", ntop_x - 0.08, top - 0.2, ntop_x + 0.08, drain_y)
    canvas.stack(cell, 1, 3, ntop_x, drain_y)
    canvas.stack(cell, 1, 3, ntop_x, UNIT_L + 0.28)
    canvas.box(cell, "Metal3", ntop_x - 0.15, UNIT_L + 0.1, ntop_x + 0.15, drain_y + 0.2)

    # run the source to VDDA and tie the well above it
    source_x = x + 0.15
    source_y = drain_y + 0.8
    canvas.box(cell, "Metal1", source_x - 0.08, top - 0.2, source_x + 0.08, source_y)
    canvas.via(cell, 1, source_x, source_y)
    canvas.box(cell, "Metal2", source_x - 0.2, source_y - 0.15, TRUNK_X["VDDA"] + 0.2, source_y + 0.15)
    canvas.via(cell, 2, TRUNK_X["VDDA"], source_y)
    reach("VDDA", source_y)
    strip_y = source_y + 0.9
    device(cell, "ntap1", {"w": "1u", "l": "1u"}, x, strip_y)
    canvas.box(cell, "Metal1", x - 0.3, strip_y, TRUNK_X["VDDA"] + 0.3, strip_y + 1.0)
    canvas.via(cell, 1, TRUNK_X["VDDA"], strip_y + 0.5, 0.4)
    canvas.via(cell, 2, TRUNK_X["VDDA"], strip_y + 0.5, 0.4)
    reach("VDDA", strip_y + 0.5)
    well_top = strip_y + 1.8
    canvas.box(cell, "NWell", x - 1.0, SWITCH_Y - 1.0, x + length + 1.68, well_top)
    canvas.box(cell, "ThickGateOx", x - 1.5, SWITCH_Y - 1.5, x + length + 2.18, well_top + 0.5)

    # keep PDL's pin beside PDH's, though nothing in the block uses it
    reach("PDL", gate_y)


def capacitor(cell):
    """Place the decoupling capacitor, its top plate on VCM and its bottom plate on VSS."""
    device(cell, "cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, CAP_X, CAP_Y)

    # carry VCM from its strap at the top of the row to the trunk
    vcm_xs = [index * UNIT_PITCH for index, (top, _) in enumerate(UNITS) if top == "VCM"]
    vcm_x = (min(vcm_xs) + max(vcm_xs) + UNIT_W) / 2
    to_trunk(cell, "VCM", vcm_x, UNIT_L + 0.28)

    # strap the top plate to VCM on TopMetal1
    vcm_y = CAP_Y + CAP_SIDE * 0.75
    canvas.stack(cell, 3, 6, TRUNK_X["VCM"], vcm_y)
    canvas.box(cell, "TopMetal1", TRUNK_X["VCM"] - 0.82, vcm_y - 0.82, CAP_X + 2.0, vcm_y + 0.82)
    reach("VCM", vcm_y)

    # strap the bottom plate to VSS on Metal5
    vss_y = CAP_Y + CAP_SIDE * 0.25
    canvas.stack(cell, 3, 5, TRUNK_X["VSS"], vss_y)
    canvas.box(cell, "Metal5", TRUNK_X["VSS"] - 0.31, vss_y - 0.5, CAP_X, vss_y + 0.5)
    reach("VSS", vss_y)


def vref_cell():
    cell = layout.create_cell("napix_vref")
    divider(cell)
    switch(cell)
    capacitor(cell)

    # run the trunks
    for net, (low, high) in trunk_span.items():
        canvas.box(cell, "Metal3", TRUNK_X[net] - 0.15, low - 0.25, TRUNK_X[net] + 0.15, high + 0.25)

    # label the ports on their trunks
    for net in PORTS:
        low, high = trunk_span[net]
        canvas.port(cell, net, "Metal3", TRUNK_X[net], round((low + high) / 2 / 0.05) * 0.05)
    return cell


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/napix_vref.gds")
    print("napix_vref: drawing the divider, the switch and the capacitor")
    cell = vref_cell()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"napix_vref: wrote {output}, {size.width():.2f} by {size.height():.2f} um")


if __name__ == "__main__":
    main()
