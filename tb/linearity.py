#!/usr/bin/env python3
"""Napix linearity bench: a pixel run sets the photocurrents, then four whole-macro frames."""
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import frames  # noqa: E402
import napix_measure as measure  # noqa: E402
from napix_bench import COSIM, analysis_seconds, frame_template, inline, netlist_cells, run, run_all, storage_node  # noqa: E402

CLOCK = 50e-9
DEINT_NOMINAL = 2.125e-6
FULL_SCALE_CURRENT = 4 * DEINT_NOMINAL
POINTS = (0.1, 0.5, 0.9)
PHOTO_MAX_NA = 20.0
EXP_MIN, EXP_MAX = 11, 400

PIXEL_DECK = """napix pixel transfer for the linearity bench
.include {header}
.include {netlist}
VVDDA vdda 0 {{vdd}}
* one tile at the array's current density: 64 reference units on 0.25 uA
IVRST vrst 0 0.25u
* every storage node forced to VRST less the drop through the open shutters
EDROP pdref 0 vrst 0 1
VDROP pdref pd 0
VPROBE sla 0 {{0.6*vdd}}
XTILE vdda 0 vrst sla vdda 0 {pads} napix_tile
.dc VDROP 0 0.8 0.005
.control
run
wrdata {out} i(vprobe)
.endc
.end
"""


CAPACITANCE_DECK = """napix sense-node capacitance for the linearity bench
.include {header}
.include {netlist}
.include {root}/tb/photodiode.spice
VVDDA vdda 0 {{vdd}}
IVRST vrst 0 0.25u
VPROBE sla 0 {{0.6*vdd}}
* reset until 0.5 us, then 10 nA on every pixel with the shutter open
VRSTL rstl 0 PWL(0 0 0.5u 0 0.502u {{vdd}})
VSHL shl 0 0
VLEVEL level 0 10
{photodiodes}
XTILE vdda 0 vrst sla rstl shl {pads} napix_tile
.tran 5n 1.5u
.control
run
meas tran vstart find v({storage}) at=0.6u
meas tran vend find v({storage}) at=1.4u
let farads = 10e-9 * 0.8e-6 / (vstart - vend)
echo "sense_farads = $&farads"
.endc
.end
"""


ARRAY_DECK = """napix uniform exposure of the whole array for the linearity bench
.include {header}
.include {netlist}
.include {root}/tb/photodiode.spice
.include {root}/tb/reference.spice
{array}
.param tclk=50n tisolate='30*tclk' tstart='tisolate+10*tclk' tfreeze='tisolate+{clocks}*tclk'
VVDDA vdda 0 {{vdd}}
VVDDD vddd 0 {{vddd}}
XREF vdda irefd iref napix_reference
IREF irefd 0 10u
* reset, isolate, exposure and hold as in a frame
VRST rsts 0 PWL(0 {{vddd}} {{tstart-tclk}} {{vddd}} {{tstart-tclk+1n}} 0)
RRST rsts rst 1k
VSH shs 0 PWL(0 {{vddd}} {{tisolate}} {{vddd}} {{tisolate+1n}} 0 {{tstart}} 0 {{tstart+1n}} {{vddd}} {{tfreeze}} {{vddd}} {{tfreeze+1n}} 0)
RSH shs sh 1k
XUPRST vdda vddd 0 rst rsth rstl napix_shift_up
XUPSH vdda vddd 0 sh shh shl napix_shift_up
* bias, VCM and the integrator in auto-zero holding the line
XBIAS vdda 0 iref 0 vdda vrst sla_arr ideint ibint ibcmp napix_bias
XVREF vdda 0 0 vdda vcm napix_vref
VPSLA sla_arr sum 0
XINT vdda 0 vcm sum out vdda 0 ibint 0 vdda napix_integrator
VDEINT ideint out 0
XCMPLOAD ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=1u
VLEVEL level 0 {photo}
{photodiodes}
XARRAY vdda 0 vrst sla_arr rstl shl {pads} napix_array
.tran 5n {{tfreeze+0.5u}}
.control
run
let tclk = 50e-9
let tfrom = {frozen}
let tto = tfrom + 0.2e-6
meas tran isum avg i(vpsla) from=$&tfrom to=$&tto
echo "array_isum = $&isum"
.endc
.end
"""


FRAME_SAVE = "save v(xtop.int) i(v.xtop.vpsla) i(v.xtop.vpdeint) v(xtop.xconv.out)"

