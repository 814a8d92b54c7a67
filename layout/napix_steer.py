#!/usr/bin/env python3
"""Napix current steering"""
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
from drawing import Canvas  # noqa: E402

# Gate logic rows from the bottom, as width, length, gate, source, drain: PMOS or not, gates above
# the active (else below), devices, and the gates' and the diffusions' tracks, nearest the active
# first. Each phase is a NOR and two inverters, in the order A, B, D, E, F.
LOGIC_ROWS = [
    (False, False,
     [(0.5, 0.45, "INTL", "VSS", "A"), (0.5, 0.45, "BD", "VSS", "A"), (0.5, 0.45, "DD", "VSS", "A"),
      (0.5, 0.45, "A", "VSS", "AB"), (0.5, 0.45, "AB", "VSS", "AD"),
      (0.5, 0.45, "INTH", "VSS", "B"), (0.5, 0.45, "DEINTH", "VSS", "B"), (0.5, 0.45, "AD", "VSS", "B"),
      (0.5, 0.45, "B", "VSS", "BB"), (0.5, 0.45, "BB", "VSS", "BD"),
      (0.5, 0.45, "DEINTL", "VSS", "D"), (0.5, 0.45, "AD", "VSS", "D"),
      (0.5, 0.45, "D", "VSS", "DB"), (0.5, 0.45, "DB", "VSS", "DD"),
      (0.5, 0.45, "DEINTL", "VSS", "E"), (0.5, 0.45, "FD", "VSS", "E"),
      (0.5, 0.45, "E", "VSS", "EB"), (0.5, 0.45, "EB", "VSS", "ED"),
      (0.5, 0.45, "DEINTH", "VSS", "F"), (0.5, 0.45, "ED", "VSS", "F"),
      (0.5, 0.45, "F", "VSS", "FB"), (0.5, 0.45, "FB", "VSS", "FD")],
     ["INTL", "INTH", "DEINTH", "DEINTL", "A", "AB", "AD", "B", "BB", "BD", "D", "DB", "DD", "E", "EB", "ED",
      "F", "FB", "FD"],
     ["VSS", "A", "AB", "AD", "B", "BB", "BD", "D", "DB", "DD", "E", "EB", "ED", "F", "FB", "FD"]),
    (True, True,
     [(1.5, 0.4, "INTL", "VDDA", "A1"), (1.5, 0.4, "BD", "A1", "A2"), (1.5, 0.4, "DD", "A2", "A"),
      (1, 0.4, "A", "VDDA", "AB"), (1, 0.4, "AB", "VDDA", "AD"),
      (1.5, 0.4, "INTH", "VDDA", "B1"), (1.5, 0.4, "DEINTH", "B1", "B2"), (1.5, 0.4, "AD", "B2", "B"),
      (1, 0.4, "B", "VDDA", "BB"), (1, 0.4, "BB", "VDDA", "BD"),
      (1, 0.4, "DEINTL", "VDDA", "D1"), (1, 0.4, "AD", "D1", "D"),
      (1, 0.4, "D", "VDDA", "DB"), (1, 0.4, "DB", "VDDA", "DD"),
      (1, 0.4, "DEINTL", "VDDA", "E1"), (1, 0.4, "FD", "E1", "E"),
      (1, 0.4, "E", "VDDA", "EB"), (1, 0.4, "EB", "VDDA", "ED"),
      (1, 0.4, "DEINTH", "VDDA", "F1"), (1, 0.4, "ED", "F1", "F"),
      (1, 0.4, "F", "VDDA", "FB"), (1, 0.4, "FB", "VDDA", "FD")],
     ["INTL", "INTH", "DEINTH", "DEINTL", "A", "AB", "AD", "B", "BB", "BD", "D", "DB", "DD", "E", "EB", "ED",
      "F", "FB", "FD"],
     ["VDDA", "A", "AB", "AD", "B", "BB", "BD", "D", "DB", "DD", "E", "EB", "ED", "F", "FB", "FD"]),
]
# series nodes of the NOR stacks, joined in Metal1 between neighbouring devices
LOCAL = {"A1", "A2", "B1", "B2", "D1", "E1", "F1"}

# Switches in columns, each NMOS under its PMOS half. The diffusions shared by neighbours are SLA,
# SUM, IDEINT, OUT and SLA again, so SUM and IDEINT each need only one short strap between the rows,
# and every gate line stays on the far side of its row.
NMOS_SWITCHES = [(2, 0.45, "D", "DUMP", "SLA"), (1, 0.45, "A", "SLA", "SUM"), (1, 0.45, "E", "SUM", "IDEINT"),
                 (1, 0.45, "F", "IDEINT", "OUT"), (1, 0.45, "B", "OUT", "SLA")]
