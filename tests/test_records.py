"""Tests of the model records: noise weighting, synthetic spot, focusing loop and run readers."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import frames  # noqa: E402
import napix_measure as measure  # noqa: E402
import records  # noqa: E402


def test_white_noise_over_a_window():
    # a one-sided density S leaves S T / 2 of charge variance over a window T
    frequencies = np.geomspace(1, 1e10, 200001)
    density = np.full(frequencies.size, 1e-13)
    variance = records.windowed(frequencies, density, 3.2e-6)
    assert variance == pytest.approx(1e-26 * 3.2e-6 / 2, rel=0.01)


def test_window_twice_as_long_doubles_white_noise():
    frequencies = np.geomspace(1, 1e10, 200001)
    density = np.full(frequencies.size, 1e-13)
    short = records.windowed(frequencies, density, 1e-6)
    assert records.windowed(frequencies, density, 2e-6) == pytest.approx(2 * short, rel=0.01)


def test_spot_keeps_its_flux_and_focuses_on_the_centre():
    spot = records.Spot()
    focused = spot.photocurrents(np.zeros(3))
    blurred = spot.photocurrents(np.array([0.9, 0.6, -0.5]))
    assert np.sum(focused) == pytest.approx(64e-9, rel=0.05)
    assert min(focused[pixel] for pixel in frames.CENTRE) == pytest.approx(max(focused), rel=1e-6)
    assert np.sum(focused ** 2) > 2 * np.sum(blurred ** 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_defocus_sign_blurs_alike(sign):
    spot = records.Spot()
    plain = spot.photocurrents(np.zeros(3))
    blurred = spot.photocurrents(np.array([sign * 0.8, 0.0, 0.0]))
    assert np.sum(blurred ** 2) < 0.7 * np.sum(plain ** 2)


def test_sparse_header_drops_klu(tmp_path):
    (tmp_path / "header.spice").write_text(".lib models mos_tt\n.option seed=1 method=gear reltol=1e-3 rshunt=1e13 klu\n")
    text = records.sparse_header(tmp_path, tmp_path).read_text()
    assert "klu" not in text and "rshunt=1e13" in text and text.endswith(".option sparse\n")


def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="make model-run"):
        records.fitted(tmp_path)


def test_record_of_a_missing_run_exits_non_zero(tmp_path, capsys):
    assert records.main(["linearity", "--run", str(tmp_path)]) == 1
    assert "Error: linearity record failed" in capsys.readouterr().out


def test_gaussian_spot_known_answer():
    levels = np.array(records.gaussian_levels())
    assert levels.sum() == pytest.approx(64.0, rel=1e-9)
    # a centre pixel holds (erf(1 / sqrt 2) / 2)^2 of the light, 0.3413^2
    for pixel in frames.CENTRE:
        assert levels[pixel] == pytest.approx(64 * 0.34134475 ** 2 / 0.99993666 ** 2, rel=1e-6)
    # a corner pixel holds (Phi(-3) - Phi(-4))^2
    assert levels[0] == pytest.approx(64 * 0.0013182268 ** 2 / 0.99993666 ** 2, rel=1e-6)


def test_gaussian_spot_is_symmetric_about_the_array_centre():
    levels = np.array(records.gaussian_levels()).reshape(8, 8)
    assert levels == pytest.approx(levels[::-1, :]) and levels == pytest.approx(levels.T)


@pytest.mark.parametrize("narrow, wide", [(0.5, 2.0), (1.0, 1.5)])
def test_wider_gaussian_lights_the_centre_less(narrow, wide):
    assert records.gaussian_levels(narrow)[27] > records.gaussian_levels(wide)[27]
    assert records.gaussian_levels(wide)[0] > records.gaussian_levels(narrow)[0]


def test_gaussian_without_extent_fails():
    with pytest.raises(measure.MeasureError, match="extent"):
        records.gaussian_levels(0.0)


def test_exposure_of_a_run(tmp_path):
    (tmp_path / "command.log").write_text("model: block runs\nexposure_clocks = 58\nratio_error_pct = 0\n")
    assert records.exposure_of(tmp_path) == 58


@pytest.mark.parametrize("text", ["ratio_error_pct = 0\n", "exposure_clocks = nan\n"])
def test_exposure_of_a_garbled_run_fails(text, tmp_path):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        records.exposure_of(tmp_path)


def test_exposure_of_a_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not written"):
        records.exposure_of(tmp_path)


def test_gaussian_record_of_a_missing_run_exits_non_zero(tmp_path, capsys):
    assert records.main(["gaussian", "--run", str(tmp_path)]) == 1
    assert "Error: gaussian record failed" in capsys.readouterr().out


def test_frame_environment_is_the_runs_own(tmp_path):
    run = tmp_path / "napix.sim.model" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (tmp_path / "napix.sim.model" / "spice").mkdir()
    (tmp_path / "napix.sim.model" / "spice" / ".spiceinit").write_text("set num_threads=1\nset xtrtol=7\n")
    environment = records.frame_environment(run)
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path / "napix.sim.model" / "spice")


def test_frame_environment_without_start_up_file_fails(tmp_path):
    run = tmp_path / "napix.sim.model" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    with pytest.raises(measure.MeasureError, match="not written"):
        records.frame_environment(run)


def test_view_names_the_extracted_blocks(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "model_cells_view.spice").read_text())
    assert records.view(tmp_path) == "napix_tile, napix_integrator extracted, other blocks schematic"


def test_view_of_schematic_cells(tmp_path):
    text = (CASES / "model_cells_view.spice").read_text().replace(", extracted by Magic", "")
    (tmp_path / "cells.spice").write_text(text)
    assert records.view(tmp_path) == "every block schematic"


@pytest.mark.parametrize("text", ["", "* napix_tile, extracted by Magic\n"])
def test_view_of_garbled_or_missing_cells_fails(text, tmp_path):
    if text:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(measure.MeasureError):
        records.view(tmp_path)


def test_label_names_run_view_and_commit(tmp_path):
    run = tmp_path / "slow_cold"
    run.mkdir()
    (run / "cells.spice").write_text((CASES / "model_cells_view.spice").read_text())
    (run / "commit.txt").write_text("fc6d691\n")
    text = records.label(run)
    assert "--corner slow_cold" in text and "napix_integrator extracted" in text and text.endswith("commit fc6d691")


@pytest.mark.parametrize("count", [3, 5])
def test_pupil_modes_are_unit_rms_and_orthogonal(count):
    inside, modes = records.pupil_modes(256, count)
    samples = modes[:, inside]
    gram = samples @ samples.T / inside.sum()
    assert gram == pytest.approx(np.eye(count), abs=0.03)


def test_pupil_modes_of_another_count_fail():
    with pytest.raises(measure.MeasureError, match="three or five"):
        records.pupil_modes(32, 4)


@pytest.mark.parametrize("mode, axis", [(3, 1), (4, 0)])
def test_coma_moves_the_spot_both_ways(mode, axis):
    spot = records.Spot(modes=5)
    position = np.arange(8) - 3.5
    centroids = []
    for sign in (1, -1):
        phase = np.zeros(5)
        phase[mode] = sign * 0.6
        image = spot.photocurrents(phase).reshape(8, 8)
        centroids.append(np.sum(image.sum(axis=1 - axis) * position) / image.sum())
    assert centroids[0] * centroids[1] < 0 and abs(centroids[0]) > 0.1
    assert centroids[0] == pytest.approx(-centroids[1], rel=0.05)


def test_five_mode_spot_keeps_the_three_mode_image():
    three = records.Spot(modes=3).photocurrents(np.array([0.9, 0.6, -0.5]))
    five = records.Spot(modes=5).photocurrents(np.array([0.9, 0.6, -0.5, 0.0, 0.0]))
    assert five == pytest.approx(three, rel=1e-9, abs=1e-18)


def test_iteration_time_known_answer():
    assert records.iteration_time(43, 20e3) == pytest.approx(4.3e-3)
    assert records.iteration_time(43, 40e3) == pytest.approx(2.15e-3)


@pytest.mark.parametrize("rate, clocks", [(20e3, 400), (40e3, 100), (40e3, 11)])
def test_frame_exposure_inside_its_range(rate, clocks):
    assert records.frame_exposure(rate, clocks) == clocks


@pytest.mark.parametrize("rate, clocks", [(40e3, 101), (20e3, 401), (20e3, 10), (30e3, 55)])
def test_frame_exposure_outside_its_range_fails(rate, clocks):
    with pytest.raises(measure.MeasureError):
        records.frame_exposure(rate, clocks)


@pytest.mark.parametrize("totals", [(0.1, 0.27, 0.05), (0.27, 0.05, 0.1)])
def test_worst_noise_in_either_order(totals):
    rows = [("uniform", 1.0, 5, total) for total in totals]
    assert records.worst_noise(rows) == 0.27


@pytest.mark.parametrize("rows", [[], None, [("focused", 1.0, float("nan"))]])
def test_worst_noise_of_an_empty_or_garbled_record_fails(rows):
    with pytest.raises(measure.MeasureError):
        records.worst_noise(rows)


def test_read_noise_of_a_garbled_record_fails(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text("# source\nspot,photocurrent_na,total_lsb\nfocused,1.0,zero\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        records.read_noise(path)


def test_read_noise_of_an_empty_record_fails(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text("# source\nspot,photocurrent_na,total_lsb\n")
    with pytest.raises(measure.MeasureError, match="no noise rows"):
        records.read_noise(path)


def quadratic(best):
    """A noiseless metric of 100 less ten times the squared distance from best."""
    def metric(correction, rng=None):
        return 100 - 10 * float(np.sum((np.asarray(correction) - best) ** 2))
    return metric


@pytest.mark.parametrize("best", [np.array([0.5, -0.3, 0.2]), np.array([-0.5, 0.3, -0.2, 0.4, -0.4])])
def test_descent_climbs_to_the_optimum(best):
    metric = quadratic(best)

    def noiseless(correction):
        return metric(best if correction is None else correction)
    hit, trace = records.descend(metric, noiseless, best.size, seed=1, iterations=300)
    assert hit is not None and trace[-1] > 99.5
    assert trace[hit - 1] >= 90 and all(value < 90 for value in trace[:hit - 1])


def test_descent_that_never_reaches_ninety_percent_reports_none():
    best = np.array([0.5, -0.3, 0.2])
    metric = quadratic(best)

    def noiseless(correction):
        return 200.0 if correction is None else metric(correction)
    hit, trace = records.descend(metric, noiseless, 3, seed=1, iterations=50)
    assert hit is None and len(trace) == 50
