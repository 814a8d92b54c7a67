#!/usr/bin/env python3
"""Napix bias generator"""
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}

# Mirror array, 7 by 11 units of 2/8 um inside a ring of dummies, point-symmetric about the
# single pedestal unit P. A lower-case letter is a half-width unit of that branch, and the
# de-integration half d faces a half-width dummy (,) across the centre.
# R reference (XMBR), V VRST branch, P pedestal, D de-integration (d XMBDH), T amplifier tails,
# K cascode-bias copy (XMK, k XMKH), B its diode (XMKD, b XMKDH), . dummy
MIRROR_MAP = [
    "RTRbRTR",
    "KRRBRRK",
    "RDRRRDR",
    "TRVRBRT",
    "RRDdkRR",
    "TDVPVDT",
    "RRk,DRR",
    "TRBRVRT",
    "RDRRRDR",
    "KRRBRRK",
    "RTRbRTR",
]
MIRROR_UNITS = {
    "R": ("NX", "NBG"), "V": ("NV", "NBG"), "P": ("NP", "NBG"), "D": ("ND", "NBG"),
    "T": ("NT", "NBG"), "K": ("PK", "NBG"), "B": ("NCD", "NCD"),
}

# Cascode array, 13 by 5 units of 2/2 um, same letters and symmetry
CASCODE_MAP = [
    "RRTRDRRRDRTRR",
    "TRRVRRdRRDRRT",
    "RTRDRVPVRDRTR",
    "TRRDRR,RRVRRT",
    "RRTRDRRRDRTRR",
]
CASCODE_UNITS = {
    "R": ("NBG", "NX"), "V": ("VRST", "NV"), "P": ("IPED", "NP"), "D": ("IDEINT", "ND"),
    "T": ("PBG", "NT"),
}

# PMOS mirror rows of 2/6 um units, the second the first turned about the centre:
# R XMPR, I XMPI, C XMPC, K XMPK, O XMPKO
PMOS_ROWS = [".ICRCIK.", ".OICRCI."]
PMOS_UNITS = {
    "R": ("PBG", "PBG"), "I": ("IBINT", "PBG"), "C": ("IBCMP", "PBG"), "K": ("PK", "PK"), "O": ("NCAS", "PK"),
}

# switches as (kind, w, l, drain, gate, source)
PMOS_SWITCHES = [
    ("pmosHV", 1.0, 0.4, "PK", "PDL", "VDDA"),
    ("pmosHV", 1.0, 0.4, "PBG", "PDL", "VDDA"),
    ("pmosHV", 2.0, 0.4, "VRST", "PDL", "VDDA"),
]
NMOS_SWITCHES = [
    ("nmosHV", 2.0, 0.45, "IREF", "PDL", "NBG"),
    ("nmosHV", 1.0, 0.45, "NBG", "PDH", "VSS"),
    ("nmosHV", 1.0, 0.45, "NCAS", "PDH", "VSS"),
]

# vertical Metal3 trunks, left to right, beside the rows; None leaves a trunk's place empty
TRUNKS = ["VSS", "VDDA", "NBG", "NX", "NV", "NP", "ND", "NT", "PK", "NCD", "VRST", "IPED", None, "IDEINT",
          None, "PBG", "IBINT", "IBCMP", "IREF", "PDL", "PDH", "NCAS"]
# Outside De-integrate the de-integration sink follows OUT, and SUM recharges its node to VCM at the
# DEINT edge, a gain error of C_node / C_INT. Its track keeps an empty track on each side and its
# trunk an empty place, because at the 0.3 um track space its neighbours made most of C_node.
SPACED = {"IDEINT"}
PORTS = {"VDDA": "VDDA", "VSS": "VSS", "IREF": "IREF", "PDH": "PDH", "PDL": "PDL", "VRST": "VRST",
         "IPED": "IPED", "IDEINT": "IDEINT", "IBINT": "IBINT", "IBCMP": "IBCMP"}
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5

# row geometry: active gap, first track above the tallest active, track pitch
GAP = 1.0
TRACK_START = 1.3
TRACK_PITCH = 0.6
TIE_HEIGHT = 1.0
ROW_SPACE = 0.7
WELL_SPACE = 2.5

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}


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


