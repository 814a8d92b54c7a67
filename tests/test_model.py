"""Known-answer tests of the Napix model, its bench and the netlist readers."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import frames  # noqa: E402
import linearity  # noqa: E402
import napix_bench  # noqa: E402
import napix_measure as measure  # noqa: E402
import napix_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
GARBLED = ["netlist_cut_short.spice", "netlist_missing_steer.spice", "netlist_bias_ports.spice"]

# Square-law pixel k v|v| on a 50 fF node at EXP 20: 1 nA gives 20 mV, 16 nA gives 320 mV.
# k is set so that 64 pixels at 1 nA sum to 10.5 LSB of a 2 uA de-integration current.
K = 10.5 * 2e-6 / 64 / (64 * 0.02 ** 2)
EXPOSURE = 20


def square_law(scale=K, **changes):
    drops = np.linspace(-0.05, 0.7, 151)
    settings = dict(drops=tuple(drops), currents=tuple(scale * drops * np.abs(drops)), reset_current=0.0,
                    capacitance=50e-15, pedestal=0.0, i_deint=2e-6, offset_lsb=0.0, delay=0.25 * model.CLOCK)
    settings.update(changes)
    return model.Napix(**settings)


def spot(pixels, level):
    return np.array([level if pixel in pixels else 0.0 for pixel in range(model.PIXELS)])


UNIFORM = np.full(model.PIXELS, 1e-9)
FOCUSED = spot(frames.CENTRE, 16e-9)


def codes(napix):
    return napix.frame_code(UNIFORM, EXPOSURE), napix.frame_code(FOCUSED, EXPOSURE)


# pixel and sense node

def test_drop_of_a_linear_node():
    assert square_law().drop(1e-9, EXPOSURE) == pytest.approx(0.02, rel=1e-9)


def test_pedestal_lowers_the_drop():
    assert square_law(pedestal=0.005).drop(1e-9, EXPOSURE) == pytest.approx(0.015, rel=1e-9)


def test_drop_of_a_node_that_grows_with_the_drop():
    napix = square_law(capacitance_slope=20e-15)
    signal = napix.drop(16e-9, EXPOSURE)
    assert 50e-15 * signal + 20e-15 * signal ** 2 / 2 == pytest.approx(16e-9 * EXPOSURE * model.CLOCK, rel=1e-9)
    assert signal < 0.32


def test_sum_current_known_answer():
    napix = square_law(reset_current=5e-9)
    assert napix.sum_current(UNIFORM, EXPOSURE) == pytest.approx(10.5 * 2e-6 / 64 + 5e-9, rel=1e-6)
    assert napix.sum_current(FOCUSED, EXPOSURE) == pytest.approx(4 * K * 0.32 ** 2 + 5e-9, rel=1e-6)


def test_drop_outside_the_fit_fails():
    with pytest.raises(model.ModelError, match="outside"):
        square_law().pixel_current(0.8)


# photodiode floor

FLOOR = 2.72


def floored(**changes):
    """The square-law pixel on a transfer that runs on to 3 V, with the storage node's floor at a 2.72 V drop."""
    drops = np.linspace(-0.05, 3.0, 611)
    return square_law(drops=tuple(drops), currents=tuple(K * drops * np.abs(drops)), floor=FLOOR, **changes)


def test_drop_past_the_floor_is_held_there():
    # 20 nA for 400 clocks is 400 fC, 8 V on 50 fF, and 135 nA for 20 clocks is 135 fC, 2.70 V
    napix = floored()
    assert napix.drop(20e-9, 400) == pytest.approx(FLOOR, rel=1e-12)
    assert napix.drop(135e-9, EXPOSURE) == pytest.approx(2.70, rel=1e-9)
    assert napix.drop(20e-9, 400) > napix.drop(135e-9, EXPOSURE)


def test_over_range_frame_reads_full_scale_at_the_floor():
    napix = floored()
    frame = np.full(model.PIXELS, 20e-9)
    assert napix.sum_current(frame, 400) == pytest.approx(64 * K * FLOOR ** 2, rel=1e-6)
    assert napix.frame_code(frame, 400) == 255


