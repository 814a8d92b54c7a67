#!/usr/bin/env python3
"""Napix model bench: block runs at the corner, the model fitted from them, and two transistor frames."""
import concurrent.futures
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import exposure  # noqa: E402
import frames  # noqa: E402
import linearity  # noqa: E402
import napix_bench as bench  # noqa: E402
import napix_measure as measure  # noqa: E402
import napix_model as model  # noqa: E402

MISMATCH_SEED = 11
MISMATCH_TILES = 16
MISMATCH_DROP = 0.6
CONVERTER_LINES = (0.2e-6, 1e-6, 2.5e-6, 4.5e-6, 6.5e-6, 8e-6)
DEINT_NOMINAL = 2.125e-6
FULL_SCALE = 4 * DEINT_NOMINAL
ERROR_POINTS = (0.1, 0.5, 0.9)
TISOLATE = 1.5e-6
STEADY_DROP = 0.7

# The sense run uses an exposure and photocurrents that no judged frame uses (those are 1, 4 and 16 nA a
# pixel at the judged exposure), so the comparison with the frames tests the fit rather than repeats it.
SENSE_EXPOSURE = 70

# Lit pixels of the sense run, photocurrent in nA. Tile 0 and tile 1 each hold four pixels with no lit
# neighbour, tile 2 is lit at a spread of levels for the neighbour coupling, and tile 3 stays dark for the
# pedestals.
ISOLATED_LEVELS = {0: 15.0, 2: 3.0, 16: 0.7, 18: 0.3, 4: 8.0, 6: 1.5, 20: 11.0, 22: 5.0}
SPREAD_TILE = 2
SPREAD_LEVELS = (2.2, 0.6, 9.5, 1.4, 5.5, 12.0, 0.8, 3.5, 0.5, 7.0, 2.7, 10.5, 6.0, 1.7, 13.0, 0.9)
DARK_TILE = 3
SENSE_LEVELS = {**ISOLATED_LEVELS, **{pixel: SPREAD_LEVELS[model.tile_place(pixel)[1]] for pixel in range(model.PIXELS)
                                      if model.tile_place(pixel)[0] == SPREAD_TILE}}

# DEINT at the shifter's input to CMP at the FSM's input, the line current in the window, and the sink's
# current while it de-integrates
FRAME_SAVE = "save v(xtop.deint) v(xtop.cmp) v(xtop.int) i(v.xtop.vpsla) i(v.xtop.vpdeint)"
FRAME_MEASURES = """
* DEINT at the shifter's input to CMP at the FSM's input
let deint_edge = v(xtop.deint) - v(vddd)/2
let cmp_edge = v(xtop.cmp) - v(vddd)/2
meas tran tdeint when deint_edge=0 rise=1 td=$&tstart
let tsettle = tdeint + tclk
meas tran tcmp when cmp_edge=0 rise=1 from=$&tsettle
let crossing_clocks = (tcmp - tdeint)/tclk
echo "deint_to_cmp_clocks = $&crossing_clocks"

* summing-line current inside the integration window
let int_edge = v(xtop.int) - v(vddd)/2
meas tran twindow when int_edge=0 rise=1 td=$&tstart
let twindowfrom = twindow + 2*tclk
let twindowto = twindow + 62*tclk
meas tran windowsum avg i(v.xtop.vpsla) from=$&twindowfrom to=$&twindowto
let isum_na = windowsum*1e9
echo "window_isum_na = $&isum_na"

* sink current during de-integration, clear of both edges
let tdeintfrom = tdeint + 2*tclk
let tdeintto = tcmp - tclk
meas tran deintsink avg i(v.xtop.vpdeint) from=$&tdeintfrom to=$&tdeintto
let ideint_ua = -deintsink*1e6
echo "deint_ideint_ua = $&ideint_ua"
"""
place = model.tile_place


def transfer(folder, header, netlist):
    """Pixel current above reset against drop, the array's reset current less the sink, and I_DEINT."""
    text = bench.template("transfer.sp", header, netlist, folder="model")
    bench.run(text, "transfer", folder)
    columns = measure.table(read(folder / "transfer.txt"))
    return transfer_figures(columns)