FRAME_MEASURES = """
* summing-line current inside the integration window
meas tran tint when v(xtop.int)=0.6 rise=1 td=2u
let tfrom = tint + 2*tclk
let tto = tint + 62*tclk
meas tran isum avg i(v.xtop.vpsla) from=$&tfrom to=$&tto
echo "frame_isum = $&isum"

* sink current into OUT in the integration window; only in the dark frame, where OUT stays at VCM,
* is this the de-integration current, since a ramping OUT adds the sink node's displacement current
meas tran isink avg i(v.xtop.vpdeint) from=$&tfrom to=$&tto
let ideint = -isink
echo "frame_ideint = $&ideint"

* lowest integrator output from the window to the code, against the sink's compliance
meas tran outmin min v(xtop.xconv.out) from=$&tint
echo "frame_outmin = $&outmin"
"""


def probed(text):
    """The frames deck with 0 V probes between the converter and the summing line and de-integration sink."""
    pattern = re.compile(r"(?im)^(XCONV(?:\s+\S+){3}\s+)SLA(\s+)IDEINT(\s)")
    if len(pattern.findall(text)) != 1:
        raise measure.MeasureError("napix_top has no single converter instance on SLA and IDEINT to probe")
    return pattern.sub(r"VPSLA SLA SLA_PROBE 0\nVPDEINT IDEINT IDEINT_PROBE 0\n\1SLA_PROBE\2IDEINT_PROBE\3", text)


def pixel_transfer(folder, header, netlist):
    """Drop in volts against one pixel's current above its reset current, from a tile of 16 driven alike."""
    out = folder / "pixel_transfer.txt"
    pads = " ".join(["pd"] * 16)
    run(PIXEL_DECK.format(header=header, netlist=netlist, pads=pads, out=out), "pixel_transfer", folder)
    rows = [line.split() for line in out.read_text().splitlines() if line.strip()]
    drops = [float(row[0]) for row in rows]
    currents = [float(row[1]) for row in rows]
    if len(drops) < 100:
        raise measure.MeasureError("the pixel transfer run is short")
    return [(drop, (current - currents[0]) / 16) for drop, current in zip(drops, currents)]


def sense_capacitance(folder, header, netlist, root):
    """Charge over drop of one pixel's storage node and photodiode, integrating together."""
    pads = " ".join(f"pd{index}" for index in range(16))
    photodiodes = "\n".join(f"XPD{index} pd{index} 0 level napix_photodiode" for index in range(16))
    deck = CAPACITANCE_DECK.format(header=header, netlist=netlist, root=root, pads=pads, photodiodes=photodiodes,
                                   storage=storage_node(netlist, "xtile", 0))
    text = run(deck, "sense_capacitance", folder)
    farads = measure.number(measure.figures(text), "sense_farads")
    if not 30e-15 < farads < 200e-15:
        raise measure.MeasureError(f"sense capacitance {farads:g} F is out of any reasonable range")
    return farads


def array_current(folder, header, netlist, root, clocks, photo):
    """Summing-line current after a uniform exposure of the whole array, in A."""
    pads = " ".join(f"pd{index}" for index in range(64))
    photodiodes = "\n".join(f"XPD{index} pd{index} 0 level napix_photodiode" for index in range(64))
    frozen = (30 + clocks) * CLOCK + 0.3e-6
    array = "\n".join(inline(root / "spice" / "napix_array.spice", root, set(netlist_cells(netlist))))
    deck = ARRAY_DECK.format(header=header, netlist=netlist, root=root, clocks=clocks, photo=f"{photo:.4f}", array=array,
                             photodiodes=photodiodes, pads=pads, frozen=f"{frozen:.4e}")
    return measure.number(measure.figures(run(deck, "array_exposure", folder)), "array_isum")


def refine(photo, target, current_at, tries=3, tolerance=0.015):
    """Photocurrent in nA that gives the target summing-line current, by secant steps in log-log."""
    points = []
    for _ in range(tries):
        current = current_at(photo)
        if current <= 0:
            raise measure.MeasureError(f"{photo:.3f} nA gives no summing-line current")
        points.append((photo, current))
        if abs(current / target - 1) < tolerance:
            break
        if len(points) > 1 and points[-1][1] != points[-2][1] and points[-1][0] != points[-2][0]:
            slope = math.log(points[-1][1] / points[-2][1]) / math.log(points[-1][0] / points[-2][0])
        else:
            slope = 2.0
        photo = min(photo * (target / current) ** (1 / max(slope, 0.5)), PHOTO_MAX_NA)
    return points[-1]


