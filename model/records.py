#!/usr/bin/env python3
"""Napix model records: linearity, metric noise, a focusing loop and an unfitted spot."""
import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import frames  # noqa: E402
import napix_bench  # noqa: E402
import napix_measure as measure  # noqa: E402
import napix_model as model  # noqa: E402

RUN = ROOT / "build" / "signoff" / "napix.sim.model" / "spec" / "model" / "tt"
DOC = ROOT / "doc"
WORK = ROOT / "build" / "records"
ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
C_INT = 24e-12
NOISE_DROPS = (0.0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.7)
SPGD_SEEDS = (1, 2, 3, 4, 5)
SPGD_ITERATIONS = 400
SPGD_STEP = 0.1
SPGD_GAIN = 0.02
SPGD_ABERRATIONS = {3: (0.9, 0.6, -0.5), 5: (0.9, 0.6, -0.5, 0.4, -0.3)}
# EXP range of each frame rate, as the FSM clamps it
SPGD_FRAME_EXPOSURES = {20e3: (11, 400), 40e3: (11, 100)}
GAUSSIAN_SIGMA = 1.0
GAUSSIAN_FLUX_NA = 64.0


# fitted model of the signoff run
def fitted(run):
    """The model refitted from the block runs of one model bench run."""
    try:
        transfer = bench.transfer_figures(measure.table(bench.read(run / "transfer" / "transfer.txt")))
        sense = bench.sense_figures(measure.figures(bench.read(run / "sense" / "sense.log")))
        offset = measure.number(measure.figures(bench.read(run / "offset" / "offset.log")), "offset_lsb")
        conversions = {}
        for line in bench.CONVERTER_LINES:
            name = bench.converter_name(line)
            log = measure.figures(bench.read(run / name / f"{name}.log"))
            conversions[line] = measure.number(log, "conversion_ns") * 1e-9
        spread = bench.mismatch_figure(measure.table(bench.read(run / "mismatch" / "mismatch.txt")))
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{error}; run `make model-run` first") from None
    napix = bench.fit(transfer, sense, offset, conversions)
    return model.dataclasses.replace(napix, mismatch=spread)


def view(run):
    """The blocks that the run simulated from their extracted layout, as its cell netlist names them."""
    text = bench.read(run / "cells.spice")
    extracted = re.findall(r"(?m)^\* (napix_\w+), extracted by Magic$", text)
    if not re.search(r"(?im)^\.subckt\s+napix_", text):
        raise measure.MeasureError(f"{run / 'cells.spice'} holds no Napix cell")
    if not extracted:
        return "every block schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def label(run):
    """Where the figures come from: the run, its corner, its view, and the commit that make model-run wrote beside it."""
    commit = bench.read(run / "commit.txt").strip()
    if not commit:
        raise measure.MeasureError(f"{run / 'commit.txt'} names no commit")
    return (f"model fitted to the block runs of `signoff sim signoff/napix.toml model --corner {run.name}` "
            f"({view(run)}) at commit {commit}")


def write_csv(path, source, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {source}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    print(f"records: wrote {path.relative_to(ROOT)}")


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, path, source):
    plt.figtext(0.01, 0.005, source, fontsize=5.5, ha="left", va="bottom")
    plt.savefig(path, dpi=110)
    plt.close()
    print(f"records: wrote {path.relative_to(ROOT)}")


# 256-code linearity
def linearity(napix, source):
    codes, inl, dnl = napix.linearity()
    edges = napix.code_edges()
    rows = [(int(code), float(edges[index] * 1e6), float(inl[index]), float(dnl[index]))
            for index, code in enumerate(codes)]
    write_csv(DOC / "model_linearity.csv", source, ["code", "edge_ua", "inl_lsb", "dnl_lsb"], rows)
    plt = figure()
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    axes[0].step(edges[:-1] * 1e6, inl, where="post")
    axes[0].set_ylabel("INL (LSB)")
    axes[1].step(edges[:-1] * 1e6, dnl, where="post")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("summing-line current I_SUM (uA)")
    axes[0].set_ylim(-1.5, 1.5)
    axes[1].set_ylim(-1, 1)
    axes[0].set_title(f"Napix model, 256-code linearity: INL {np.max(np.abs(inl)):.2f} LSB, DNL {np.max(np.abs(dnl)):.2f} LSB")
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, DOC / "model_linearity.png", source)
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")