def transfer_figures(columns):
    sweep = next((name for name in columns if name in ("v-sweep", "vdrop")), None)
    for name in ("i(vpsla)", "i(vpped)", "i(vpdeint)", "vrst", "vcm"):
        if name not in columns:
            raise measure.MeasureError(f"the transfer table has no {name}")
    if sweep is None:
        raise measure.MeasureError("the transfer table has no drop sweep")
    drops = np.array(columns[sweep])
    line = np.array(columns["i(vpsla)"])
    if drops.size < 100 or drops[0] > 0 or drops[-1] < 0.7:
        raise measure.MeasureError("the transfer sweep does not cover the drops from 0 to 0.7 V")
    reset = float(np.interp(0.0, drops, line))
    vrst = float(np.interp(0.0, drops, columns["vrst"]))

    # Cut the sweep at the photodiode floor, the drop that takes the cathode to 0 V.
    if drops[-1] < vrst:
        raise measure.MeasureError(f"the transfer sweep stops at a drop of {drops[-1]:.3f} V, short of the "
                                   f"photodiode floor at VRST, {vrst:.3f} V")
    kept = int(np.searchsorted(drops, vrst)) + 1

    # Average the sinks over the drops that a frame below full scale reaches. Past about 2 V the array
    # draws over 1 mA, which moves both sinks by a few parts in a million.
    steady = drops <= STEADY_DROP
    return {
        "drops": drops[:kept],
        "currents": (line[:kept] - reset) / model.PIXELS,
        "array_reset": reset,
        "i_pedestal": float(np.mean(np.array(columns["i(vpped)"])[steady])),
        "i_deint": float(np.mean(np.array(columns["i(vpdeint)"])[steady])),
        "vrst": vrst,
        "floor": vrst,
    }


def sense_deck(header, netlist):
    levels = [SENSE_LEVELS.get(pixel, 0.0) for pixel in range(model.PIXELS)]
    photodiodes = frames.spot(levels)
    start = TISOLATE + 10 * model.CLOCK
    freeze = TISOLATE + SENSE_EXPOSURE * model.CLOCK
    text = bench.template("sense.sp", header, netlist, folder="model")
    saves, measures = [], []
    for pixel in range(model.PIXELS):
        tile, spot = place(pixel)
        node = f"v({bench.storage_node(netlist, f'xt{tile}', spot)})"
        saves.append(node)
        measures += [
            f"meas tran sreset{pixel} find {node} at={start - 2 * model.CLOCK:.4e}",
            f"meas tran sfrozen{pixel} find {node} at={freeze + 0.4e-6:.4e}",
            f"let drop{pixel}_mv = (sreset{pixel} - sfrozen{pixel})*1e3",
            f'echo "drop{pixel}_mv = $&drop{pixel}_mv"',
        ]
    return (text.replace("@PHOTODIODES@", photodiodes).replace("@EXPCLOCKS@", str(SENSE_EXPOSURE))
            .replace("@SAVES@", " ".join(saves)).replace("@MEASURES@", "\n".join(measures))
            .replace("@TSTOP@", f"{freeze + 0.5e-6:.4e}"))


def sense(folder, header, netlist):
    """Frozen drop of each probed pixel in V, by photocurrent in A."""
    return sense_figures(measure.figures(bench.run(sense_deck(header, netlist), "sense", folder)))


def sense_figures(values):
    """Pedestal of each place in the tile, the isolated pixels' drops, and the evenly lit tile's drops.

    The pedestals come from the dark tile, because a lit neighbour pulls a dark storage node down.
    """
    drops = [measure.number(values, f"drop{pixel}_mv") * 1e-3 for pixel in range(model.PIXELS)]
    by_place = {place(pixel)[1]: -drop for pixel, drop in enumerate(drops) if place(pixel)[0] == DARK_TILE}
    if len(by_place) != 16:
        raise measure.MeasureError("the sense run needs the dark tile's 16 pedestals")
    pedestals = np.array([by_place[place(pixel)[1]] for pixel in range(model.PIXELS)])
    isolated = sorted((level * 1e-9, drops[pixel], pedestals[pixel]) for pixel, level in ISOLATED_LEVELS.items())
    if any(later[1] <= earlier[1] for earlier, later in zip(isolated, isolated[1:])):
        raise measure.MeasureError("the frozen drop does not grow with the photocurrent")
    spread = [(pixel, drops[pixel]) for pixel in range(model.PIXELS) if place(pixel)[0] == SPREAD_TILE]
    reset_level = float(np.mean([measure.number(values, f"sreset{pixel}") for pixel in range(model.PIXELS)]))
    return {"pedestals": pedestals, "lit": isolated, "spread": spread, "reset_level": reset_level}