PMOS_SWITCHES = [None, (1, 0.4, "AB", "SLA", "SUM"), (1, 0.4, "EB", "SUM", "IDEINT"),
                 (1, 0.4, "FB", "IDEINT", "OUT"), (1, 0.4, "BB", "OUT", "SLA")]
NMOS_GATES = ["A", "E", "F", "B", "D"]
PMOS_GATES = ["AB", "EB", "FB", "BB"]
SWITCH_PITCH = 1.8
SWITCH_LEFT = 16.0
# the dump clamp, a PMOS in its own well on DUMP
CLAMP = (10, 0.4)

# PMOS keep 0.7 um between actives for the pSD space
DEVICE_GAP = {False: 0.6, True: 0.7}
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3

# Vertical Metal3 trunks right of the logic, the switches' gate lines last, nearest the switches
TRUNKS = ["VSS", "VDDA", "INTH", "INTL", "DEINTH", "DEINTL", "AD", "BD", "DD", "ED", "FD", "DB",
          "A", "E", "F", "B", "D", "AB", "EB", "FB", "BB"]
TRUNK_PITCH = 1.0
PORTS = ["VDDA", "VSS", "INTH", "INTL", "DEINTH", "DEINTL"]

layout = db.Layout()
layout.dbu = 0.001
canvas = Canvas(layout)
box, square, via = canvas.box, canvas.square, canvas.via
variants = {}
tracks = {}
trunk_span = {}
trunk_x = {}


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
    via(cell, 1, x, y, 0.4)
    box(cell, "Metal2", x - 0.2, y - 0.2, trunk_x[net] + 0.2, y + 0.2)
    via(cell, 2, trunk_x[net], y, 0.4)
    reach(net, y)


def on_grid(value):
    return round(value / 0.05) * 0.05


def gate(cell, x, length, foot, side, track_y):
    """Contact a gate beyond its active's edge at foot, away from the active by side, and run it to its track."""
    gate_x = x + 0.34 + length / 2
    box(cell, "GatPoly", x + 0.34, foot, x + 0.34 + length, foot - side * 0.85)
    contact_y = foot - side * 0.55
    square(cell, "Cont", gate_x, contact_y, 0.16)
    square(cell, "Metal1", gate_x, contact_y, 0.3)
    box(cell, "Metal1", gate_x - 0.08, track_y, gate_x + 0.08, contact_y)
    via(cell, 1, gate_x, track_y)
    return gate_x


def bridge(cell, left_x, right_x, y):
    """Join a drain column to the next device's source column in Metal1 across the gap."""
    box(cell, "Metal1", left_x - 0.08, y - 0.15, right_x + 0.08, y + 0.15)


def row_width(pmos, devices):
    return sum(length + 0.68 + DEVICE_GAP[pmos] for _, length, *_ in devices) - DEVICE_GAP[pmos]


