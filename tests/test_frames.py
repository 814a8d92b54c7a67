import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import frames  # noqa: E402
import napix_measure as measure  # noqa: E402


def logs(uniform_vcm, focused_vcm):
    return {"lit64": f"power_mw = 0.3\nvcm_mv = {uniform_vcm}\n", "lit4": f"power_mw = 0.3\nvcm_mv = {focused_vcm}\n"}


# one mismatch sample
def test_macro_known_ratio_and_step():
    values, result = frames.macro(logs(1650.0, 1650.0), {"lit64": [12], "lit4": [150]})
    assert result["ratio"] == pytest.approx(12.5)
    assert result["step_lsb"] == 138
    assert result["code_focused"] == 150 and result["code_uniform"] == 12
    assert float(values["vcm_mv"]) == 1650.0


def test_macro_codes_not_swapped():
    _, result = frames.macro(logs(1650.0, 1650.0), {"lit64": [150], "lit4": [12]})
    assert result["ratio"] == pytest.approx(0.08)
    assert result["step_lsb"] == -138


@pytest.mark.parametrize("uniform, focused", [(1650.0, 1651.0), (1651.0, 1650.0)])
def test_macro_different_draws_fail(uniform, focused):
    with pytest.raises(measure.MeasureError, match="different mismatch draws"):
        frames.macro(logs(uniform, focused), {"lit64": [12], "lit4": [150]})


def test_macro_missing_level_fails():
    with pytest.raises(measure.MeasureError, match="vcm_mv"):
        frames.macro({"lit64": "power_mw = 0.3\n", "lit4": "vcm_mv = 1650\n"}, {"lit64": [12], "lit4": [150]})


def test_macro_two_strobes_fail():
    with pytest.raises(measure.MeasureError, match="2 codes"):
        frames.macro(logs(1650.0, 1650.0), {"lit64": [12, 13], "lit4": [150]})