def coupling(spread, pedestals, signals):
    """Share of each neighbour's signal on a storage node, fitted to the tile lit at a spread of levels.

    A pixel i of that tile reads drop = s_i + k (sum of s_j over its neighbours j) - pedestal, where the
    signals s come from the isolated pixels' fit.
    """
    pixels = [pixel for pixel, _ in spread]
    basis = np.array([model.NEIGHBOURS[pixel] @ signals for pixel in pixels])
    excess = np.array([drop + pedestals[pixel] - signals[pixel] for pixel, drop in spread])
    share = float(np.dot(basis, excess) / np.dot(basis, basis))
    if not -0.05 < share < 0.05:
        raise measure.MeasureError(f"a neighbour coupling of {share:g} is out of any reasonable range")
    return share


def capacitance(lit, clocks=SENSE_EXPOSURE):
    """C0 and C1 of a sense node q = C0 v + C1 v^2 / 2, fitted to the lit pixels by least squares."""
    signals = np.array([drop + pedestal for _, drop, pedestal in lit])
    charges = np.array([level * clocks * model.CLOCK for level, _, _ in lit])
    if np.any(signals <= 0):
        raise measure.MeasureError("a lit pixel's drop is below the pedestal")
    basis = np.column_stack([signals, signals ** 2 / 2])
    (first, slope), *_ = np.linalg.lstsq(basis, charges, rcond=None)
    if not 20e-15 < first < 300e-15:
        raise measure.MeasureError(f"sense capacitance {first:g} F is out of any reasonable range")
    return float(first), float(slope)


def offset(folder, header, netlist):
    """Comparator threshold less the start level, in LSB, from the offset bench's own deck."""
    title, *lines = bench.template("offset.sp", header, netlist).splitlines()
    # The offset deck is a plain sign-off deck, so the header and the netlist go in below its title.
    text = "\n".join([title, f".include {header}", f".include {netlist}", *lines])
    text = bench.run(text, "offset", folder)
    return measure.number(measure.figures(text), "offset_lsb")


def converter_name(line):
    return f"converter{round(line * 1e9)}"


def converter(folder, header, netlist, line=CONVERTER_LINES[0]):
    """Time from the DEINT edge to CMP for a known line current, in s."""
    deint = 8e-6 + (1 + model.WINDOW_CLOCKS) * model.CLOCK
    ramp = model.WINDOW_CLOCKS * line / DEINT_NOMINAL * model.CLOCK
    text = bench.template("converter.sp", header, netlist, folder="model")
    text = (text.replace("@ISLA@", f"{line:g}")
            .replace("@FROM@", f"{deint + model.CLOCK:.4e}").replace("@TSTOP@", f"{deint + ramp + 1.5e-6:.4e}"))
    return measure.number(measure.figures(bench.run(text, converter_name(line), folder)), "conversion_ns") * 1e-9


