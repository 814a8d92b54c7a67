"""Tests of the linearity bench's choice of exposure and photocurrents."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import linearity  # noqa: E402
import napix_measure as measure  # noqa: E402


def square_law(scale):
    """Pixel current above reset of scale * drop^2, in 5 mV steps up to 0.8 V."""
    return [(step * 0.005, scale * (step * 0.005) ** 2) for step in range(161)]


def test_drop_for_known_answer():
    assert linearity.drop_for(square_law(10e-6), 0.4e-6) == pytest.approx(0.2, rel=1e-3)


def test_drop_for_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        linearity.drop_for(square_law(10e-6), 1e-3)


def test_plan_picks_shortest_exposure():
    # 90% of 8.5 uA over 64 pixels is 119.5 nA, a drop of 0.1093 V at 10 uA/V^2
    clocks, photo = linearity.plan(square_law(10e-6), 70e-15)
    top = 0.1093 * 70e-15 / (clocks * linearity.CLOCK) * 1e9
    assert clocks == 11
    assert photo[2] == pytest.approx(top, rel=1e-2)
    assert photo[0] < photo[1] < photo[2] <= linearity.PHOTO_MAX_NA


def test_plan_lengthens_exposure_for_a_weak_pixel():
    clocks, photo = linearity.plan(square_law(1e-6), 70e-15)
    assert clocks > 11
    assert max(photo) <= linearity.PHOTO_MAX_NA
    shorter = [level * clocks / (clocks - 1) for level in photo]
    assert max(shorter) > linearity.PHOTO_MAX_NA


def test_refine_reaches_target_of_a_cube_law():
    calls = []

    def current_at(photo):
        calls.append(photo)
        return 1e-9 * photo ** 3

    photo, current = linearity.refine(10.0, 2e-6, current_at, tries=4)
    assert current == pytest.approx(2e-6, rel=0.015)
    assert photo == pytest.approx(2000 ** (1 / 3), rel=0.01)
    assert len(calls) >= 2


def test_refine_stops_when_first_guess_is_close():
    photo, current = linearity.refine(10.0, 1e-7, lambda photo: 1e-9 * photo ** 2)
    assert (photo, current) == (10.0, pytest.approx(1e-7))


def test_refine_fails_without_current():
    with pytest.raises(measure.MeasureError):
        linearity.refine(10.0, 1e-6, lambda photo: -1e-9)


# signed errors at each point

def frame_values(codes, isums, ideint=2.125e-6):
    values = {"frame1_code": "0", "frame1_isum": "0", "frame1_ideint": str(ideint)}
    for index, (code, isum) in enumerate(zip(codes, isums), 2):
        values.update({f"frame{index}_code": str(code), f"frame{index}_isum": str(isum),
                       f"frame{index}_ideint": str(ideint)})
    return values


def test_point_errors_known_answer_and_sign():
    # ideal codes 25.6, 128 and 230.4 at 10, 50 and 90% of 8.5 uA
    errors = linearity.point_errors(frame_values([26, 127, 231], [0.85e-6, 4.25e-6, 7.65e-6]))
    assert errors["error10_lsb"] == pytest.approx(0.4)
    assert errors["error50_lsb"] == pytest.approx(-1.0)
    assert errors["error90_lsb"] == pytest.approx(0.6)


def test_point_errors_follow_each_frame_not_the_order():
    errors = linearity.point_errors(frame_values([231, 127, 26], [7.65e-6, 4.25e-6, 0.85e-6]))
    assert errors["error10_lsb"] == pytest.approx(0.6)
    assert errors["error90_lsb"] == pytest.approx(0.4)


def test_point_errors_missing_or_garbled_frame_fails():
    values = frame_values([26, 127, 231], [0.85e-6, 4.25e-6, 7.65e-6])
    del values["frame4_isum"]
    with pytest.raises(measure.MeasureError):
        linearity.point_errors(values)
    values = frame_values([26, 127, 231], [0.85e-6, 4.25e-6, 7.65e-6])
    values["frame3_code"] = "x"
    with pytest.raises(measure.MeasureError):
        linearity.point_errors(values)
