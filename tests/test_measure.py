"""Known-answer tests of the bench measurements."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import napix_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load(name):
    return measure.figures((CASES / name).read_text())


def focus_values(codes):
    text = "".join(f"frame{index}_lit = {lit}\nframe{index}_code = {code}\n" for index, (lit, code) in enumerate(codes, 1))
    return measure.figures(text)


# focus ratio and step

def test_focus_known_answer():
    result = measure.focus(load("focus_uniform_first.log"))
    assert result["ratio"] == pytest.approx(12.5, rel=1e-9)
    assert result["min_step_lsb"] == 36


def test_focus_focused_spot_first():
    result = measure.focus(load("focus_focused_first.log"))
    assert result["ratio"] == pytest.approx(12.5, rel=1e-9)
    assert result["min_step_lsb"] == 36


@pytest.mark.parametrize("codes", [
    [(64, 10), (16, 20), (4, 100)],
    [(64, 10), (16, 90), (4, 100)],
    [(4, 100), (16, 90), (64, 10)],
    [(4, 100), (16, 20), (64, 10)],
])
def test_focus_smallest_step_either_place(codes):
    assert measure.focus(focus_values(codes))["min_step_lsb"] == 10


def test_focus_falling_code_gives_negative_step():
    result = measure.focus(focus_values([(64, 20), (16, 15), (4, 40)]))
    assert result["min_step_lsb"] == -5


def test_focus_zero_uniform_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.focus(focus_values([(64, 0), (16, 15), (4, 40)]))


@pytest.mark.parametrize("name", ["focus_garbled.log", "focus_cut_short.log"])
def test_focus_bad_log_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.focus(load(name))


def test_focus_fractional_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.focus(focus_values([(64, 12.5), (16, 48), (4, 150)]))


# whole-macro mismatch frames

def test_macro_known_answer():
    result = measure.macro(load("macro_known.log"))
    assert result["ratio"] == pytest.approx(12.5, rel=1e-9)
    assert result["step_lsb"] == 138
    assert (result["code_uniform"], result["code_focused"]) == (12, 150)


def test_macro_focused_spot_first():
    result = measure.macro(load("macro_focused_first.log"))
    assert result["ratio"] == pytest.approx(12.5, rel=1e-9)
    assert result["step_lsb"] == 138


def test_macro_falling_code_gives_negative_step():
    result = measure.macro(focus_values([(64, 40), (4, 30)]))
    assert result["step_lsb"] == -10
    assert result["ratio"] == pytest.approx(0.75, rel=1e-9)


@pytest.mark.parametrize("codes", [
    [(64, 0), (4, 40)],
    [(64, 12)],
    [(64, 12), (16, 48)],
    [(64, 12), (4, 150), (4, 151)],
])
def test_macro_bad_frames_fail(codes):
    with pytest.raises(measure.MeasureError):
        measure.macro(focus_values(codes))


def test_macro_cut_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.macro(load("macro_cut_short.log"))


# linearity

def test_linearity_known_answer():
    result = measure.linearity(load("linearity_known.log"))
    assert result["error_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert result["worst_fraction"] == pytest.approx(0.5, rel=1e-9)
    assert result["dark_code"] == 0


def test_linearity_frames_reversed():
    result = measure.linearity(load("linearity_reversed.log"))
    assert result["error_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert result["worst_fraction"] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_linearity_worst_at_either_end(order):
    points = [(29, 0.7e-6), (128, 3.5e-6), (229, 6.3e-6)]
    text = ""
    for index, which in enumerate(order, 1):
        code, current = points[which]
        text += f"frame{index}_code = {code}\nframe{index}_isum = {current}\nframe{index}_ideint = 1.75e-6\n"
    result = measure.linearity(measure.figures(text))
    assert result["error_lsb"] == pytest.approx(3.4, abs=1e-9)
    assert result["worst_fraction"] == pytest.approx(0.1, rel=1e-9)


def test_linearity_code_below_line_counts():
    text = ("frame1_code = 20\nframe1_isum = 0.7e-6\nframe1_ideint = 1.75e-6\n"
            "frame2_code = 128\nframe2_isum = 3.5e-6\nframe2_ideint = 1.75e-6\n"
            "frame3_code = 230\nframe3_isum = 6.3e-6\nframe3_ideint = 1.75e-6\n")
    assert measure.linearity(measure.figures(text))["error_lsb"] == pytest.approx(5.6, abs=1e-9)


def test_linearity_missing_current_fails():
    with pytest.raises(measure.MeasureError):
        measure.linearity(load("linearity_missing_current.log"))


def test_linearity_needs_three_points():
    text = "frame1_code = 0\nframe1_isum = 0\nframe1_ideint = 1.75e-6\nframe2_code = 128\nframe2_isum = 3.5e-6\nframe2_ideint = 1.75e-6\n"
    with pytest.raises(measure.MeasureError):
        measure.linearity(measure.figures(text))


# wake-up

def test_wakeup_known_answer():
    result = measure.wakeup(load("wakeup_known.log"))
    assert result["error_lsb"] == 3


def test_wakeup_first_code_higher():
    values = measure.figures("frame1_code = 156\nframe2_code = 153\n")
    assert measure.wakeup(values)["error_lsb"] == 3


def test_wakeup_clipped_codes_fail():
    with pytest.raises(measure.MeasureError):
        measure.wakeup(load("wakeup_clipped.log"))


# command line

def test_command_line_prints_figures(capsys):
    assert measure.main(["focus", str(CASES / "focus_uniform_first.log")]) == 0
    assert "ratio = 12.5" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["no_such.log", "focus_garbled.log"])
def test_command_line_fails_on_bad_input(name, capsys):
    assert measure.main(["focus", str(CASES / name)]) == 1
    assert "Error:" in capsys.readouterr().out


# fast frames

def fast_values(uniform=11, focused=141, overrange=255, after=142):
    return measure.figures(f"uniform_code = {uniform}\nfocused_code = {focused}\n"
                           f"overrange_code = {overrange}\nafter_overrange_code = {after}\n")


def test_fast_known_answer():
    result = measure.fast(load("fast_known.log"))
    assert result["ratio"] == pytest.approx(141 / 11, rel=1e-9)
    assert result["recovery_lsb"] == 1
    assert result["code_uniform"] == 11 and result["code_focused"] == 141 and result["code_after_overrange"] == 142


@pytest.mark.parametrize("focused, after, recovery", [(141, 139, -2), (139, 141, 2), (141, 141, 0)])
def test_fast_recovery_sign_follows_the_later_frame(focused, after, recovery):
    assert measure.fast(fast_values(focused=focused, after=after))["recovery_lsb"] == recovery


def test_fast_codes_not_swapped():
    result = measure.fast(fast_values(uniform=141, focused=11, after=11))
    assert result["ratio"] == pytest.approx(11 / 141, rel=1e-9)


@pytest.mark.parametrize("overrange", [254, 200, 0])
def test_fast_overrange_below_full_scale_fails(overrange):
    with pytest.raises(measure.MeasureError, match="not full scale"):
        measure.fast(fast_values(overrange=overrange))


def test_fast_dark_uniform_fails():
    with pytest.raises(measure.MeasureError, match="undefined"):
        measure.fast(fast_values(uniform=0))


@pytest.mark.parametrize("text", ["uniform_code = 11\nfocused_code = 141\noverrange_code = 255\n",
                                  "focused_code = 141\noverrange_code = 255\nafter_overrange_code = 142\n"])
def test_fast_missing_code_fails(text):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.fast(measure.figures(text))


def test_fast_garbled_code_fails():
    with pytest.raises(measure.MeasureError, match="after_overrange_code"):
        measure.fast(load("fast_garbled.log"))


@pytest.mark.parametrize("after", ["141.5", "256", "-1", "nan"])
def test_fast_code_off_the_8_bit_scale_fails(after):
    with pytest.raises(measure.MeasureError, match="after_overrange_code"):
        measure.fast(fast_values(after=after))