def test_floor_holds_the_drop_after_the_pedestal_and_the_neighbours():
    napix = floored(coupling=0.01, pedestal=-0.005)
    drops = napix.drop(spot((9, 10), 20e-9), 400)
    assert drops[9] == pytest.approx(FLOOR) and drops[10] == pytest.approx(FLOOR)
    # pixel 1 takes the share of one neighbour held at the floor, and its pedestal
    assert drops[1] == pytest.approx(0.01 * FLOOR + 0.005, rel=1e-9)


def test_model_without_a_floor_refuses_a_drop_past_its_transfer():
    with pytest.raises(model.ModelError, match="outside"):
        square_law().frame_code(np.full(model.PIXELS, 20e-9), 400)


@pytest.mark.parametrize("floor", [3.5, 0.0, -2.72])
def test_floor_outside_the_transfer_fails(floor):
    with pytest.raises(model.ModelError, match="floor"):
        model.dataclasses.replace(floored(), floor=floor)


def test_falling_transfer_fails():
    drops = np.linspace(0, 0.7, 50)
    with pytest.raises(model.ModelError, match="fall"):
        square_law(drops=tuple(drops), currents=tuple(-drops))


# codes and ratio

def test_codes_and_ratio_of_a_square_law_pixel():
    # 10.5 + 0.25 and 168 + 0.25 clocks to CMP, so codes 10 and 168
    uniform, focused = codes(square_law())
    assert (uniform, focused) == (10, 168)
    assert model.ratio([(64, uniform), (4, focused)]) == pytest.approx(16.8)


def test_twice_the_coefficient_doubles_the_uniform_code():
    uniform, focused = codes(square_law(scale=2 * K))
    assert uniform == 21
    assert focused == 255


def test_offset_sign():
    assert codes(square_law(offset_lsb=0.5))[0] == 11
    assert codes(square_law(offset_lsb=-0.5))[0] == 10
    assert codes(square_law(offset_lsb=-0.8))[0] == 9


def test_latency_and_clamps():
    napix = square_law(delay=0.0)
    lsb = napix.lsb_current
    assert napix.code(5.5 * lsb) == 5
    assert napix.code(-3 * lsb) == 0
    assert napix.code(0.5 * lsb) == 0
    assert napix.code(1.5 * lsb) == 1
    assert napix.code(300 * lsb) == 255
    assert model.dataclasses.replace(square_law(), latency=2, delay=0.0).code(5.5 * lsb) == 6


@pytest.mark.parametrize("records", [[(64, 10), (4, 168)], [(4, 168), (64, 10)]])
def test_ratio_in_both_spot_orders(records):
    assert model.ratio(records) == pytest.approx(16.8)
    assert model.ratio_error_pct(records, [(64, 10), (4, 160)]) == pytest.approx(5.0)
    assert model.ratio_error_pct([(64, 10), (4, 160)], records) == pytest.approx(100 * (1 - 16 / 16.8))


def test_spot_codes_in_both_run_orders():
    napix = square_law()
    runs = {"lit64": (EXPOSURE, [1.0] * model.PIXELS), "lit4": (EXPOSURE, list(FOCUSED * 1e9))}
    forward = bench.spot_codes(napix, runs)
    backward = bench.spot_codes(napix, dict(reversed(list(runs.items()))))
    assert forward == backward == {"lit64": 10, "lit4": 168}


@pytest.mark.parametrize("records", [[(64, 10)], [(64, 10), (4, 100), (4, 120)], [(64, 0), (4, 100)], [(16, 10), (4, 100)]])
def test_ratio_of_wrong_records_fails(records):
    with pytest.raises(model.ModelError):
        model.ratio(records)


# linearity

def test_inl_is_the_converter_shift():
    # centre of code k at k + 0.5 - 0.25 LSB
    codes_, inl, dnl = square_law().linearity()
    assert len(codes_) == 254
    assert np.max(np.abs(inl)) == pytest.approx(0.25)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset, inl", [(0.5, -0.25), (-0.5, 0.75)])
def test_inl_follows_the_offset_sign(offset, inl):
    assert square_law(offset_lsb=offset).linearity()[1][0] == pytest.approx(inl)


def test_inl_does_not_depend_on_the_deintegration_current():
    assert square_law(i_deint=4e-6).linearity()[1][100] == pytest.approx(0.25)


