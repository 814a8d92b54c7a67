#!/usr/bin/env python3
"""Napix 4 by 4 pixel tile"""
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# The pitch is set by the 5.8 um MIM, its 0.6 um Metal5 enclosure and the storage node's
# TopVia1 island beside the plate; the transistors fit under the capacitor.
PITCH = 10.0
COLUMNS = ROWS = 4

# control lines in each pixel row, Metal1, by height of their centre
LINES = {"RSTL": 0.25, "RSTD": 0.75, "SHD": 1.25, "SHL": 1.75}
LINE_WIDTH = 0.2

# A VDDA line between the control lines and the switch row takes the fringe field of the
# storage diffusions, which otherwise couples 0.15 fF into the nearest control line.
SHIELD_Y = 2.15

# switch row: device name, left edge, width, gate line; active bottoms at SWITCH_Y
SWITCH_Y = 2.5
SWITCHES = [("MRST", 1.5, 0.5, "RSTL"), ("MRSTD", 3.08, 0.3, "RSTD"),
            ("MSHD", 4.66, 0.3, "SHD"), ("MSH", 6.24, 0.5, "SHL")]

# output pair A A B A A: left edges of the vertical actives, M4 in the middle
PAIR_Y = 4.6
PAIR_X = [2.0, 3.0, 4.4, 5.8, 6.8]
PAIR_LENGTH = 2.68

# line columns on Metal3
VRST_X = 1.65
SLA_X = 4.65
STORAGE_X = 5.18

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(cell, pcell, params, x, y, rotation=0):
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
    cell.insert(db.DCellInstArray(variants[key], db.DTrans(rotation, False, x, y)))