def mismatch_header(header, folder, seed=MISMATCH_SEED):
    """The corner's header with its MOS sections swapped for their mismatch sections and a fixed seed."""
    lines, swapped = [], 0
    for line in pathlib.Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and "cornerMOS" in fields[1]:
            if not fields[2].endswith("_mismatch"):
                fields[2] += "_mismatch"
            line = " ".join(fields)
            swapped += 1
        elif fields and fields[0].lower() == ".option":
            line = " ".join(field for field in fields if not field.lower().startswith("seed="))
        lines.append(line)
    if swapped == 0:
        raise measure.MeasureError(f"the header {header} names no MOS corner section")
    lines.append(f".option seed={seed}")
    path = folder / "mismatch_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def mismatch(folder, header, netlist):
    """Sigma over mean of the pixel current at a 0.6 V drop, one lit pixel in each of 16 tiles."""
    bench.netlist_cells(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    tiles, probes = [], []
    for tile in range(MISMATCH_TILES):
        pads = [f"vrst{tile}"] * 16
        pads[tile % 16] = f"pdl{tile}"
        tiles += [
            f"IVRST{tile} vrst{tile} 0 0.25u",
            f"ELIT{tile} vrst{tile} pdl{tile} lit 0 1",
            f"VPSLA{tile} sla{tile} hold 0",
            f"XT{tile} vdda 0 vrst{tile} sla{tile} vdda 0 {' '.join(pads)} napix_tile",
        ]
        probes.append(f"i(vpsla{tile})")
    text = bench.template("mismatch.sp", str(mismatch_header(header, folder)), netlist, folder="model")
    text = text.replace("@TILES@", "\n".join(tiles)).replace("@PROBES@", " ".join(probes))
    bench.run(text, "mismatch", folder)
    return mismatch_figure(measure.table(read(folder / "mismatch.txt")))


def mismatch_figure(columns):
    currents = []
    for tile in range(MISMATCH_TILES):
        name = f"i(vpsla{tile})"
        if name not in columns or len(columns[name]) != 2:
            raise measure.MeasureError(f"the mismatch table has no dark and lit current of tile {tile}")
        currents.append(columns[name][1] - columns[name][0])
    currents = np.array(currents)
    if np.any(currents <= 0):
        raise measure.MeasureError("a lit pixel draws no current above its reset current")
    return float(np.std(currents, ddof=1) / np.mean(currents))


def children_cpu():
    """CPU seconds of every finished simulator run of this bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path.name} was not written: {error}") from None


def delays(conversions, offset_lsb, i_deint):
    """Converter delay at each line current: what the conversion time leaves after the ramp and the offset.

    The ramp is taken at the transfer run's I_DEINT, the one that the model's crossing uses, so the table
    also carries any difference between that DC current and the sink's during de-integration.
    """
    if len(conversions) < 2:
        raise measure.MeasureError(f"the converter delay needs conversions at two line currents or more, not {len(conversions)}")
    table = []
    for line, seconds in sorted(conversions.items()):
        ramp = model.WINDOW_CLOCKS * line / i_deint
        table.append((line, seconds - (ramp + offset_lsb) * model.CLOCK))
    return tuple(table)


def fit(transfer_result, sense_result, offset_lsb, conversions):
    """The model of this corner, from the block runs; conversions maps line current to conversion time."""
    first, slope = capacitance(sense_result["lit"])
    table = delays(conversions, offset_lsb, transfer_result["i_deint"])
    napix = model.Napix(
        drops=tuple(transfer_result["drops"]),
        currents=tuple(np.maximum.accumulate(transfer_result["currents"])),
        reset_current=transfer_result["array_reset"] - transfer_result["i_pedestal"],
        capacitance=first,
        capacitance_slope=slope,
        pedestal=tuple(sense_result["pedestals"]),
        i_deint=transfer_result["i_deint"],
        offset_lsb=offset_lsb,
        delay=table[0][1],
        delay_table=table,
        floor=transfer_result["floor"],
    )
    levels = np.array([SENSE_LEVELS.get(pixel, 0.0) * 1e-9 for pixel in range(model.PIXELS)])
    signals = napix.signal(levels, SENSE_EXPOSURE)
    # The photodiodes draw their current from VRST until Isolate, which does not quite let it settle again.
    droop = (transfer_result["vrst"] - sense_result["reset_level"]) / (sum(SENSE_LEVELS.values()) * 1e-9)
    return model.dataclasses.replace(napix, coupling=coupling(sense_result["spread"], sense_result["pedestals"], signals),
                                     reset_droop=droop)


def crossing_ratio_error_pct(model_crossings, transistor_crossings):
    """Ratio error of the continuous crossings, focused over uniform, model against transistors."""
    for name, crossings in (("model", model_crossings), ("transistor", transistor_crossings)):
        if sorted(crossings) != ["lit4", "lit64"]:
            raise measure.MeasureError(f"the {name} crossings are of {sorted(crossings)}, not lit4 and lit64")
        if crossings["lit64"] <= 0:
            raise measure.MeasureError(f"the {name} uniform crossing is {crossings['lit64']:g} clocks, not positive")
    ratios = [crossings["lit4"] / crossings["lit64"] for crossings in (model_crossings, transistor_crossings)]
    return 100 * abs(ratios[0] / ratios[1] - 1)


def macro_runs(clocks):
    """The uniform and the focused spot of the focus bench, at the judged exposure."""
    runs = frames.macro_runs()
    return {name: (clocks, levels) for name, (_, levels) in runs.items()}


def spot_codes(napix, runs):
    """Model codes of the bench's spots by run name."""
    return {name: napix.frame_code(np.array(levels) * 1e-9, clocks) for name, (clocks, levels) in runs.items()}


def judged_exposure(folder, header, netlist):
    """Exposure of the judged frames in clocks, the corner's clock nearest a 0.6 V focused drop, and that drop."""
    clocks, drop = exposure.focused_exposure(header, netlist, folder)
    if clocks == SENSE_EXPOSURE:
        raise measure.MeasureError(f"the judged exposure is the sense run's {SENSE_EXPOSURE} clocks, so the fit "
                                   "would repeat the judged frames")
    return clocks, drop


def frame_decks(text, netlist, runs):
    """Frame decks with the crossing probes, and the focused pixel's drop on the focused spot."""
    decks = {}
    for name, (clocks, levels) in runs.items():
        save, measures = FRAME_SAVE, FRAME_MEASURES
        if name == "lit4":
            drop_save, drop_measures = frames.drop_probe(netlist, clocks)
            save, measures = f"{save}\n{drop_save}", measures + drop_measures
        decks[name] = frames.deck(text, clocks, levels, save, measures)
    return decks


def frame_crossings(logs):
    """Transistor DEINT-to-CMP time in clocks, by run name."""
    crossings = {name: measure.number(measure.figures(text), "deint_to_cmp_clocks") for name, text in logs.items()}
    for name, clocks in crossings.items():
        # De-integration lasts 256 clocks and the latency, so a crossing outside it is a wrong edge.
        if not 0 < clocks < model.FULL_CODE + 1 + model.LATENCY:
            raise measure.MeasureError(f"the {name} run's CMP rose {clocks:g} clocks after DEINT, outside de-integration")
    return crossings


def frame_currents(logs):
    """Transistor summing-line current in the window and sink current in de-integration, in A, by run name."""
    currents = {}
    for name, text in logs.items():
        figures = measure.figures(text)
        i_sum = measure.number(figures, "window_isum_na") * 1e-9
        i_deint = measure.number(figures, "deint_ideint_ua") * 1e-6
        if i_sum <= 0 or not 1e-6 < i_deint < 4e-6:
            raise measure.MeasureError(f"the {name} run's currents ({i_sum:g} A on the line, {i_deint:g} A "
                                       "of de-integration) are not those of a conversion")
        currents[name] = i_sum, i_deint
    return currents


def rest_clocks(crossing, i_sum, i_deint):
    """What a crossing leaves after the ramp back, in clocks: the offset and the converter delay."""
    return crossing - model.WINDOW_CLOCKS * i_sum / i_deint


def block_jobs():
    """Every block run of the fit and the exposure search, by name."""
    jobs = {"exposure": judged_exposure, "transfer": transfer, "sense": sense, "offset": offset, "mismatch": mismatch}
    for line in CONVERTER_LINES:
        jobs[converter_name(line)] = lambda folder, header, netlist, line=line: converter(folder, header, netlist, line)
    return jobs


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        # fit the model to its block runs
        bench.netlist_cells(netlist)
        print("model: block runs, two at a time", file=sys.stderr, flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(block, folder / name, header, netlist) for name, block in block_jobs().items()}
            results = {name: job.result() for name, job in jobs.items()}
        conversions = {line: results[converter_name(line)] for line in CONVERTER_LINES}
        napix = fit(results["transfer"], results["sense"], results["offset"], conversions)
        napix = model.dataclasses.replace(napix, mismatch=results["mismatch"])
        clocks, search_drop = results["exposure"]
        block_cpu = children_cpu()

        # run the uniform and focused frames
        print(f"model: two whole-macro frames side by side at EXP {clocks}", file=sys.stderr, flush=True)
        runs = macro_runs(clocks)
        text = linearity.probed(bench.frame_template("frame.sp", header, netlist))
        logs, codes = bench.run_all(frame_decks(text, netlist, runs), folder / "frames")
        transistor = {name: frames.single(codes, name) for name in runs}
        transistor_crossings = frame_crossings(logs)
        transistor_currents = frame_currents(logs)
        focused_drop = measure.number(measure.figures(logs["lit4"]), "focused_drop_v")

        # compare the codes and the crossings
        predicted = spot_codes(napix, runs)
        currents = {name: napix.sum_current(np.array(levels) * 1e-9, frame_clocks)
                    for name, (frame_clocks, levels) in runs.items()}
        crossings = {name: napix.crossing(current) for name, current in currents.items()}
        lit = {"lit64": 64, "lit4": 4}
        error = model.ratio_error_pct([(lit[name], code) for name, code in predicted.items()],
                                      [(lit[name], code) for name, code in transistor.items()])
        crossing_error = crossing_ratio_error_pct(crossings, transistor_crossings)
        _, inl, dnl = napix.linearity()
        frame_cpu = children_cpu() - block_cpu
    except (OSError, KeyError, ValueError, measure.MeasureError, model.ModelError) as failure:
        print(f"Error: model bench failed: {failure}")
        return 1

    table = np.array(napix.delay_table)
    figures = {
        "exposure_clocks": clocks,
        "focused_drop_v": focused_drop,
        "search_drop_v": search_drop,
        "ratio_error_pct": error,
        "crossing_ratio_error_pct": crossing_error,
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        **{f"model_error{round(point * 100)}_lsb": napix.error_at(point, FULL_SCALE) for point in ERROR_POINTS},
        "model_ratio": predicted["lit4"] / predicted["lit64"],
        "transistor_ratio": transistor["lit4"] / transistor["lit64"],
        "model_uniform": predicted["lit64"],
        "model_focused": predicted["lit4"],
        "transistor_uniform": transistor["lit64"],
        "transistor_focused": transistor["lit4"],
        "model_uniform_clocks": crossings["lit64"],
        "model_focused_clocks": crossings["lit4"],
        "transistor_uniform_clocks": transistor_crossings["lit64"],
        "transistor_focused_clocks": transistor_crossings["lit4"],
        "model_uniform_isum_na": currents["lit64"] * 1e9,
        "model_focused_isum_na": currents["lit4"] * 1e9,
        "transistor_uniform_isum_na": transistor_currents["lit64"][0] * 1e9,
        "transistor_focused_isum_na": transistor_currents["lit4"][0] * 1e9,
        "transistor_uniform_ideint_ua": transistor_currents["lit64"][1] * 1e6,
        "transistor_focused_ideint_ua": transistor_currents["lit4"][1] * 1e6,
        **{f"{side}_{spot}_rest_clocks": value for spot, name in (("uniform", "lit64"), ("focused", "lit4"))
           for side, value in (("model", rest_clocks(crossings[name], currents[name], napix.i_deint)),
                               ("transistor", rest_clocks(transistor_crossings[name], *transistor_currents[name])))},
        "i_deint_ua": napix.i_deint * 1e6,
        "i_pedestal_ua": results["transfer"]["i_pedestal"] * 1e6,
        "reset_current_na": napix.reset_current * 1e9,
        "pedestal_mv": float(np.mean(napix.pedestal)) * 1e3,
        "pedestal_spread_mv": float(np.ptp(napix.pedestal)) * 1e3,
        "sense_ff": napix.capacitance * 1e15,
        "sense_slope_ff_per_v": napix.capacitance_slope * 1e15,
        "neighbour_coupling": napix.coupling,
        "reset_droop_mv_at_64na": napix.reset_droop * 64e-9 * 1e3,
        "offset_lsb": napix.offset_lsb,
        **{f"delay_ns_at_{round(line * 1e9)}na": delay * 1e9 for line, delay in table},
        "pixel_ua_at_0v6": float(napix.pixel_current(MISMATCH_DROP)) * 1e6,
        "floor_v": napix.floor,
        "pixel_ua_at_floor": float(napix.pixel_current(napix.floor)) * 1e6,
        "pixel_mismatch": napix.mismatch,
        "latency_clocks": napix.latency,
        "block_cpu_s": block_cpu,
        "frame_cpu_s": frame_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