# metric noise from .noise
def noise_environment(folder):
    """A start-up file for ngspice with the kit's compiled models, one thread, and the sparse solver."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise measure.MeasureError(f"no compiled device models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def sparse_header(run, folder):
    """The run's header with KLU taken out, because KLU breaks .noise."""
    text = bench.read(run / "header.spice")
    text = re.sub(r"(?im)^(\.options?\b.*?)\s+klu\b", r"\1", text)
    path = folder / "header_sparse.spice"
    path.write_text(text + ".option sparse\n")
    return path


def spice(deck, name, folder, environment):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"records: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or napix_bench.FAILED.search(text) or re.search(r"(?i)interrupted due to error", text):
        raise measure.MeasureError(f"ngspice failed on {name}; see {folder / name}.log")
    return text


def spectrum(path):
    columns = measure.table(bench.read(path))
    names = list(columns)
    if len(names) < 2:
        raise measure.MeasureError(f"{path.name} has no noise spectrum")
    return np.array(columns[names[0]]), np.array(columns[names[1]])


def windowed(frequencies, density, window):
    """Variance of the charge that a current noise density (A/rtHz) leaves over an integration window."""
    weight = (np.sin(np.pi * frequencies * window) / (np.pi * frequencies)) ** 2
    return float(np.trapezoid(density ** 2 * weight, frequencies))


def noise_runs(run, vrst):
    folder = WORK / "noise"
    environment = noise_environment(folder)
    header = sparse_header(run, folder)
    netlist = run / "cells.spice"

    # pixel current noise at each drop
    steps = []
    for index, drop in enumerate(NOISE_DROPS):
        steps += [f"alter vpd dc = {vrst - drop:.5f}", "noise v(sense) vpd dec 10 1 1g",
                  f"wrdata pixel_noise{index}.txt noise1.onoise_spectrum", "destroy all"]
    deck = napix_bench.template("noise_pixel.sp", str(header), str(netlist), folder="model")
    spice(deck.replace("@VPD@", f"{vrst:.5f}").replace("@DROPS@", "\n".join(steps)), "noise_pixel", folder, environment)
    pixel = [spectrum(folder / f"pixel_noise{index}.txt") for index in range(len(NOISE_DROPS))]

    # reset noise of one storage node
    pads = " ".join(f"pd{index}" for index in range(16))
    photodiodes = "\n".join(f"XPD{index} pd{index} 0 drive napix_photodiode" for index in range(16))
    node = napix_bench.storage_node(netlist, "xtile", 0)
    deck = napix_bench.template("noise_node.sp", str(header), str(netlist), folder="model")
    text = spice(deck.replace("@PADS@", pads).replace("@PHOTODIODES@", photodiodes).replace("@NODE@", node),
                 "noise_node", folder, environment)
    match = re.search(r"(?im)^\s*onoise_total\s*=\s*(\S+)", text)
    if match is None:
        raise measure.MeasureError("the node noise run printed no onoise_total")
    reset_volts = float(match[1])

    # integrator output noise
    deck = napix_bench.template("noise_integrator.sp", str(header), str(netlist), folder="model")
    spice(deck, "noise_integrator", folder, environment)
    integrator = spectrum(folder / "integrator_noise.txt")
    return pixel, reset_volts, integrator