def test_delay_that_grows_with_the_current_gives_the_inl_a_shape():
    # t_D / T_CLK = u / 256 with u = 64 I / I_DEINT, so code k starts at u = 256 k / 257 and its centre
    # sits (128 - k) / 257 LSB from the ideal line
    napix = square_law(delay=0.0, delay_table=((0.0, 0.0), (8e-6, model.CLOCK)))
    codes_, inl, dnl = napix.linearity()
    assert inl[0] == pytest.approx(127 / 257, rel=1e-6)
    assert inl[-1] == pytest.approx(-126 / 257, rel=1e-6)
    assert dnl == pytest.approx(np.full(254, -1 / 257), rel=1e-6)


def test_delay_table_holds_its_end_values():
    napix = square_law(delay_table=((1e-6, 10e-9), (5e-6, 30e-9)))
    assert napix.delay_at(0.0) == pytest.approx(10e-9)
    assert napix.delay_at(3e-6) == pytest.approx(20e-9)
    assert napix.delay_at(9e-6) == pytest.approx(30e-9)
    assert napix.crossing(3e-6) == pytest.approx(96 + 0.4)


@pytest.mark.parametrize("table, message", [
    (((1e-6, 10e-9),), "two currents"),
    (((5e-6, 10e-9), (1e-6, 30e-9)), "must rise"),
    (((1e-6, 100e-9), (1.1e-6, 0.0)), "falls faster"),
])
def test_wrong_delay_table_fails(table, message):
    with pytest.raises(model.ModelError, match=message):
        square_law(delay_table=table)


@pytest.mark.parametrize("offset, errors", [(0.0, (-0.6, 0.0, -0.4)), (0.5, (0.4, 0.0, 0.6))])
def test_errors_at_the_linearity_points(offset, errors):
    # 10, 50 and 90% of 8 uA are 25.6, 128 and 230.4 LSB, reached 0.25 clocks late
    napix = square_law(offset_lsb=offset)
    found = [napix.error_at(point, 8e-6) for point in (0.1, 0.5, 0.9)]
    assert found == pytest.approx(list(errors), abs=1e-9)


# continuous crossings

@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_ratio_error_known_answer(reverse):
    model_crossings, transistor_crossings = {"lit64": 10.0, "lit4": 120.0}, {"lit64": 10.0, "lit4": 126.0}
    if reverse:
        model_crossings = dict(reversed(list(model_crossings.items())))
    assert bench.crossing_ratio_error_pct(model_crossings, transistor_crossings) == pytest.approx(100 * (1 - 12 / 12.6))
    assert bench.crossing_ratio_error_pct(transistor_crossings, model_crossings) == pytest.approx(5.0)


@pytest.mark.parametrize("crossings", [{"lit64": 10.0}, {"lit64": 0.0, "lit4": 120.0}, {"lit16": 10.0, "lit4": 120.0}])
def test_wrong_crossings_fail(crossings):
    with pytest.raises(measure.MeasureError):
        bench.crossing_ratio_error_pct(crossings, {"lit64": 10.0, "lit4": 126.0})


def test_frame_crossings_known_answer():
    logs = {"lit64": "deint_to_cmp_clocks = 10.35\n", "lit4": "power_mw = 0.3\ndeint_to_cmp_clocks = 121.45\n"}
    assert bench.frame_crossings(logs) == {"lit64": 10.35, "lit4": 121.45}


@pytest.mark.parametrize("text", ["power_mw = 0.3\n", "deint_to_cmp_clocks = -nan\n", "deint_to_cmp_clocks = -3.2\n",
                                  "deint_to_cmp_clocks = 400\n"])
def test_wrong_frame_crossing_fails(text):
    with pytest.raises(measure.MeasureError):
        bench.frame_crossings({"lit64": "deint_to_cmp_clocks = 10.35\n", "lit4": text})


def test_frames_probe_deint_and_cmp():
    text = napix_bench.frame_template("frame.sp", "header.spice", str(CASES / "netlist_known.spice"))
    deck = frames.deck(text, 58, [1.0] * model.PIXELS, bench.FRAME_SAVE, bench.FRAME_MEASURES)
    assert "v(xtop.deint)" in deck and "v(xtop.cmp)" in deck and "deint_to_cmp_clocks" in deck
    assert "@" not in deck and ".param expclocks=58" in deck


def test_frame_crossing_starts_after_ready():
    # DEINT is taken from the frame's start, and CMP one clock after DEINT, past the steering glitch
    assert "rise=1 td=$&tstart" in bench.FRAME_MEASURES
    assert "let tsettle = tdeint + tclk" in bench.FRAME_MEASURES and "from=$&tsettle" in bench.FRAME_MEASURES