def via(cell, lower, x, y, low_height=None):
    """A single via from Metal(lower) to Metal(lower + 1), with pads on both metals."""
    pads = {1: (0.31, 0.31), 2: (0.3, 0.5), 3: (0.3, 0.5), 4: (0.3, 0.5)}
    square(cell, VIAS[lower - 1], x, y, 0.19)
    low_width = pads[lower][0]
    low_height = low_height or low_width
    box(cell, METALS[lower - 1], x - low_width / 2, y - low_height / 2, x + low_width / 2, y + low_height / 2)
    width, height = pads.get(lower + 1, (0.3, 0.5))
    box(cell, METALS[lower], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(cell, lower, upper, x, y):
    for level in range(lower, upper):
        via(cell, level, x, y)


def poly_contact(cell, x, y):
    square(cell, "Cont", x, y, 0.16)
    square(cell, "GatPoly", x, y, 0.30)


def pixel_cell():
    pixel = layout.create_cell("napix_pixel")

    # run the control lines across the pixel
    for height in (*LINES.values(), SHIELD_Y):
        box(pixel, "Metal1", 0, height - LINE_WIDTH / 2, PITCH, height + LINE_WIDTH / 2)

    # place the switches and run each gate down to its line
    for name, left, width, line in SWITCHES:
        device(pixel, "pmosHV", {"w": f"{width}u", "l": "0.4u"}, left, SWITCH_Y)
        box(pixel, "GatPoly", left + 0.34, LINES[line] - 0.15, left + 0.74, SWITCH_Y)
        square(pixel, "Cont", left + 0.54, LINES[line], 0.16)

    # join the storage-side terminals on a Metal1 bus above the switches
    bus_y = 3.45
    storage_terminals = [1.5 + 0.93, 3.08 + 0.15, 3.08 + 0.93, 4.66 + 0.15, 4.66 + 0.93, 6.24 + 0.15]
    for x in storage_terminals:
        box(pixel, "Metal1", x - 0.08, SWITCH_Y, x + 0.08, bus_y + 0.1)
    box(pixel, "Metal1", storage_terminals[0] - 0.08, bus_y - 0.16, storage_terminals[-1] + 0.08, bus_y + 0.16)

    # take the reset source to the VRST column and the shutter source to the PD pad
    stack(pixel, 1, 3, VRST_X, SWITCH_Y + 0.25)
    via(pixel, 1, 6.24 + 0.93, SWITCH_Y + 0.25)
    box(pixel, "Metal2", 6.97, SWITCH_Y + 0.05, 7.37, SWITCH_Y + 0.45)

    # run the VDDA rail under the output pair and tie the well on it
    box(pixel, "Metal1", 0, 3.9, PITCH, 4.3)
    device(pixel, "ntap1", {"w": "1u", "l": "1u"}, 8.6, 3.6)

    # place the output pair A A B A A, sources down to the rail
    for left in PAIR_X:
        device(pixel, "pmosHV", {"w": "0.5u", "l": "2u"}, left + 0.5, PAIR_Y, 1)
        box(pixel, "Metal1", left, 4.1, left + 0.5, PAIR_Y + 0.23)
    gate_y = PAIR_Y + PAIR_LENGTH / 2
    drain_y = PAIR_Y + PAIR_LENGTH - 0.15

    # join each reference pair's gates in poly and tie them to the drains
    for first, second in ((0, 1), (3, 4)):
        left, right = PAIR_X[first], PAIR_X[second] + 0.5
        middle = (PAIR_X[first] + 0.5 + PAIR_X[second]) / 2
        box(pixel, "GatPoly", left - 0.18, PAIR_Y + 0.34, right + 0.18, PAIR_Y + 2.34)
        square(pixel, "Cont", middle, gate_y, 0.16)
        box(pixel, "Metal1", middle - 0.08, gate_y - 0.13, middle + 0.08, drain_y + 0.13)
        box(pixel, "Metal1", left, drain_y - 0.13, right, drain_y + 0.13)

    # join the reference pairs on a Metal2 bar to the VRST column
    box(pixel, "Metal2", VRST_X - 0.15, drain_y - 0.15, 6.7, drain_y + 0.15)
    for x in (2.75, 6.55):
        square(pixel, "Via1", x, drain_y, 0.19)
    via(pixel, 2, VRST_X, drain_y)

    # take the M4 drain up to the SLA column
    center = PAIR_X[2] + 0.25
    box(pixel, "Metal1", center - 0.1, drain_y, center + 0.1, 8.1)
    stack(pixel, 1, 3, SLA_X, 8.0)

    # contact the M4 gate beside its active and bring it down to the storage bus
    gate_left = PAIR_X[2] + 0.5 + 0.2
    box(pixel, "GatPoly", PAIR_X[2] + 0.5, gate_y - 0.15, gate_left + 0.23, gate_y + 0.15)
    square(pixel, "Cont", STORAGE_X, gate_y, 0.16)
    via(pixel, 1, STORAGE_X, gate_y)
    via(pixel, 1, STORAGE_X, bus_y)
    box(pixel, "Metal2", STORAGE_X - 0.15, bus_y - 0.15, STORAGE_X + 0.15, gate_y + 0.15)

    # cover the pixel's PMOS with one implant
    box(pixel, "pSD", 1.3, 2.0, 7.75, 7.5)

    # lift the storage node to the island beside the plate
    storage_low, island_y = 4.9, 8.2
    stack(pixel, 2, 4, STORAGE_X, storage_low)
    box(pixel, "Metal4", STORAGE_X - 0.15, storage_low, STORAGE_X + 0.15, island_y + 0.15)
    via(pixel, 4, STORAGE_X, island_y)
    square(pixel, "Metal5", STORAGE_X, island_y, 0.62)
    square(pixel, "TopVia1", STORAGE_X, island_y, 0.42)

    # place the storage capacitor on a Metal5 strip that is VDDA across the row
    device(pixel, "cmim", {"w": "5.8u", "l": "5.8u"}, 2.1, 0.6)
    box(pixel, "Metal5", 0, 0, PITCH, 7.0)
    box(pixel, "TopMetal1", 4.36, 6.0, 6.0, island_y + 0.63)

    # run the VRST and SLA columns
    for x in (VRST_X, SLA_X):
        box(pixel, "Metal3", x - 0.1, 0, x + 0.1, PITCH)
    return pixel


def inverter(cell, left, nmos_width, pmos_width):
    """One dummy-driver inverter: gate contact at GATE_Y, output on a Metal1 column at left + 0.98."""
    device(cell, "nmosHV", {"w": f"{nmos_width}u", "l": "0.45u"}, left, NMOS_Y)
    device(cell, "pmosHV", {"w": f"{pmos_width}u", "l": "0.4u"}, left + 0.05, PMOS_Y)
    box(cell, "GatPoly", left + 0.39, NMOS_Y + nmos_width, left + 0.79, PMOS_Y)
    square(cell, "Cont", left + 0.54, GATE_Y, 0.16)
    box(cell, "Metal1", left + 0.9, NMOS_Y, left + 1.06, PMOS_Y + pmos_width)
    box(cell, "Metal1", left + 0.07, VSS_Y, left + 0.23, NMOS_Y + 0.2)
    box(cell, "Metal1", left + 0.12, PMOS_Y + pmos_width - 0.2, left + 0.28, VDDA_Y)


def gate_input(cell, source_x, left):
    box(cell, "Metal1", source_x, GATE_Y - 0.1, left + 0.67, GATE_Y + 0.1)


NMOS_Y, PMOS_Y, GATE_Y = -6.0, -3.5, -4.25
VSS_Y, VDDA_Y, OUTPUT_Y = -7.0, -1.0, -2.0
CHAIN = [(0.5, 1), (0.5, 1), (1, 2)]
INVERTER_PITCH = 2.2

# vertical Metal2 lines at the tile's sides
LEFT_LINES = {"RSTD": -1.0, "RSTL": -1.6}
RIGHT_LINES = {"SHL": 41.0, "SHD": 41.6}
VDDA_BAR = (42.4, 43.2)


def tile_cell(pixel):
    tile = layout.create_cell("napix_tile")
    width = COLUMNS * PITCH
    height = ROWS * PITCH

    # place the pixels, PD0 at the top left
    for row in range(ROWS):
        for column in range(COLUMNS):
            tile.insert(db.DCellInstArray(pixel.cell_index(), db.DTrans(column * PITCH, (ROWS - 1 - row) * PITCH)))

    # join each row's reset lines on the left and shutter lines on the right
    top_line = (ROWS - 1) * PITCH + max(LINES.values())
    for name, x in LEFT_LINES.items():
        low = GATE_Y if name == "RSTL" else OUTPUT_Y
        box(tile, "Metal2", x - 0.13, low - 0.2, x + 0.13, top_line + 0.2)
        for row in range(ROWS):
            y = row * PITCH + LINES[name]
            box(tile, "Metal1", x - 0.15, y - LINE_WIDTH / 2, 0, y + LINE_WIDTH / 2)
            via(tile, 1, x, y, 0.21)
    for name, x in RIGHT_LINES.items():
        low = OUTPUT_Y if name == "SHL" else GATE_Y
        box(tile, "Metal2", x - 0.13, low - 0.2, x + 0.13, top_line + 0.2)
        for row in range(ROWS):
            y = row * PITCH + LINES[name]
            box(tile, "Metal1", width, y - LINE_WIDTH / 2, x + 0.15, y + LINE_WIDTH / 2)
            via(tile, 1, x, y, 0.21)

    # build the reset chain: RSTL in, RSTD out
    lefts = [index * INVERTER_PITCH for index in range(3)]
    for left, (nmos_width, pmos_width) in zip(lefts, CHAIN):
        inverter(tile, left, nmos_width, pmos_width)
    gate_input(tile, LEFT_LINES["RSTL"] - 0.15, lefts[0])
    via(tile, 1, LEFT_LINES["RSTL"], GATE_Y)
    for previous, left in zip(lefts, lefts[1:]):
        gate_input(tile, previous + 0.9, left)
    via(tile, 1, lefts[2] + 0.98, OUTPUT_Y)
    box(tile, "Metal2", LEFT_LINES["RSTD"] - 0.13, OUTPUT_Y - 0.15, lefts[2] + 1.13, OUTPUT_Y + 0.15)

    # build the shutter chain: SHL in from the right over Metal2, SHD out on Metal1
    lefts = [33.0 + index * INVERTER_PITCH for index in range(3)]
    for left, (nmos_width, pmos_width) in zip(lefts, CHAIN):
        inverter(tile, left, nmos_width, pmos_width)
    entry = lefts[0] - 0.5
    box(tile, "Metal2", entry - 0.15, OUTPUT_Y - 0.15, RIGHT_LINES["SHL"] + 0.13, OUTPUT_Y + 0.15)
    via(tile, 1, entry, OUTPUT_Y)
    box(tile, "Metal1", entry - 0.08, GATE_Y - 0.1, entry + 0.08, OUTPUT_Y)
    gate_input(tile, entry - 0.08, lefts[0])
    for previous, left in zip(lefts, lefts[1:]):
        gate_input(tile, previous + 0.9, left)
    box(tile, "Metal1", lefts[2] + 0.9, GATE_Y - 0.1, RIGHT_LINES["SHD"] + 0.15, GATE_Y + 0.1)
    via(tile, 1, RIGHT_LINES["SHD"], GATE_Y)

    # run the inverters' VDDA and VSS rails and tie the substrate under them
    box(tile, "Metal1", -0.3, VDDA_Y - 0.2, VDDA_BAR[1], VDDA_Y + 0.2)
    box(tile, "Metal1", -0.5, VSS_Y - 0.2, VDDA_BAR[1], VSS_Y + 0.2)
    for x in (-0.5, 1.8, 4.0, 32.5, 34.8, 37.0, 39.3):
        device(tile, "ptap1", {"w": "1u", "l": "1u"}, x, VSS_Y - 0.5)

    # join the pixel rows' VDDA rails and Metal5 plates on the right
    box(tile, "Metal1", VDDA_BAR[0], VDDA_Y - 0.2, VDDA_BAR[1], (ROWS - 1) * PITCH + 4.3)
    bar_x = sum(VDDA_BAR) / 2
    for row in range(ROWS):
        y = row * PITCH
        box(tile, "Metal1", width, y + 3.9, VDDA_BAR[1], y + 4.3)
        box(tile, "Metal1", width, y + SHIELD_Y - LINE_WIDTH / 2, VDDA_BAR[1], y + SHIELD_Y + LINE_WIDTH / 2)
        box(tile, "Metal5", width, y, VDDA_BAR[1], y + 7.0)
        stack(tile, 1, 5, bar_x, y + 1.5)

    # join the VRST columns below the array and the SLA columns above it
    for column in range(COLUMNS):
        x = column * PITCH
        box(tile, "Metal3", x + VRST_X - 0.1, -1.0, x + VRST_X + 0.1, 0)
        box(tile, "Metal3", x + SLA_X - 0.1, height, x + SLA_X + 0.1, height + 1.0)
    box(tile, "Metal3", VRST_X - 0.1, -1.0, (COLUMNS - 1) * PITCH + VRST_X + 0.1, -0.6)
    box(tile, "Metal3", SLA_X - 0.1, height + 0.6, (COLUMNS - 1) * PITCH + SLA_X + 0.1, height + 1.0)

    # cover every PMOS and well tie with one well, and every device with thick oxide
    box(tile, "NWell", -1.0, PMOS_Y - 0.62, width + 1.0, height)
    box(tile, "ThickGateOx", -2.0, VSS_Y - 1.0, VDDA_BAR[1] + 0.5, height + 1.0)

    # label the ports on their metal
    ports = {
        "VDDA": ("Metal1", bar_x, 10.0), "VSS": ("Metal1", 20.0, VSS_Y), "VRST": ("Metal3", 20.0, -0.8),
        "SLA": ("Metal3", 20.0, height + 0.8), "RSTL": ("Metal2", LEFT_LINES["RSTL"], 20.0),
        "SHL": ("Metal2", RIGHT_LINES["SHL"], 20.0),
    }
    for index in range(COLUMNS * ROWS):
        row, column = divmod(index, COLUMNS)
        ports[f"PD{index}"] = ("Metal2", column * PITCH + 7.17, (ROWS - 1 - row) * PITCH + SWITCH_Y + 0.25)
    for name, (metal, x, y) in ports.items():
        number = LAYERS[metal][0]
        tile.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(x, y)))
        tile.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    return tile


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/napix_tile.gds")
    print("napix_tile: drawing the pixel")
    pixel = pixel_cell()
    print("napix_tile: drawing the tile")
    tile = tile_cell(pixel)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = tile.dbbox()
    print(f"napix_tile: wrote {output}, {size.width():.2f} by {size.height():.2f} um")


if __name__ == "__main__":
    main()