def noise(napix, source, run):
    transfer = bench.transfer_figures(measure.table(bench.read(run / "transfer" / "transfer.txt")))
    pixel, reset_volts, (frequencies, integrator) = noise_runs(run, transfer["vrst"])
    window = model.WINDOW_CLOCKS * model.CLOCK
    lsb_charge = napix.i_deint * model.CLOCK
    lsb_volts = lsb_charge / C_INT

    # per pixel: charge variance of the M4 current over the window, at each drop of the sweep
    channel = [windowed(spectrum_frequencies, density / 4, window) for spectrum_frequencies, density in pixel]
    # The tile's 16 pixels are independent, so one pixel's density is a quarter of the tile's.

    # converter: auto-zero removes what is slower than one conversion
    conversion = (model.WINDOW_CLOCKS + 256) * model.CLOCK
    band = frequencies > 1 / (2 * np.pi * conversion)
    converter_volts = math.sqrt(float(np.trapezoid(integrator[band] ** 2, frequencies[band])))
    converter_lsb = converter_volts / lsb_volts

    slope = napix._transfer.derivative()
    drops = np.array(NOISE_DROPS)
    rows = []
    for spot_name, lit in (("uniform", tuple(range(model.PIXELS))), ("focused", frames.CENTRE)):
        top = 3.5 if spot_name == "uniform" else 16.0
        for level in np.geomspace(0.2, top, 14):
            photocurrents = np.array([level * 1e-9 if pixel in lit else 0.0 for pixel in range(model.PIXELS)])
            drop_values = napix.drop(photocurrents, frames.FOCUS_EXPOSURE)
            gains = slope(drop_values)
            charges = photocurrents * frames.FOCUS_EXPOSURE * model.CLOCK
            capacitance = napix.capacitance + napix.capacitance_slope * np.maximum(drop_values, 0)
            shot = np.sum((gains * np.sqrt(ELECTRON * charges) / capacitance * window) ** 2)
            reset = np.sum((gains * math.sqrt(2) * reset_volts * window) ** 2)
            m4 = np.sum(np.interp(np.clip(drop_values, 0, drops[-1]), drops, channel))
            code = napix.frame_code(photocurrents, frames.FOCUS_EXPOSURE)
            parts = [math.sqrt(value) / lsb_charge for value in (shot, reset, m4)]
            total = math.sqrt(sum(part ** 2 for part in parts) + converter_lsb ** 2)
            rows.append((spot_name, float(level), code, *parts, converter_lsb, total))
    write_csv(DOC / "model_noise.csv", f"{source}; .noise estimate, sparse solver, {run.name}",
              ["spot", "photocurrent_na", "code", "shot_lsb", "reset_lsb", "m4_lsb", "converter_lsb", "total_lsb"], rows)

    plt = figure()
    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    for spot_name, style in (("uniform", "o-"), ("focused", "s-")):
        chosen = [row for row in rows if row[0] == spot_name]
        flux = [row[1] * (64 if spot_name == "uniform" else 4) for row in chosen]
        axis.loglog(flux, [row[-1] for row in chosen], style, label=f"{spot_name}, total")
        axis.loglog(flux, [row[3] for row in chosen], style[0] + ":", label=f"{spot_name}, photon shot (analytic)")
    axis.axhline(1 / math.sqrt(12), color="grey", ls="--", label="quantisation, 1/sqrt(12)")
    axis.set_xlabel("total photocurrent on the array (nA), EXP 55")
    axis.set_ylabel("metric noise (LSB rms)")
    axis.set_title("Napix metric noise against illumination (.noise estimate, shot noise analytic)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, DOC / "model_noise.png", f"{source}; .noise estimate")
    print(f"reset_noise_uv = {reset_volts * 1e6:.1f}")
    print(f"converter_noise_lsb = {converter_lsb:.4f}")
    print(f"focused_noise_lsb = {max(row[-1] for row in rows if row[0] == 'focused'):.4f}")
    return rows


# focusing loop
def pupil_modes(size, count=3):
    """Zernike modes on a unit circular pupil sampled on a size by size grid, radians rms over the pupil.

    The first three are defocus and the two astigmatisms, the next two the comas along x and y.
    """
    if count not in (3, 5):
        raise measure.MeasureError(f"the loop corrects three or five modes, not {count}")
    axis = np.linspace(-1, 1, size)
    x, y = np.meshgrid(axis, axis)
    radius2 = x ** 2 + y ** 2
    inside = radius2 <= 1
    modes = [math.sqrt(3) * (2 * radius2 - 1), math.sqrt(6) * (x ** 2 - y ** 2), math.sqrt(6) * 2 * x * y,
             math.sqrt(8) * (3 * radius2 - 2) * x, math.sqrt(8) * (3 * radius2 - 2) * y]
    return inside, np.array(modes[:count]) * inside


class Spot:
    """A Gaussian beam through a circular pupil, imaged onto the 8 by 8 pixels; phases in radians rms."""

    def __init__(self, flux=64e-9, size=32, pad=4, pixel_samples=4, modes=3):
        self.flux = flux
        self.size, self.pad, self.samples = size, pad, pixel_samples
        inside, self.modes = pupil_modes(size, modes)
        axis = np.linspace(-1, 1, size)
        x, y = np.meshgrid(axis, axis)
        # Tilt the pupil by half a focal-plane sample so that the optical axis falls on the corner of the four centre pixels.
        index = np.arange(size)
        tilt = np.exp(-1j * np.pi * (index[None, :] + index[:, None]) / (size * pad))
        self.amplitude = np.exp(-(x ** 2 + y ** 2) / 0.8 ** 2) * inside * tilt

    def photocurrents(self, phase_modes):
        phase = np.tensordot(phase_modes, self.modes, axes=1)
        field = np.zeros((self.size * self.pad, self.size * self.pad), dtype=complex)
        field[:self.size, :self.size] = self.amplitude * np.exp(1j * phase)
        image = np.abs(np.fft.fftshift(np.fft.fft2(field))) ** 2
        centre = image.shape[0] // 2
        half = 4 * self.samples
        crop = image[centre - half:centre + half, centre - half:centre + half]
        pixels = crop.reshape(8, self.samples, 8, self.samples).sum(axis=(1, 3))
        return (pixels / image.sum() * self.flux).ravel()


def worst_noise(noise_rows):
    """The largest total metric noise of the noise record, in LSB rms."""
    totals = [row[-1] for row in noise_rows or ()]
    if not totals:
        raise measure.MeasureError("the noise record holds no rows")
    if not all(math.isfinite(value) and value >= 0 for value in totals):
        raise measure.MeasureError("the noise record holds a total that is not a finite noise")
    return max(totals)


def frame_exposure(rate, clocks=frames.FOCUS_EXPOSURE):
    """The exposure of the loop's frames, checked against the EXP range of the frame rate."""
    if rate not in SPGD_FRAME_EXPOSURES:
        raise measure.MeasureError(f"no frame runs at {rate / 1e3:g} kS/s")
    low, high = SPGD_FRAME_EXPOSURES[rate]
    if not low <= clocks <= high:
        raise measure.MeasureError(f"EXP {clocks} is outside {low} to {high} at {rate / 1e3:g} kS/s")
    return clocks


def iteration_time(iterations, rate):
    """Time in s of a number of two-frame iterations at a frame rate."""
    return iterations * 2 / rate


def descend(metric, focused_metric, count, seed, iterations=SPGD_ITERATIONS):
    """Two-sided SPGD from zero correction; returns the first iteration at 90% of focus, or None, and the trace.

    metric(correction, rng) is the noisy code that the loop sees, and focused_metric(correction) the
    noiseless code of the corrected spot, which only the trace and the 90% test read.
    """
    rng = np.random.default_rng(seed)
    correction = np.zeros(count)
    trace, hit = [], None
    target = 0.9 * focused_metric(None)
    for iteration in range(iterations):
        perturbation = SPGD_STEP * rng.choice((-1.0, 1.0), size=count)
        plus, minus = metric(correction + perturbation, rng), metric(correction - perturbation, rng)
        correction = correction + SPGD_GAIN * (plus - minus) * perturbation
        value = focused_metric(correction)
        trace.append(value)
        if hit is None and value >= target:
            hit = iteration + 1
    return hit, trace


def spgd_case(napix, count, rate, noise_lsb, seeds=SPGD_SEEDS):
    """The loop on the aberrated spot of one mode count at one frame rate, for each seed."""
    spot = Spot(modes=count)
    aberration = np.array(SPGD_ABERRATIONS[count])
    clocks = frame_exposure(rate)

    def metric(correction, rng):
        i_sum = napix.sum_current(spot.photocurrents(aberration + correction), clocks)
        return napix.code_of_crossing(napix.crossing(i_sum) + noise_lsb * rng.standard_normal())

    def noiseless(correction):
        phase = np.zeros(count) if correction is None else aberration + correction
        return napix.frame_code(spot.photocurrents(phase), clocks)

    results = [(seed, *descend(metric, noiseless, count, seed)) for seed in seeds]
    return noiseless(None), napix.frame_code(spot.photocurrents(aberration), clocks), results


def spgd(napix, source, noise_rows):
    noise_lsb = worst_noise(noise_rows)
    rows, panels = [], {}
    for count in sorted(SPGD_ABERRATIONS):
        for rate in sorted(SPGD_FRAME_EXPOSURES):
            focused, start, results = spgd_case(napix, count, rate, noise_lsb)
            print(f"records: {count} modes at {rate / 1e3:g} kS/s, focused metric {focused}, aberrated metric {start}")
            for seed, hit, trace in results:
                print(f"records: {count} modes, {rate / 1e3:g} kS/s, seed {seed}, 90% of the focused metric after {hit} iterations")
                time = f"{iteration_time(hit, rate) * 1e3:.2f}" if hit is not None else ""
                rows.append((count, f"{rate / 1e3:g}", seed, hit if hit is not None else "not reached", time, focused, start))
            panels.setdefault(count, (focused, start, results))
    write_csv(DOC / "model_spgd.csv", f"{source}; metric noise {noise_lsb:.3f} LSB rms; EXP {frames.FOCUS_EXPOSURE}",
              ["modes", "rate_ksps", "seed", "iterations_to_90pct", "time_ms", "focused_metric", "start_metric"], rows)

    plt = figure()
    fig, axes = plt.subplots(1, len(panels), figsize=(9.6, 4.0), sharey=True)
    for axis, (count, (focused, start, results)) in zip(axes, sorted(panels.items())):
        for seed, hit, trace in results:
            axis.plot(np.arange(1, len(trace) + 1), trace, lw=0.9, label=f"seed {seed}")
        axis.axhline(focused, color="k", ls="--", lw=0.8, label="focused metric")
        axis.axhline(0.9 * focused, color="grey", ls=":", lw=0.8, label="90%")
        axis.set_title(f"{count} modes, start {start}, focused {focused}", fontsize=9)
        axis.set_xlabel("iteration (0.1 ms at 20 kS/s, 0.05 ms at 40 kS/s)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("metric (code)")
    axes[0].legend(fontsize=7)
    fig.suptitle("SPGD on defocus and astigmatism, and with both comas, Napix model metric", fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, DOC / "model_spgd.png", source)
    return rows


# a spot that the model was never fitted to
def gaussian_levels(sigma=GAUSSIAN_SIGMA, flux=GAUSSIAN_FLUX_NA):
    """Photocurrent in nA of each pixel under a Gaussian spot centred between the four centre pixels."""
    if sigma <= 0:
        raise measure.MeasureError(f"a Gaussian spot of sigma {sigma} pixels has no extent")
    edges = np.arange(9) - 4.0
    share = np.diff([0.5 * (1 + math.erf(edge / (sigma * math.sqrt(2)))) for edge in edges])
    pixels = np.outer(share, share).ravel()
    return list(flux * pixels / pixels.sum())


def exposure_of(run):
    """The judged exposure that the model bench run printed."""
    return int(measure.number(measure.figures(bench.read(run / "command.log")), "exposure_clocks"))


def frame_environment(run):
    """The sign-off run's own ngspice start-up file, so the record's frame runs with the bench frames' options."""
    folder = run.parents[2] / "spice"
    bench.read(folder / ".spiceinit")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def gaussian(napix, source, run):
    """One whole-macro frame of the Gaussian spot at the run's judged exposure, against the model."""
    folder = WORK / "gaussian"
    os.environ.update(frame_environment(run))
    clocks = exposure_of(run)
    levels = gaussian_levels()
    header, netlist = str(run / "header.spice"), str(run / "cells.spice")
    text = bench.linearity.probed(napix_bench.frame_template("frame.sp", header, netlist))
    decks = {"gaussian": frames.deck(text, clocks, levels, bench.FRAME_SAVE, bench.FRAME_MEASURES)}
    print(f"records: one whole-macro frame of the Gaussian spot at EXP {clocks}, about 3 CPU-minutes", flush=True)
    logs, codes = napix_bench.run_all(decks, folder)
    transistor_code = frames.single(codes, "gaussian")
    transistor_crossing = bench.frame_crossings(logs)["gaussian"]
    transistor_sum, transistor_deint = bench.frame_currents(logs)["gaussian"]
    i_sum = napix.sum_current(np.array(levels) * 1e-9, clocks)
    model_crossing = napix.crossing(i_sum)
    model_code = napix.code(i_sum)
    error = 100 * (model_crossing / transistor_crossing - 1)
    figures = {"exposure_clocks": clocks, "transistor_code": transistor_code, "transistor_crossing_clocks": transistor_crossing,
               "transistor_isum_na": transistor_sum * 1e9, "transistor_ideint_ua": transistor_deint * 1e6,
               "model_code": model_code, "model_crossing_clocks": model_crossing, "model_isum_na": i_sum * 1e9,
               "model_ideint_ua": napix.i_deint * 1e6, "crossing_error_pct": error}
    write_csv(DOC / "model_gaussian.csv", f"{source}; frame of the same header and netlist", ["spot", *figures],
              [("gaussian_sigma1_64na", *figures.values())])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("linearity", "noise", "spgd", "gaussian"))
    parser.add_argument("--run", type=pathlib.Path, default=RUN)
    arguments = parser.parse_args(argv)
    try:
        napix = fitted(arguments.run)
        source = label(arguments.run)
        if arguments.record == "linearity":
            linearity(napix, source)
        elif arguments.record == "noise":
            noise(napix, source, arguments.run)
        elif arguments.record == "gaussian":
            gaussian(napix, source, arguments.run)
        else:
            spgd(napix, source, read_noise())
    except (OSError, measure.MeasureError, model.ModelError) as error:
        print(f"Error: {arguments.record} record failed: {error}")
        return 1
    return 0


def read_noise(path=None):
    path = path or DOC / "model_noise.csv"
    if not path.exists():
        raise measure.MeasureError("the noise record is needed first (make model-noise)")
    rows = []
    with open(path) as handle:
        for row in csv.reader(line for line in handle if not line.startswith("#")):
            if row and row[0] != "spot":
                try:
                    rows.append((row[0], *map(float, row[1:])))
                except ValueError:
                    raise measure.MeasureError(f"{path.name} holds an unreadable row: {','.join(row)}") from None
    if not rows:
        raise measure.MeasureError(f"{path.name} holds no noise rows")
    return rows


if __name__ == "__main__":
    sys.exit(main())