def logic_row(cell, pmos, flipped, devices, base, gates, diffusions):
    """Place a row of single-finger devices with their gates tracked on one side and diffusions on the other."""
    top_width = max(width for width, *_ in devices)
    side = -1 if flipped else 1
    gate_edge = base + top_width if flipped else base
    diffusion_edge = base if flipped else base + top_width
    gate_y = {net: gate_edge - side * (1.2 + index * TRACK_PITCH) for index, net in enumerate(gates)}
    diffusion_y = {net: diffusion_edge + side * (0.7 + index * TRACK_PITCH) for index, net in enumerate(diffusions)}
    x = 0.0
    previous = None
    for width, length, gate_net, source, drain in devices:
        device(cell, "pmosHV" if pmos else "nmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, base)
        foot = base + width if flipped else base
        gate_x = gate(cell, x, length, foot, side, gate_y[gate_net])
        tracks.setdefault((gate_net, gate_y[gate_net]), []).append(gate_x)

        # join a series node to the device before, else run source and drain to their tracks
        start = base + 0.2 if flipped else base + width - 0.2
        for net, column in ((source, x + 0.15), (drain, x + length + 0.53)):
            if net in LOCAL:
                if previous and previous[0] == net:
                    bridge(cell, previous[1], column, base + min(width, previous[2]) / 2)
                previous = (net, column, width)
                continue
            box(cell, "Metal1", column - 0.08, start, column + 0.08, diffusion_y[net])
            via(cell, 1, column, diffusion_y[net])
            tracks.setdefault((net, diffusion_y[net]), []).append(column)
        x += length + 0.68 + DEVICE_GAP[pmos]
    return max(gate_y.values() if flipped else diffusion_y.values()) + TRACK_WIDTH / 2


def row_base(cursor, flipped, gates, diffusions):
    """The active's lower edge of a row whose lowest track clears the cursor."""
    lower = diffusions if flipped else gates
    return cursor + (0.7 if flipped else 1.2) + (len(lower) - 1) * TRACK_PITCH + TRACK_WIDTH / 2


def tap_strip(cell, pcell, net, y, left, right):
    """A Metal1 strip of 1 um taps from left to right, run on to the net's trunk."""
    x = left
    while x + 1.0 <= right:
        device(cell, pcell, {"w": "1u", "l": "1u"}, x, y)
        x += 4.0
    box(cell, "Metal1", left - 0.3, y, trunk_x[net] + 0.3, y + 1.0)
    to_trunk(cell, net, trunk_x[net], y + 0.5)


def logic(cell):
    """Draw the gate logic rows, their taps and wells; returns the top of the drawn area."""
    right = max(row_width(pmos, devices) for pmos, _, devices, *_ in LOGIC_ROWS)
    cursor = 0.0
    well_bottom = None
    for pmos, flipped, devices, gates, diffusions in LOGIC_ROWS:
        if pmos and well_bottom is None:
            cursor += 1.0
            well_bottom = cursor
            tap_strip(cell, "ntap1", "VDDA", cursor + 0.8, 0.0, right)
            cursor += 2.55
        if not pmos:
            tap_strip(cell, "ptap1", "VSS", cursor, 0.0, right)
            cursor += 1.75
        base = row_base(cursor, flipped, gates, diffusions)
        cursor = logic_row(cell, pmos, flipped, devices, base, gates, diffusions) + 0.75

    # close the well
    tap_strip(cell, "ntap1", "VDDA", cursor, 0.0, right)
    top = cursor + 1.8
    box(cell, "NWell", -1.0, well_bottom, right + 1.5, top)
    return top


def switch_row(cell, pmos, devices, base, gates):
    """Place the switches in their columns with their gates tracked on the far side; returns the gates' last track."""
    side = -1 if pmos else 1
    edge = base + max(width for width, *_ in filter(None, devices)) if pmos else base
    gate_y = {net: edge - side * (1.2 + index * TRACK_PITCH) for index, net in enumerate(gates)}
    for index, switch in enumerate(devices):
        if switch is None:
            continue
        width, length, gate_net, source, drain = switch
        x = switch_x(index)
        device(cell, "pmosHV" if pmos else "nmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, base)
        gate_x = gate(cell, x, length, base + width if pmos else base, side, gate_y[gate_net])
        tracks.setdefault((gate_net, gate_y[gate_net]), []).append(gate_x)

        # share a diffusion with the switch before in Metal1
        before = devices[index - 1] if index else None
        if before and before[4] == source:
            bridge(cell, switch_x(index - 1) + before[1] + 0.53, x + 0.15, base + 0.5)
    return gate_y[gates[-1]]


def switch_x(index):
    return trunk_x["VSS"] - SWITCH_LEFT + index * SWITCH_PITCH


def strap(cell, x, low, high):
    """A Metal2 strap from Metal1 at low to Metal1 at high."""
    via(cell, 1, x, low)
    via(cell, 1, x, high)
    box(cell, "Metal2", x - 0.15, low, x + 0.15, high)


def switches(cell, bottom):
    """Draw the switches and the dump clamp above the logic; returns the top of the drawn area."""
    left = switch_x(0)
    last = switch_x(len(NMOS_SWITCHES) - 1) + 1.13

    # tie the substrate on the far side of the NMOS gate lines
    tap_strip(cell, "ptap1", "VSS", bottom, left, last)
    cursor = bottom + 1.75
    nmos_base = cursor + 1.2 + (len(NMOS_GATES) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    switch_row(cell, False, NMOS_SWITCHES, nmos_base, NMOS_GATES)

    # keep 0.8 um from the widest NMOS to the well and from the well to the PMOS
    well_bottom = nmos_base + max(width for width, *_ in NMOS_SWITCHES) + 0.8
    pmos_base = well_bottom + 0.8
    cursor = switch_row(cell, True, PMOS_SWITCHES, pmos_base, PMOS_GATES) + TRACK_WIDTH / 2 + 0.75
    well_left = switch_x(1) - 1.0
    tap_strip(cell, "ntap1", "VDDA", cursor, well_left + 0.8, last)
    top = cursor + 1.8
    box(cell, "NWell", well_left, well_bottom, last + 1.0, top)

    # strap SLA, SUM, IDEINT and OUT between the rows where the columns share them
    nmos_y, pmos_y = nmos_base + 0.5, pmos_base + 0.5
    shared = [switch_x(index) + 1.45 for index in range(len(NMOS_SWITCHES) - 1)]
    for x in shared:
        strap(cell, x, nmos_y, pmos_y)
    sla_left, sla_right = shared[0], switch_x(4) + 0.955
    bridge(cell, sla_left, switch_x(1) + 0.15, pmos_y)
    strap(cell, sla_right, nmos_y, pmos_y)

    # join the two SLA straps in Metal3 low between the rows, and give each port a Metal3 pad above it
    join_y = nmos_y + 1.4
    via(cell, 2, sla_left, join_y)
    via(cell, 2, sla_right, join_y)
    box(cell, "Metal3", sla_left - 0.15, join_y - 0.15, sla_right + 0.15, join_y + 0.15)
    canvas.port(cell, "SLA", "Metal3", on_grid((sla_left + sla_right) / 2), join_y)
    pad_y = on_grid(well_bottom + 0.2)
    for net, x in zip(["SUM", "IDEINT", "OUT"], shared[1:]):
        via(cell, 2, x, pad_y, 0.4)
        canvas.port(cell, net, "Metal3", x, pad_y)

    # place the clamp left of the dump switch in a well of its own, tied to DUMP above the device
    width, length = CLAMP
    clamp_x, clamp_y = left - 3.0, nmos_base
    device(cell, "pmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, clamp_x, clamp_y)
    device(cell, "ntap1", {"w": "1u", "l": "1u"}, clamp_x + length - 0.31, clamp_y + width + 0.6)
    box(cell, "NWell", clamp_x - 0.62, clamp_y - 0.62, clamp_x + length + 1.4, clamp_y + width + 2.4)
    box(cell, "Metal1", clamp_x + length + 0.45, clamp_y + width - 0.1, clamp_x + length + 0.61, clamp_y + width + 0.7)
    bridge(cell, clamp_x + length + 0.53, left + 0.15, nmos_base + 1.0)

    # tie its gate and far side to the substrate strip
    gate_x = clamp_x + 0.34 + length / 2
    box(cell, "GatPoly", clamp_x + 0.34, clamp_y, clamp_x + 0.34 + length, clamp_y - 0.85)
    square(cell, "Cont", gate_x, clamp_y - 0.55, 0.16)
    box(cell, "Metal1", clamp_x + 0.07, clamp_y - 0.7, gate_x + 0.15, clamp_y - 0.4)
    box(cell, "Metal1", clamp_x + 0.07, clamp_y - 0.7, clamp_x + 0.23, clamp_y + 0.2)
    box(cell, "Metal1", clamp_x + 0.07, bottom, clamp_x + 0.37, clamp_y - 0.4)
    box(cell, "Metal1", clamp_x + 0.07, bottom, left, bottom + 1.0)
    return max(top, clamp_y + width + 2.4)


def steer_cell():
    cell = layout.create_cell("napix_steer")
    right = max(row_width(pmos, devices) for pmos, _, devices, *_ in LOGIC_ROWS)
    channel_x = right + 2.5
    trunk_x.update({net: channel_x + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)})
    top = logic(cell)
    top = switches(cell, top + 1.0)
    box(cell, "ThickGateOx", -1.5, -0.5, trunk_x[TRUNKS[-1]] + 1.0, top + 0.5)

    # join each row's tracks to the trunks
    for (net, y), xs in tracks.items():
        ends = xs + [trunk_x[net]]
        box(cell, "Metal2", min(ends) - 0.2, y - TRACK_WIDTH / 2, max(ends) + 0.2, y + TRACK_WIDTH / 2)
        via(cell, 2, trunk_x[net], y)
        reach(net, y)

    # run the trunks
    for net, (low, high) in trunk_span.items():
        x = trunk_x[net]
        box(cell, "Metal3", x - 0.15, low - 0.25, x + 0.15, high + 0.25)

    # label the ports on their trunks
    for net in PORTS:
        low, high = trunk_span[net]
        canvas.port(cell, net, "Metal3", trunk_x[net], on_grid((low + high) / 2))
    return cell


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/napix_steer.gds")
    print("napix_steer: drawing the gate logic and the switches")
    cell = steer_cell()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"napix_steer: wrote {output}, {size.width():.2f} by {size.height():.2f} um")


if __name__ == "__main__":
    main()
