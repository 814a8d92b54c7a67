import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tb"))
import napix_measure as measure  # noqa: E402
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"


# focus codes by corner
def test_focus_known_codes():
    results = plots.focus_results(CASES / "focus_runs")
    assert results["tt"]["codes"] == {64: 12, 16: 32, 4: 163}
    assert results["fast_hot"]["codes"] == {64: 10, 16: 24, 4: 132}


def test_focus_focused_spot_logged_first():
    results = plots.focus_results(CASES / "focus_runs")
    assert results["slow_cold"]["codes"] == {64: 16, 16: 41, 4: 197}


def test_focus_exposure_of_each_corner():
    results = plots.focus_results(CASES / "focus_runs")
    assert [results[corner]["exposure"] for corner in ("tt", "slow_cold", "fast_hot")] == [59, 63, 55]


def copy_tt_run(tmp_path, log_text):
    run = tmp_path / "tt"
    run.mkdir()
    (run / "cells.spice").write_text((CASES / "focus_runs" / "tt" / "cells.spice").read_text())
    (run / "command.log").write_text(log_text)
    return tmp_path


def test_missing_exposure_fails(tmp_path):
    text = (CASES / "focus_runs" / "tt" / "command.log").read_text().replace("exposure_clocks = 59\n", "")
    with pytest.raises(measure.MeasureError, match="tt: exposure_clocks is missing"):
        plots.focus_results(copy_tt_run(tmp_path, text))


def test_garbled_exposure_fails(tmp_path):
    text = (CASES / "focus_runs" / "tt" / "command.log").read_text().replace("exposure_clocks = 59", "exposure_clocks = 5x9")
    with pytest.raises(measure.MeasureError, match="tt: exposure_clocks = 5x9 is not a number"):
        plots.focus_results(copy_tt_run(tmp_path, text))


def test_focus_corners_in_datasheet_order():
    assert list(plots.focus_results(CASES / "focus_runs")) == ["tt", "slow_cold", "fast_hot"]


@pytest.mark.parametrize("corners, expected", [(["fast_hot", "tt"], ["tt", "fast_hot"]),
                                               (["tt", "fast_hot"], ["tt", "fast_hot"]),
                                               (["zeta", "alpha", "tt"], ["tt", "alpha", "zeta"])])
def test_corner_order_either_way(corners, expected):
    assert sorted(corners, key=plots.corner_key) == expected


def test_run_view_names_every_extracted_block():
    # bias listed before the tile and the integrator last, so the fixed order is checked too
    text = ("* napix_bias, extracted by Magic\n.subckt napix_bias VDDA VSS\n.ends\n"
            "* napix_tile, extracted by Magic\n.subckt napix_tile VDDA VSS\n.ends\n"
            "* napix_integrator, extracted by Magic\n.subckt napix_integrator VDDA VSS\n.ends\n")
    assert plots.run_view(text) == "extracted tile, bias, integrator"


def test_run_view_leaves_out_schematic_blocks():
    text = ("* napix_integrator, extracted by Magic\n.subckt napix_integrator VDDA VSS\n.ends\n"
            ".subckt napix_tile VDDA VSS\n.ends\n.subckt napix_bias VDDA VSS\n.ends\n")
    assert plots.run_view(text) == "extracted integrator"


def test_tile_view_from_cells():
    results = plots.focus_results(CASES / "focus_runs")
    assert results["tt"]["view"] == "extracted tile"
    assert results["slow_cold"]["view"] == "schematic"


# missing or garbled runs
def test_garbled_code_fails():
    with pytest.raises(measure.MeasureError, match="tt: frame2_code"):
        plots.focus_results(CASES / "focus_runs_garbled")


def test_missing_spot_fails():
    with pytest.raises(measure.MeasureError, match="no frame lights 4 pixels"):
        plots.focus_results(CASES / "focus_runs_missing_spot")


def test_missing_cells_fails():
    with pytest.raises(measure.MeasureError, match="view is unknown"):
        plots.focus_results(CASES / "focus_runs_no_cells")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no focus bench log"):
        plots.focus_results(tmp_path)


def test_repeated_spot_fails():
    text = "frame1_lit = 64\nframe1_code = 12\nframe2_lit = 64\nframe2_code = 13\nframe3_lit = 4\nframe3_code = 160\n"
    with pytest.raises(measure.MeasureError, match="two frames light 64"):
        plots.spot_codes(text)


def test_cells_without_tile_fail():
    with pytest.raises(measure.MeasureError, match="no napix_tile"):
        plots.run_view("* The cells of bench focus\n.subckt napix_bias VDDA VSS\n.ends\n")


# drawing
def test_main_draws_png(tmp_path):
    output = tmp_path / "focus.png"
    assert plots.main(["--focus", str(CASES / "focus_runs"), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_fails_on_garbled_run(tmp_path):
    output = tmp_path / "focus.png"
    assert plots.main(["--focus", str(CASES / "focus_runs_garbled"), "--output", str(output)]) == 1
    assert not output.exists()
