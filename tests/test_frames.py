import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import frames  # noqa: E402
import napix_bench  # noqa: E402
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


# co-simulator time reversal
REPORT = "Error: time reversal ({}->{}) in Icarus Shim VPI!\n"


def test_small_reversal_is_forgiven():
    text = "start\n" + REPORT.format("1.6525843e-05", "1.652582165e-05") + "done\n"
    assert not napix_bench.FAILED.search(napix_bench.forgiven(text))


@pytest.mark.parametrize("ahead, target", [("1.65e-05", "1.64e-05"), ("1.64e-05", "1.65e-05"), ("garbled", "1e-05")])
def test_large_or_garbled_reversal_fails(ahead, target):
    text = "start\n" + REPORT.format(ahead, target)
    assert napix_bench.FAILED.search(napix_bench.forgiven(text))


def test_other_errors_still_fail():
    text = REPORT.format("1.6525843e-05", "1.652582165e-05") + "Error: no such vector v(out)\n"
    assert napix_bench.FAILED.search(napix_bench.forgiven(text))
