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
import frames  # noqa: E402
import napix_bench as bench  # noqa: E402
import napix_measure as measure  # noqa: E402
import napix_model as model  # noqa: E402

EXPOSURE = frames.FOCUS_EXPOSURE
MISMATCH_SEED = 11
MISMATCH_TILES = 16
MISMATCH_DROP = 0.6
CONVERTER_LINE = 0.33e-6
CONVERTER_DEINT = 2.125e-6
TISOLATE = 1.5e-6

# Lit pixels of the sense run, photocurrent in nA. Tile 0 and tile 1 each hold four pixels with no lit
# neighbour, tile 2 is lit evenly as by the uniform spot, and tile 3 stays dark for the pedestals.
ISOLATED_LEVELS = {0: 16.0, 2: 4.0, 16: 1.0, 18: 0.5, 4: 8.0, 6: 2.0, 20: 12.0, 22: 0.25}
UNIFORM_LEVEL = 1.0
UNIFORM_TILE = 2
DARK_TILE = 3
SENSE_LEVELS = {**ISOLATED_LEVELS, **{pixel: UNIFORM_LEVEL for pixel in range(model.PIXELS)
                                      if model.tile_place(pixel)[0] == UNIFORM_TILE}}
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
    return {
        "drops": drops,
        "currents": (line - reset) / model.PIXELS,
        "array_reset": reset,
        "i_pedestal": float(np.mean(columns["i(vpped)"])),
        "i_deint": float(np.mean(columns["i(vpdeint)"])),
        "vrst": float(np.interp(0.0, drops, columns["vrst"])),
    }


def sense_deck(header, netlist):
    levels = [SENSE_LEVELS.get(pixel, 0.0) for pixel in range(model.PIXELS)]
    photodiodes = frames.spot(levels)
    start = TISOLATE + 10 * model.CLOCK
    freeze = TISOLATE + EXPOSURE * model.CLOCK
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
    return (text.replace("@PHOTODIODES@", photodiodes).replace("@EXPCLOCKS@", str(EXPOSURE))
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
    uniform = [(pixel, drops[pixel]) for pixel in range(model.PIXELS) if place(pixel)[0] == UNIFORM_TILE]
    reset_level = float(np.mean([measure.number(values, f"sreset{pixel}") for pixel in range(model.PIXELS)]))
    return {"pedestals": pedestals, "lit": isolated, "uniform": uniform, "reset_level": reset_level}


def coupling(uniform, pedestals, signal):
    """Share of each neighbour's signal on a storage node, fitted to the evenly lit tile by least squares.

    A pixel of that tile with n neighbours in the tile reads drop = s (1 + k n) - pedestal.
    """
    counts = np.array([model.NEIGHBOURS[pixel].sum() for pixel, _ in uniform])
    excess = np.array([drop + pedestals[pixel] - signal for pixel, drop in uniform])
    share = float(np.dot(counts, excess) / (signal * np.dot(counts, counts)))
    if not -0.05 < share < 0.05:
        raise measure.MeasureError(f"a neighbour coupling of {share:g} is out of any reasonable range")
    return share


def capacitance(lit, clocks=EXPOSURE):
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


def converter(folder, header, netlist):
    """Time from the DEINT edge to CMP for a known line current, in s."""
    text = bench.template("converter.sp", header, netlist, folder="model")
    text = text.replace("@ISLA@", f"{CONVERTER_LINE:g}").replace("@IDEINT@", f"{CONVERTER_DEINT:g}")
    return measure.number(measure.figures(bench.run(text, "converter", folder)), "conversion_ns") * 1e-9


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


def fit(transfer_result, sense_result, offset_lsb, conversion):
    """The model of this corner; the converter delay is what the known conversion left unexplained."""
    first, slope = capacitance(sense_result["lit"])
    ramp = model.WINDOW_CLOCKS * CONVERTER_LINE / CONVERTER_DEINT
    napix = model.Napix(
        drops=tuple(transfer_result["drops"]),
        currents=tuple(np.maximum.accumulate(transfer_result["currents"])),
        reset_current=transfer_result["array_reset"] - transfer_result["i_pedestal"],
        capacitance=first,
        capacitance_slope=slope,
        pedestal=tuple(sense_result["pedestals"]),
        i_deint=transfer_result["i_deint"],
        offset_lsb=offset_lsb,
        delay=conversion - (ramp + offset_lsb) * model.CLOCK,
    )
    signal = float(napix.signal(UNIFORM_LEVEL * 1e-9, EXPOSURE))
    # The photodiodes draw their current from VRST until Isolate, which does not quite let it settle again.
    droop = (transfer_result["vrst"] - sense_result["reset_level"]) / (sum(SENSE_LEVELS.values()) * 1e-9)
    return model.dataclasses.replace(napix, coupling=coupling(sense_result["uniform"], sense_result["pedestals"], signal),
                                     reset_droop=droop)


def spot_codes(napix, runs):
    """Model codes of the bench's spots by run name."""
    return {name: napix.frame_code(np.array(levels) * 1e-9, clocks) for name, (clocks, levels) in runs.items()}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        # fit the model to its block runs
        bench.netlist_cells(netlist)
        print("model: block runs, two at a time", file=sys.stderr, flush=True)
        blocks = {"transfer": transfer, "sense": sense, "offset": offset, "converter": converter, "mismatch": mismatch}
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(block, folder / name, header, netlist) for name, block in blocks.items()}
            results = {name: job.result() for name, job in jobs.items()}
        napix = fit(results["transfer"], results["sense"], results["offset"], results["converter"])
        napix = model.dataclasses.replace(napix, mismatch=results["mismatch"])
        block_cpu = children_cpu()

        # run the uniform and focused frames
        print("model: two whole-macro frames side by side", file=sys.stderr, flush=True)
        runs = frames.macro_runs()
        text = bench.template("frame.sp", header, netlist)
        decks = {name: frames.deck(text, clocks, levels) for name, (clocks, levels) in runs.items()}
        _, codes = bench.run_all(decks, folder / "frames")
        transistor = {name: frames.single(codes, name) for name in runs}

        # compare the ratios
        predicted = spot_codes(napix, runs)
        currents = {name: napix.sum_current(np.array(levels) * 1e-9, clocks) for name, (clocks, levels) in runs.items()}
        lit = {"lit64": 64, "lit4": 4}
        error = model.ratio_error_pct([(lit[name], code) for name, code in predicted.items()],
                                      [(lit[name], code) for name, code in transistor.items()])
        _, inl, dnl = napix.linearity()
        frame_cpu = children_cpu() - block_cpu
    except (OSError, KeyError, ValueError, measure.MeasureError, model.ModelError) as failure:
        print(f"Error: model bench failed: {failure}")
        return 1

    figures = {
        "ratio_error_pct": error,
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "model_ratio": predicted["lit4"] / predicted["lit64"],
        "transistor_ratio": transistor["lit4"] / transistor["lit64"],
        "model_uniform": predicted["lit64"],
        "model_focused": predicted["lit4"],
        "transistor_uniform": transistor["lit64"],
        "transistor_focused": transistor["lit4"],
        "model_uniform_clocks": napix.crossing(currents["lit64"]),
        "model_focused_clocks": napix.crossing(currents["lit4"]),
        "model_uniform_isum_na": currents["lit64"] * 1e9,
        "model_focused_isum_na": currents["lit4"] * 1e9,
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
        "delay_ns": napix.delay * 1e9,
        "pixel_ua_at_0v6": float(napix.pixel_current(MISMATCH_DROP)) * 1e6,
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