def test_only_the_focused_frame_probes_the_drop():
    text = napix_bench.frame_template("frame.sp", "header.spice", str(CASES / "netlist_known.spice"))
    decks = bench.frame_decks(text, str(CASES / "netlist_tile_flat.spice"), bench.macro_runs(61))
    assert sorted(decks) == ["lit4", "lit64"]
    assert "focused_drop_v" in decks["lit4"] and "focused_drop_v" not in decks["lit64"]
    assert "let tfrozen = tstart + 93*tclk" in decks["lit4"] and "v(xtop.xarray.xt0.xp15_s)" in decks["lit4"]
    for deck in decks.values():
        assert "deint_to_cmp_clocks" in deck and ".param expclocks=61" in deck and "@" not in deck


def test_macro_runs_take_the_searched_exposure():
    runs = bench.macro_runs(61)
    assert runs["lit64"] == (61, [1.0] * model.PIXELS)
    assert runs["lit4"][0] == 61 and sum(runs["lit4"][1]) == 64.0


@pytest.mark.parametrize("found", [(59, 0.6029), (48, 0.5951)])
def test_judged_exposure_is_the_search(found, monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench.exposure, "focused_exposure", lambda *arguments: calls.append(arguments) or found)
    assert bench.judged_exposure(tmp_path, "header.spice", "cells.spice") == found
    assert calls == [("header.spice", "cells.spice", tmp_path)]


def test_judged_exposure_at_the_sense_exposure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.exposure, "focused_exposure", lambda *arguments: (bench.SENSE_EXPOSURE, 0.6))
    with pytest.raises(measure.MeasureError, match="sense run"):
        bench.judged_exposure(tmp_path, "header.spice", "cells.spice")


@pytest.mark.parametrize("log", ["exposure_clocks = 59\n", "exposure_clocks = 59\ndrop_lit_v = 0.45\n",
                                 "exposure_clocks = 58.5\ndrop_lit_v = 0.6\n"])
def test_judged_exposure_of_a_garbled_search_fails(log, monkeypatch, tmp_path):
    monkeypatch.setattr(bench.exposure.bench, "run", lambda text, name, folder: log)
    with pytest.raises(measure.MeasureError):
        bench.judged_exposure(tmp_path, "header.spice", str(CASES / "netlist_known.spice"))


def test_block_jobs_cover_the_converter_range():
    jobs = bench.block_jobs()
    assert {"exposure", "transfer", "sense", "offset", "mismatch"} <= set(jobs)
    lines = sorted(bench.CONVERTER_LINES)
    assert len(lines) >= 5 and len(jobs) == 5 + len(lines)
    assert lines[0] < 0.05 * bench.FULL_SCALE and lines[-1] > 0.9 * bench.FULL_SCALE


@pytest.mark.parametrize("line", [0.2e-6, 8e-6])
def test_converter_deck_runs_past_its_crossing(line, tmp_path, monkeypatch):
    decks = {}

    def fake_run(text, name, folder):
        decks[name] = text
        return "conversion_ns = 500\n"

    monkeypatch.setattr(bench.bench, "run", fake_run)
    assert bench.converter(tmp_path, "header.spice", str(CASES / "netlist_known.spice"), line) == pytest.approx(500e-9)
    deck = decks[bench.converter_name(line)]
    assert "@" not in deck
    stop = float(deck.split("tran 5n ")[1].split()[0])
    start = float(deck.split("from=")[1].split()[0])
    assert stop - start > 64 * line / bench.DEINT_NOMINAL * model.CLOCK + 1e-6


# block-run readers

def transfer_table(scale=1e-5, pedestal_sink=2.5e-7, steps=667):
    drops = [-0.03 + 0.005 * step for step in range(steps)]
    lines = ["v-sweep i(vpsla) i(vpped) i(vpdeint) v(vrst) v(vcm)"]
    lines += [f"{drop:.6e} {2.52e-7 + 64 * scale * drop * abs(drop):.6e} {pedestal_sink} 2.125e-06 2.72 1.98" for drop in drops]
    return measure.table("\n".join(lines))