def drop_for(transfer, current):
    for (drop0, current0), (drop1, current1) in zip(transfer, transfer[1:]):
        if current0 <= current <= current1:
            return drop0 + (drop1 - drop0) * (current - current0) / (current1 - current0)
    raise measure.MeasureError(f"no drop up to {transfer[-1][0]} V gives {current * 1e9:.1f} nA a pixel")


def plan(transfer, capacitance):
    """The shortest exposure that reaches the top point, and each point's photocurrent in nA."""
    drops = [drop_for(transfer, fraction * FULL_SCALE_CURRENT / 64) for fraction in POINTS]
    for clocks in range(EXP_MIN, EXP_MAX + 1):
        photo = [drop * capacitance / (clocks * CLOCK) * 1e9 for drop in drops]
        if max(photo) <= PHOTO_MAX_NA:
            return clocks, photo
    raise measure.MeasureError("no exposure reaches full scale within the photocurrent range")


def uniform_frames(folder, text, clocks, photo):
    """A dark frame and the three points, each a single-frame run side by side; codes and currents by frame.

    Every frame's line is drawn with the dark frame's sink current (frameN_ideint): there OUT stays at VCM,
    where SUM holds the sink in de-integration. In a lit window OUT ramps down, and the sink node's
    capacitance (about 0.17 pF with the drawn bias block) gives back part of the current, so each frame's
    own window figure (frameN_window_ideint) is only recorded.
    """
    levels = {"dark": 0.0}
    levels.update({f"point{round(fraction * 100)}": level for fraction, level in zip(POINTS, photo)})
    decks = {name: frames.deck(text, clocks, [level] * frames.PIXELS, FRAME_SAVE, FRAME_MEASURES)
             for name, level in levels.items()}
    logs, codes = run_all(decks, folder)
    values = {}
    dark = measure.number(measure.figures(logs["dark"]), "frame_ideint")
    for index, name in enumerate(levels, 1):
        figures = measure.figures(logs[name])
        values[f"frame{index}_code"] = str(frames.single(codes, name))
        for field in ("isum", "outmin"):
            values[f"frame{index}_{field}"] = str(measure.number(figures, f"frame_{field}"))
        values[f"frame{index}_window_ideint"] = str(measure.number(figures, "frame_ideint"))
        values[f"frame{index}_ideint"] = str(dark)
    values["out_min_v"] = values[f"frame{len(levels)}_outmin"]
    values["analysis_s"] = str(analysis_seconds(logs))
    return values


def point_errors(values):
    """Signed code error at each point, code less 64 I_SUM / I_DEINT of its own frame, by percent of full scale."""
    errors = {}
    for index, fraction in enumerate(POINTS, 2):
        code = measure.number(values, f"frame{index}_code")
        ideal = measure.ideal_code(measure.number(values, f"frame{index}_isum"),
                                   measure.number(values, f"frame{index}_ideint"))
        errors[f"error{round(fraction * 100)}_lsb"] = code - ideal
    return errors


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = pathlib.Path(__file__).resolve().parent.parent
    try:
        netlist_cells(netlist)
        capacitance = sense_capacitance(folder, header, netlist, root)
        clocks, photo = plan(pixel_transfer(folder, header, netlist), capacitance)
        refined = []
        for fraction, level in zip(POINTS, photo):
            level, current = refine(level, fraction * FULL_SCALE_CURRENT,
                                    lambda trial: array_current(folder, header, netlist, root, clocks, trial))
            print(f"array{round(fraction * 100)}_fraction = {current / FULL_SCALE_CURRENT:.4f}")
            refined.append(level)
        photo = refined
        print(f"sense_ff = {capacitance * 1e15:.2f}")
        print(f"exposure_clocks = {clocks}")
        for fraction, level in zip(POINTS, photo):
            print(f"photo{round(fraction * 100)}_na = {level:.4f}")
        # Run on the product's wake-up count: with the short count the 90% frame froze one time step later
        # and read 3 codes apart (doc/design_notes.md, Simulation).
        text = probed(frame_template("frame.sp", header, netlist, logic=COSIM))
        values = uniform_frames(folder, text, clocks, photo)
        for name in sorted(values):
            print(f"{name} = {values[name]}")
        for name, value in {**measure.linearity(values), **point_errors(values)}.items():
            print(f"{name} = {value:.6g}")
    except (OSError, measure.MeasureError) as error:
        print(f"Error: linearity bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