def via1(cell, x, y):
    """Via1 on a 0.16 um Metal1 column, narrow enough to pass a short gate's contact."""
    square(cell, "Via1", x, y, 0.19)
    box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def upper_via(cell, lower, x, y):
    """Via2 or Via3 with a 0.3 by 0.5 um pad on the metal below and above."""
    names = {2: ("Via2", "Metal2", "Metal3"), 3: ("Via3", "Metal3", "Metal4")}
    cut, below, above = names[lower]
    square(cell, cut, x, y, 0.19)
    box(cell, below, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    box(cell, above, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


class Block:
    def __init__(self, cell):
        self.cell = cell
        self.rows = []
        self.right = 0.0

    def row(self, y, devices, tie, tracks_least=0):
        """Place one row of (kind, w, l, drain, gate, source) and its tie strip; return the next row's base."""
        cell = self.cell
        tallest = max(width for _, width, _, _, _, _ in devices)
        x = 0.0
        terminals = []
        for kind, width, length, drain, gate, source in devices:
            device(cell, kind, {"w": f"{width}u", "l": f"{length}u"}, x, y)
            active = length + 0.68
            gate_x = x + 0.34 + length / 2

            # lift the gate on a poly stub to a contact above the active
            box(cell, "GatPoly", gate_x - 0.15, y + width, gate_x + 0.15, y + width + 0.72)
            square(cell, "Cont", gate_x, y + width + 0.55, 0.16)
            terminals += [(source, x + 0.15, y), (gate, gate_x, y + width + 0.42), (drain, x + active - 0.15, y)]
            x += active + GAP
        self.right = max(self.right, x)

        # one Metal2 track for each net other than the tie's
        nets = [net for net in TRUNKS if net and net != tie and any(net == name for name, _, _ in terminals)]
        tracks = {}
        slot = 0
        for net in nets:
            slot += 1 if net in SPACED and slot else 0
            tracks[net] = y + tallest + TRACK_START + TRACK_PITCH * slot
            slot += 2 if net in SPACED else 1
        tie_y = y + tallest + TRACK_START + TRACK_PITCH * max(slot, tracks_least)

        # run every terminal up its Metal1 column to its track or to the tie strip
        for net, column_x, bottom in terminals:
            top = tie_y + TIE_HEIGHT / 2 if net == tie else tracks[net] + 0.145
            box(cell, "Metal1", column_x - 0.08, bottom, column_x + 0.08, top)
            if net != tie:
                via1(cell, column_x, tracks[net])
        for net, track_y in tracks.items():
            start = min(column_x for name, column_x, _ in terminals if name == net)
            self.rows.append((net, start, track_y, False))

        # tie the substrate or the well across the row
        pcell = "ntap1" if tie == "VDDA" else "ptap1"
        device(cell, pcell, {"w": f"{x:.2f}u", "l": f"{TIE_HEIGHT}u"}, -0.5, tie_y)
        box(cell, "Metal1", -0.5, tie_y + 0.3, x - 0.5, tie_y + 0.7)
        self.rows.append((tie, -0.5, tie_y + TIE_HEIGHT / 2, True))
        return tie_y + TIE_HEIGHT + ROW_SPACE

    def array(self, y, unit, letters, terminals, even):
        """Place a unit array with its dummy ring; terminals maps a letter to its unit's drain, gate and source."""
        kind, width, length = unit
        dummy = (kind, width, length, "VSS", "VSS", "VSS")
        ring = [dummy] * (len(letters[0]) + 2)

        # give every row the same pitch where the map's symmetry must hold in place too
        tracks = max(len({terminals(letter.upper())[index] for letter in line if letter not in ".,"
                          for index in range(3)} - {"VSS"}) for line in letters) if even else 0
        y = self.row(y, ring, "VSS", tracks)
        for line in reversed(letters):
            devices = [dummy]
            for letter in line:
                size = width / 2 if letter.islower() or letter == "," else width
                if letter in ".,":
                    devices.append((kind, size, length, "VSS", "VSS", "VSS"))
                    continue
                drain, gate, source = terminals(letter.upper())
                devices.append((kind, size, length, drain, gate, source))
            devices.append(dummy)
            y = self.row(y, devices, "VSS", tracks)
        return self.row(y, ring, "VSS", tracks)

    def positions(self):
        left = self.right + 1.5
        return {net: left + index * TRUNK_PITCH for index, net in enumerate(TRUNKS) if net}

    def trunks(self, extra):
        """Carry every track and tie to its Metal3 trunk; extra adds Metal4 stubs as (net, y)."""
        positions = self.positions()
        spans = {}
        for net, start, track_y, tie in self.rows:
            trunk_x = positions[net]
            if tie:
                box(self.cell, "Metal1", start, track_y - 0.2, trunk_x + 0.2, track_y + 0.2)
                via1(self.cell, trunk_x, track_y)
                box(self.cell, "Metal2", trunk_x - 0.15, track_y - 0.25, trunk_x + 0.15, track_y + 0.25)
            else:
                box(self.cell, "Metal2", start - 0.2, track_y - 0.15, trunk_x + 0.25, track_y + 0.15)
            upper_via(self.cell, 2, trunk_x, track_y)
            spans.setdefault(net, []).append(track_y)
        for net, point_y in extra:
            spans.setdefault(net, []).append(point_y)
            upper_via(self.cell, 3, positions[net], point_y)
        for net, heights in spans.items():
            trunk_x = positions[net]
            box(self.cell, "Metal3", trunk_x - TRUNK_WIDTH / 2, min(heights) - 0.5,
                trunk_x + TRUNK_WIDTH / 2, max(heights) + 0.5)
        return positions, spans


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/napix_bias.gds")
    top = layout.create_cell("napix_bias")
    block = Block(top)

    # mirror and cascode arrays
    print("napix_bias: drawing the mirror array")
    y = block.array(0.0, ("nmosHV", 2.0, 8.0), MIRROR_MAP,
                    lambda letter: (*MIRROR_UNITS[letter], "VSS"), True)
    mirror_top = y
    print("napix_bias: drawing the cascode array")
    y = block.array(y, ("nmosHV", 2.0, 2.0), CASCODE_MAP,
                    lambda letter: (CASCODE_UNITS[letter][0], "NCAS", CASCODE_UNITS[letter][1]), False)

    # power-down switches on the NMOS side
    print("napix_bias: drawing the switches and the PMOS mirror")
    y = block.row(y, NMOS_SWITCHES, "VSS")

    # PMOS mirror rows in one well, the PMOS switches after the first
    well_bottom = y - ROW_SPACE + WELL_SPACE - 1.0
    y = well_bottom + 1.0
    dummy = ("pmosHV", 2.0, 6.0, "VDDA", "VDDA", "VDDA")
    for index, line in enumerate(PMOS_ROWS):
        devices = [dummy if letter == "." else ("pmosHV", 2.0, 6.0, *PMOS_UNITS[letter], "VDDA") for letter in line]
        if index == 0:
            devices += PMOS_SWITCHES
        y = block.row(y, devices, "VDDA")
    well_top = y - ROW_SPACE + 0.7
    box(top, "NWell", -1.2, well_bottom, block.right, well_top)

    # cascode-bias resistors beside the trunks: NCAS, 124 kohm, NR, 124 kohm, NCD
    resistor_x = block.right + 1.5 + len(TRUNKS) * TRUNK_PITCH + 2.0
    resistor_y = 2.0
    for offset in (0.0, 3.0):
        device(top, "rhigh", {"w": "1u", "l": "84u"}, resistor_x + offset, resistor_y)
    box(top, "Metal1", resistor_x, resistor_y - 0.41, resistor_x + 3.98, resistor_y - 0.15)
    contact_y = resistor_y + 84.28
    positions = block.positions()
    stubs = [(0.0, "NCAS", contact_y), (3.0, "NCD", contact_y + 1.2)]
    for offset, net, stub_y in stubs:
        x = resistor_x + offset + 0.5
        via1(top, x, contact_y)
        box(top, "Metal2", x - 0.15, contact_y - 0.15, x + 0.15, stub_y + 0.15)
        upper_via(top, 2, x, stub_y)
        upper_via(top, 3, x, stub_y)
        box(top, "Metal4", positions[net] - 0.15, stub_y - 0.15, x + 0.15, stub_y + 0.15)
    positions, spans = block.trunks([(net, stub_y) for _, net, stub_y in stubs])

    # cover every device with thick oxide
    size = top.dbbox()
    box(top, "ThickGateOx", size.left - 1.0, size.bottom - 1.0, size.right + 1.0, size.top + 1.0)

    # label the ports on their trunks
    for net, name in PORTS.items():
        trunk_x = positions[net]
        label_y = (min(spans[net]) + max(spans[net])) / 2
        tile_text = layout.layer(LAYERS["Metal3"][0], 25)
        top.shapes(tile_text).insert(db.DText(name, db.DTrans(trunk_x, label_y)))
        top.shapes(layout.layer(LAYERS["Metal3"][0], 2)).insert(
            db.DBox(trunk_x - 0.05, label_y - 0.05, trunk_x + 0.05, label_y + 0.05))

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = top.dbbox()
    print(f"napix_bias: mirror array up to {mirror_top:.1f} um")
    print(f"napix_bias: wrote {output}, {size.width():.2f} by {size.height():.2f} um")


if __name__ == "__main__":
    main()