def test_transfer_known_answer():
    result = bench.transfer_figures(transfer_table())
    index = int(np.argmin(np.abs(result["drops"] - 0.6)))
    assert result["currents"][index] == pytest.approx(1e-5 * 0.36, rel=1e-4)
    assert result["array_reset"] - result["i_pedestal"] == pytest.approx(2e-9, rel=1e-3)
    assert result["i_deint"] == pytest.approx(2.125e-6)


def test_transfer_missing_column_fails():
    columns = transfer_table()
    del columns["i(vpped)"]
    with pytest.raises(measure.MeasureError, match="vpped"):
        bench.transfer_figures(columns)


def test_transfer_short_sweep_fails():
    columns = {name: values[:100] for name, values in transfer_table().items()}
    with pytest.raises(measure.MeasureError, match="0.7 V"):
        bench.transfer_figures(columns)


def test_transfer_is_cut_at_the_photodiode_floor():
    # VRST is 2.72 V, so the sweep keeps its points up to the first at or past a 2.72 V drop
    result = bench.transfer_figures(transfer_table())
    assert result["floor"] == pytest.approx(2.72)
    assert result["drops"][-1] == pytest.approx(2.72, abs=1e-9)
    assert result["drops"][-2] < 2.72 and len(result["currents"]) == len(result["drops"])
    assert result["currents"][-1] == pytest.approx(1e-5 * 2.72 ** 2, rel=1e-4)


def test_transfer_sinks_are_taken_below_full_scale_drops():
    # the pedestal sink and I_DEINT move past a 2 V drop, where the array draws over 1 mA
    columns = transfer_table()
    columns["i(vpped)"] = [2.5e-7 if drop <= 2.0 else 2.6e-7 for drop in columns["v-sweep"]]
    columns["i(vpdeint)"] = [2.125e-6 if drop <= 2.0 else 2.2e-6 for drop in columns["v-sweep"]]
    result = bench.transfer_figures(columns)
    assert result["i_pedestal"] == pytest.approx(2.5e-7, rel=1e-12)
    assert result["i_deint"] == pytest.approx(2.125e-6, rel=1e-12)


@pytest.mark.parametrize("steps", [147, 550])
def test_transfer_sweep_short_of_the_floor_fails(steps):
    # 147 points end at 0.7 V and 550 at 2.715 V, both short of VRST at 2.72 V
    with pytest.raises(measure.MeasureError, match="floor"):
        bench.transfer_figures(transfer_table(steps=steps))


def test_fit_takes_the_floor_of_the_transfer():
    napix = bench.fit(bench.transfer_figures(transfer_table()), bench.sense_figures(sense_log()), 0.0, CONVERSIONS)
    assert napix.floor == pytest.approx(2.72)
    assert napix.drop(20e-9, 400) == pytest.approx(2.72 - 1e-4, rel=1e-6)


def test_transfer_cut_table_fails():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.table((CASES / "model_transfer_cut_short.txt").read_text())


def sense_signals(farads=72e-15, share=0.0):
    signals = np.array([bench.SENSE_LEVELS.get(pixel, 0.0) * 1e-9 * bench.SENSE_EXPOSURE * model.CLOCK / farads
                        for pixel in range(model.PIXELS)])
    return signals, signals + share * model.NEIGHBOURS @ signals


def sense_log(pedestal_mv=0.1, farads=72e-15, step_mv=0.0, share=0.0, reset_mv=0.0):
    """Drops of every pixel on a linear node, with a pedestal that grows by step_mv from place to place
    and a share of each in-tile neighbour's signal."""
    _, signals = sense_signals(farads, share)
    lines = []
    for pixel in range(model.PIXELS):
        pedestal = (pedestal_mv + step_mv * bench.place(pixel)[1]) * 1e-3
        lines.append(f"drop{pixel}_mv = {(signals[pixel] - pedestal) * 1e3:.6f}")
        lines.append(f"sreset{pixel}             =  {2.72 - reset_mv * 1e-3:.6e}")
    return measure.figures("\n".join(lines))


CONVERSIONS = {line: (64 * line / bench.DEINT_NOMINAL + 1.0) * model.CLOCK for line in bench.CONVERTER_LINES}


def test_places_of_the_array():
    assert [bench.place(pixel) for pixel in (0, 4, 27, 28, 35, 36, 63)] == [
        (0, 0), (1, 0), (0, 15), (1, 12), (2, 3), (3, 0), (3, 15)]


def test_sense_and_capacitance_known_answer():
    result = bench.sense_figures(sense_log())
    assert result["pedestals"] == pytest.approx(np.full(64, 1e-4), rel=1e-3)
    first, slope = bench.capacitance(result["lit"])
    assert first == pytest.approx(72e-15, rel=1e-4)
    assert abs(slope) < 1e-17


@pytest.mark.parametrize("share", [0.004, -0.004])
def test_neighbour_coupling_known_answer(share):
    result = bench.sense_figures(sense_log(share=share))
    signals, _ = sense_signals()
    assert bench.coupling(result["spread"], result["pedestals"], signals) == pytest.approx(share, rel=1e-3)


def test_fit_finds_the_coupling_of_the_spread_tile():
    napix = bench.fit(bench.transfer_figures(transfer_table()), bench.sense_figures(sense_log(share=0.004)), 0.0, CONVERSIONS)
    assert napix.coupling == pytest.approx(0.004, rel=1e-2)


def test_sense_run_uses_no_judged_spot():
    # the judged frames light pixels at 1, 4 and 16 nA at the judged exposure
    assert not {1.0, 4.0, 16.0} & set(bench.SENSE_LEVELS.values())
    assert len(set(bench.SPREAD_LEVELS)) == 16


def test_coupling_moves_only_the_neighbours_of_a_lit_pixel():
    napix = square_law(coupling=0.01)
    drops = napix.drop(spot((9,), 16e-9), EXPOSURE)
    assert drops[9] == pytest.approx(0.32)
    assert [drops[pixel] for pixel in (1, 8, 10, 17)] == pytest.approx([0.0032] * 4)
    assert drops[0] == 0 and drops[18] == 0
    # pixel 3 and pixel 4 sit in different tiles
    assert napix.drop(spot((3,), 16e-9), EXPOSURE)[4] == 0


def test_lit_pixels_take_the_pedestal_of_their_place():
    result = bench.sense_figures(sense_log(pedestal_mv=0.5, step_mv=0.1))
    for pixel in bench.ISOLATED_LEVELS:
        assert result["pedestals"][pixel] == pytest.approx((0.5 + 0.1 * bench.place(pixel)[1]) * 1e-3, rel=1e-3)
    assert bench.capacitance(result["lit"])[0] == pytest.approx(72e-15, rel=1e-4)


@pytest.mark.parametrize("pedestal_mv", [1.0, -1.0])
def test_pedestal_sign(pedestal_mv):
    assert np.mean(bench.sense_figures(sense_log(pedestal_mv))["pedestals"]) == pytest.approx(pedestal_mv * 1e-3, rel=1e-3)


def test_pedestal_of_each_pixel_lowers_its_drop():
    pedestals = tuple(0.005 if pixel % 2 else 0.0 for pixel in range(model.PIXELS))
    drops = square_law(pedestal=pedestals).drop(np.full(model.PIXELS, 1e-9), EXPOSURE)
    assert drops[0] == pytest.approx(0.02) and drops[1] == pytest.approx(0.015)


def test_pedestal_of_the_wrong_length_fails():
    with pytest.raises(model.ModelError, match="pedestal"):
        square_law(pedestal=(0.0, 0.001))


@pytest.mark.parametrize("name", ["model_sense_missing.log", "model_sense_garbled.log"])
def test_garbled_sense_log_fails(name):
    with pytest.raises(measure.MeasureError):
        bench.sense_figures(measure.figures((CASES / name).read_text()))


def test_mismatch_known_answer():
    currents = 1e-6 * (1 + 0.02 * np.array([1, -1] * 8))
    columns = {f"i(vpsla{tile})": [2.5e-7, 2.5e-7 + current] for tile, current in enumerate(currents)}
    assert bench.mismatch_figure(columns) == pytest.approx(0.02 * np.sqrt(16 / 15), rel=1e-6)


def test_mismatch_missing_tile_fails():
    columns = {f"i(vpsla{tile})": [0.0, 1e-6] for tile in range(15)}
    with pytest.raises(measure.MeasureError, match="tile 15"):
        bench.mismatch_figure(columns)


def test_mismatch_header_swaps_the_mos_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.option seed=1 method=gear\n")
    text = bench.mismatch_header(header, tmp_path, seed=5).read_text()
    assert ".lib /kit/cornerMOShv.lib mos_ss_mismatch" in text
    assert "res_wcs\n" in text and "seed=1" not in text and text.endswith(".option seed=5\n")


def test_mismatch_header_without_mos_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerRES.lib res_typ\n")
    with pytest.raises(measure.MeasureError, match="MOS"):
        bench.mismatch_header(header, tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not written"):
        bench.read(tmp_path / "transfer.txt")


@pytest.mark.parametrize("reset_mv", [0.4, -0.4])
def test_reset_droop_known_answer(reset_mv):
    # the transfer table's VRST is 2.72 V, and the sense run's reset level sits reset_mv below it
    napix = bench.fit(bench.transfer_figures(transfer_table()), bench.sense_figures(sense_log(reset_mv=reset_mv)),
                      0.0, CONVERSIONS)
    total = sum(bench.SENSE_LEVELS.values()) * 1e-9
    assert napix.reset_droop == pytest.approx(reset_mv * 1e-3 / total, rel=1e-4)
    assert napix.drop(np.full(model.PIXELS, 1e-9), EXPOSURE)[0] - napix.drop(1e-9, EXPOSURE)[0] == pytest.approx(
        reset_mv * 1e-3 * 64e-9 / total + 2 * napix.coupling * float(napix.signal(1e-9, EXPOSURE)), rel=1e-4)


def test_fit_delay_is_what_the_conversion_leaves():
    transfer = bench.transfer_figures(transfer_table())
    sense = bench.sense_figures(sense_log())
    napix = bench.fit(transfer, sense, -0.2, CONVERSIONS)
    assert napix.delay_at(3e-6) == pytest.approx(1.2 * model.CLOCK)
    assert napix.reset_current == pytest.approx(2e-9, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_delay_follows_the_line_current_in_any_order(order):
    # the conversion at 8 uA takes 0.4 clocks longer than the ramp than the one at 0.2 uA
    conversions = {line: (64 * line / bench.DEINT_NOMINAL + 1.0 + 0.05 * line * 1e6) * model.CLOCK
                   for line in bench.CONVERTER_LINES[::order]}
    napix = bench.fit(bench.transfer_figures(transfer_table()), bench.sense_figures(sense_log()), 0.0, conversions)
    assert napix.delay_at(0.2e-6) == pytest.approx(1.01 * model.CLOCK)
    assert napix.delay_at(8e-6) == pytest.approx(1.4 * model.CLOCK)
    assert napix.delay_at(3.5e-6) == pytest.approx(1.175 * model.CLOCK)


def test_fit_with_one_conversion_fails():
    with pytest.raises(measure.MeasureError, match="two line currents"):
        bench.fit(bench.transfer_figures(transfer_table()), bench.sense_figures(sense_log()), 0.0, {1e-6: 2e-6})


# netlists

@pytest.mark.parametrize("name, node", [("netlist_tile_flat.spice", "xt2.xp5_s"), ("netlist_tile_pixels.spice", "xt2.xp5.s")])
def test_storage_nodes_of_extracted_and_schematic_tiles(name, node):
    assert napix_bench.storage_node(CASES / name, "xt2", 5) == node


def test_tile_without_storage_nodes_fails():
    with pytest.raises(measure.MeasureError, match="xp0_s"):
        napix_bench.storage_node(CASES / "netlist_known.spice", "xtile", 0)


def test_known_netlist_is_read():
    cells = napix_bench.netlist_cells(CASES / "netlist_known.spice")
    assert len(cells["napix_tile"]) == 22 and len(cells["napix_bias"]) == 10


@pytest.mark.parametrize("name, message", list(zip(GARBLED, ["ends inside", "no subcircuit napix_steer", "9 ports"])))
def test_garbled_netlist_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        napix_bench.netlist_cells(CASES / name)


def test_missing_netlist_fails():
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        napix_bench.netlist_cells(CASES / "no_such_netlist.spice")


def test_unopened_ends_fails():
    with pytest.raises(measure.MeasureError, match="closes no"):
        napix_bench.subcircuits(".ends napix_tile\n")


@pytest.mark.parametrize("name", GARBLED)
def test_template_refuses_garbled_netlist(name):
    with pytest.raises(measure.MeasureError):
        napix_bench.frame_template("frame.sp", "header.spice", str(CASES / name))


@pytest.mark.parametrize("name", GARBLED)
def test_linearity_refuses_garbled_netlist(name, tmp_path):
    with pytest.raises(measure.MeasureError):
        linearity.array_current(tmp_path, "header.spice", str(CASES / name), ROOT, 20, 1.0)


@pytest.mark.parametrize("name", GARBLED)
def test_model_bench_refuses_garbled_netlist(name, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / name))
    assert bench.main() == 1
    assert "Error: model bench failed" in capsys.readouterr().out
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("name", GARBLED)
def test_model_block_decks_refuse_garbled_netlist(name, tmp_path):
    for block in (bench.transfer, bench.sense, bench.offset, bench.converter, bench.mismatch):
        with pytest.raises(measure.MeasureError):
            block(tmp_path, "header.spice", str(CASES / name))


# window currents of the frames

def window_log(isum_na=331.8, ideint_ua=2.12):
    return f"deint_to_cmp_clocks = 11.25\nwindow_isum_na = {isum_na}\ndeint_ideint_ua = {ideint_ua}\n"


def test_frame_currents_known_answer():
    currents = bench.frame_currents({"lit64": window_log(), "lit4": window_log(4646.8, 2.118)})
    assert currents["lit64"] == pytest.approx((331.8e-9, 2.12e-6))
    assert currents["lit4"] == pytest.approx((4646.8e-9, 2.118e-6))


@pytest.mark.parametrize("text", [window_log(-5.0), window_log(331.8, 212.0), window_log(331.8, -2.12),
                                  "window_isum_na = 331.8\n", window_log(ideint_ua="nan")])
def test_garbled_frame_currents_fail(text):
    with pytest.raises(measure.MeasureError):
        bench.frame_currents({"lit64": window_log(), "lit4": text})


def test_rest_clocks_known_answer():
    # 64 x 1 uA / 2 uA is a ramp of 32 clocks, so 33.25 leaves 1.25
    assert bench.rest_clocks(33.25, 1e-6, 2e-6) == pytest.approx(1.25)
    assert bench.rest_clocks(33.25, 2e-6, 1e-6) == pytest.approx(33.25 - 128)


def test_frames_probe_the_line_and_the_sink():
    text = linearity.probed(napix_bench.frame_template("frame.sp", "header.spice", str(CASES / "netlist_known.spice")))
    deck = frames.deck(text, 58, [1.0] * model.PIXELS, bench.FRAME_SAVE, bench.FRAME_MEASURES)
    assert "VPSLA SLA SLA_PROBE 0" in deck and "VPDEINT IDEINT IDEINT_PROBE 0" in deck
    assert "i(v.xtop.vpsla)" in deck and "window_isum_na" in deck and "deint_ideint_ua" in deck


def test_converter_deck_runs_on_the_bias_blocks_sink(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(bench.bench, "run", lambda text, name, folder: decks.setdefault(name, text) and "conversion_ns = 500\n")
    bench.converter(tmp_path, "header.spice", str(CASES / "netlist_known.spice"), 1e-6)
    deck = decks["converter1000"]
    assert "XBIAS vdda 0 iref pdh pdl vrst pedl ideint ibint ibcmp napix_bias" in deck
    # the pedestal sink draws from the line through a probe, and the line gets its current back
    assert "ISLA vdda sla 1e-06" in deck and "VPPED sla pedl 0" in deck and "FPED vdda sla VPPED 1" in deck
    assert not any(line.upper().startswith(("IDEINT ", "IBINT ", "IBCMP ")) for line in deck.splitlines())


@pytest.mark.parametrize("i_deint", [2e-6, 2.2e-6])
def test_delays_take_the_ramp_at_the_transfer_current(i_deint):
    # 1 uA over 64 clocks on 2 uA is a ramp of 32 clocks, on 2.2 uA of 29.09 clocks
    conversions = {2e-6: 66.0 * model.CLOCK, 1e-6: 33.5 * model.CLOCK}
    table = bench.delays(conversions, 0.25, i_deint)
    assert [line for line, _ in table] == [1e-6, 2e-6]
    assert table[0][1] == pytest.approx((33.5 - 64e-6 / i_deint - 0.25) * model.CLOCK)
    assert table[1][1] == pytest.approx((66.0 - 128e-6 / i_deint - 0.25) * model.CLOCK)
