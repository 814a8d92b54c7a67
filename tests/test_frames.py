import contextlib
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import exposure  # noqa: E402
import frames  # noqa: E402
import napix_bench  # noqa: E402
import napix_measure as measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def logs(uniform_vcm, focused_vcm, drop="focused_drop_v = 0.597\n"):
    return {"lit64": f"power_mw = 0.3\nvcm_mv = {uniform_vcm}\n",
            "lit4": f"power_mw = 0.3\nvcm_mv = {focused_vcm}\n{drop}"}


# one mismatch sample
def test_macro_known_ratio_and_step():
    values, result = frames.macro(logs(1650.0, 1650.0), {"lit64": [12], "lit4": [150]})
    assert result["ratio"] == pytest.approx(12.5)
    assert result["step_lsb"] == 138
    assert result["code_focused"] == 150 and result["code_uniform"] == 12
    assert float(values["vcm_mv"]) == 1650.0


def test_macro_focused_drop_from_the_focused_run():
    _, result = frames.macro(logs(1650.0, 1650.0), {"lit64": [12], "lit4": [150]})
    assert result["focused_drop_v"] == pytest.approx(0.597)


@pytest.mark.parametrize("drop", ["", "focused_drop_v = nan\n"])
def test_macro_missing_or_garbled_drop_fails(drop):
    with pytest.raises(measure.MeasureError, match="focused_drop_v"):
        frames.macro(logs(1650.0, 1650.0, drop), {"lit64": [12], "lit4": [150]})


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


# exposure for a 0.6 V focused drop
def test_exposure_known_answer():
    assert exposure.search_figures("exposure_clocks = 59\ndrop_lit_v = 0.6029\n") == (59, pytest.approx(0.6029))


@pytest.mark.parametrize("drop", ["0.588", "0.612", "0.3", "1.2"])
def test_exposure_drop_off_target_fails(drop):
    with pytest.raises(measure.MeasureError, match="dropped"):
        exposure.search_figures(f"exposure_clocks = 59\ndrop_lit_v = {drop}\n")


@pytest.mark.parametrize("text", ["drop_lit_v = 0.6\n", "exposure_clocks = 58.5\ndrop_lit_v = 0.6\n",
                                  "exposure_clocks = 5\ndrop_lit_v = 0.6\n", "exposure_clocks = x\ndrop_lit_v = 0.6\n"])
def test_exposure_missing_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        exposure.search_figures(text)


def test_drop_probe_times_follow_the_exposure():
    netlist = CASES / "netlist_tile_flat.spice"
    save, measures = frames.drop_probe(netlist, 59)
    assert save == "save v(xtop.xarray.xt0.xp15_s)"
    assert "tstart + 91*tclk" in measures and "tstart + 38*tclk" in measures
    assert "vsettled - vfrozen" in measures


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


# linearity frames
import linearity  # noqa: E402


def fake_runs(isums, codes, sinks=(2.1e-6,) * 4):
    def run_all(decks, folder):
        names = list(decks)
        assert names == ["dark", "point10", "point50", "point90"]
        for text in decks.values():
            assert "frame_isum" in text and "i(v.xtop.vpsla)" in text
            assert not any(mark in text for mark in ("@SPOT@", "@SAVE@", "@MEASURE@", "@EXPBITS@"))
        logs = {name: f"frame_isum = {isum}\nframe_ideint = {sink}\nframe_outmin = {1.98 - isum * 1.6e5}\n"
                      "Total analysis time (seconds) = 90.5\n" for name, isum, sink in zip(names, isums, sinks)}
        return logs, {name: [code] for name, code in zip(names, codes)}
    return run_all


def test_uniform_frames_in_order(monkeypatch, tmp_path):
    monkeypatch.setattr(linearity, "run_all", fake_runs([0.0, 0.85e-6, 4.2e-6, 7.7e-6], [0, 26, 128, 232]))
    template = (pathlib.Path(linearity.__file__).parent / "frame.sp").read_text()
    values = linearity.uniform_frames(tmp_path, template, 40, [2.0, 5.0, 8.0])
    assert [values[f"frame{index}_code"] for index in range(1, 5)] == ["0", "26", "128", "232"]
    assert float(values["frame3_isum"]) == pytest.approx(4.2e-6)
    assert float(values["out_min_v"]) == pytest.approx(1.98 - 7.7e-6 * 1.6e5)
    assert measure.linearity(values)["dark_code"] == 0
    assert float(values["analysis_s"]) == pytest.approx(362.0)


@pytest.mark.parametrize("sinks", [(2.123e-6, 2.117e-6, 2.095e-6, 2.072e-6), (2.072e-6, 2.095e-6, 2.117e-6, 2.123e-6)])
def test_uniform_frames_draw_every_line_with_the_dark_sink(monkeypatch, tmp_path, sinks):
    # a window current that falls with the lit frames' ramp must not move the line; fields in both orders
    monkeypatch.setattr(linearity, "run_all", fake_runs([0.0, 0.858e-6, 4.242e-6, 7.583e-6], [0, 26, 128, 228], sinks))
    template = (pathlib.Path(linearity.__file__).parent / "frame.sp").read_text()
    values = linearity.uniform_frames(tmp_path, template, 20, [6.0, 13.8, 18.1])
    assert all(float(values[f"frame{index}_ideint"]) == pytest.approx(sinks[0]) for index in range(1, 5))
    assert float(values["frame4_window_ideint"]) == pytest.approx(sinks[3])
    errors = linearity.point_errors(values)
    assert errors["error90_lsb"] == pytest.approx(228 - 64 * 7.583e-6 / sinks[0])


def test_uniform_frames_missing_dark_sink_fails(monkeypatch, tmp_path):
    def run_all(decks, folder):
        return ({name: "frame_isum = 1e-06\nframe_outmin = 0.9\n" + ("" if name == "dark" else "frame_ideint = 2.1e-06\n")
                 for name in decks}, {name: [1] for name in decks})
    monkeypatch.setattr(linearity, "run_all", run_all)
    with pytest.raises(measure.MeasureError, match="frame_ideint"):
        linearity.uniform_frames(tmp_path, "@SPOT@ @EXPBITS@", 40, [2.0, 5.0, 8.0])


def test_uniform_frames_missing_current_fails(monkeypatch, tmp_path):
    def run_all(decks, folder):
        return ({name: "frame_ideint = 2.1e-06\nframe_outmin = 0.9\n" for name in decks},
                {name: [1] for name in decks})
    monkeypatch.setattr(linearity, "run_all", run_all)
    with pytest.raises(measure.MeasureError, match="frame_isum"):
        linearity.uniform_frames(tmp_path, "@SPOT@ @EXPBITS@", 40, [2.0, 5.0, 8.0])


def test_uniform_frames_missing_output_level_fails(monkeypatch, tmp_path):
    def run_all(decks, folder):
        return ({name: "frame_isum = 1e-06\nframe_ideint = 2.1e-06\n" for name in decks},
                {name: [1] for name in decks})
    monkeypatch.setattr(linearity, "run_all", run_all)
    with pytest.raises(measure.MeasureError, match="frame_outmin"):
        linearity.uniform_frames(tmp_path, "@SPOT@ @EXPBITS@", 40, [2.0, 5.0, 8.0])


# analysis time
def test_analysis_seconds_sum():
    logs = {"lit64": "Total analysis time (seconds) = 120.5\n", "lit4": "x\nTotal analysis time (seconds) = 99.5\n"}
    assert napix_bench.analysis_seconds(logs) == pytest.approx(220.0)


@pytest.mark.parametrize("text", ["no report\n", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n"])
def test_analysis_seconds_missing_or_twice_fails(text):
    with pytest.raises(measure.MeasureError, match="analysis time"):
        napix_bench.analysis_seconds({"lit64": "Total analysis time (seconds) = 1\n", "lit4": text})


# run slots
def test_slots_hold_one_run_each(tmp_path):
    with napix_bench.slot(2, tmp_path) as first, napix_bench.slot(2, tmp_path) as second:
        assert {first, second} == {0, 1}
        handle = open(tmp_path / "0.lock", "w")
        with pytest.raises(BlockingIOError):
            napix_bench.fcntl.flock(handle, napix_bench.fcntl.LOCK_EX | napix_bench.fcntl.LOCK_NB)
        handle.close()
    with napix_bench.slot(2, tmp_path) as again:
        assert again == 0


# the wake-up deck as a command bench's

def test_wakeup_deck_includes_header_and_netlist_after_its_title():
    netlist = str(CASES / "netlist_tile_flat.spice")
    lines = frames.wakeup_deck("/kit/header.spice", netlist).splitlines()
    assert lines[0] == "napix wake-up from power-down"
    assert lines[1:3] == [".include /kit/header.spice", f".include {netlist}"]
    assert not any(line.startswith(".include spice/") for line in lines)


# a step that fails in the supply ramp
RAMP_DECK = "title\n.param tramp=1u\nVVDDA vdda 0 PWL(0 0 {tramp} {vdd})\n"
RAMP_STOP = "doAnalyses: TRAN:  Timestep too small; time = {}, timestep = 6.25e-21: cause unrecorded.\nrun simulation(s) aborted\n"


def fake_ngspice(monkeypatch, outputs, decks):
    class Done:
        def __init__(self, text):
            self.stdout, self.stderr, self.returncode = text, "", 0

    def run(command, cwd, capture_output, text):
        decks.append(pathlib.Path(command[-1]).read_text())
        return Done(outputs[len(decks) - 1])
    monkeypatch.setattr(napix_bench.subprocess, "run", run)
    monkeypatch.setattr(napix_bench, "slot", lambda: contextlib.nullcontext())


def test_step_failure_in_the_ramp_runs_once_more_on_the_slower_ramp(monkeypatch, tmp_path):
    decks = []
    fake_ngspice(monkeypatch, [RAMP_STOP.format("4.85581e-07"), "code = 1\n"], decks)
    assert napix_bench.run(RAMP_DECK, "dark", tmp_path) == "code = 1\n"
    assert ".param tramp=1u" in decks[0] and ".param tramp=1.5u" in decks[1] and len(decks) == 2
    assert (tmp_path / "dark.first_ramp.log").exists()


@pytest.mark.parametrize("outputs", [
    [RAMP_STOP.format("2.5e-06")],                                       # after reset release: no retry
    [RAMP_STOP.format("4.8e-07"), RAMP_STOP.format("6.1e-07")],          # fails on both ramps
    [RAMP_STOP.format("garbled")],                                       # unread time
    ["Error: no such vector v(out)\n"],                                   # another failure
])
def test_other_step_failures_fail(monkeypatch, tmp_path, outputs):
    decks = []
    fake_ngspice(monkeypatch, outputs, decks)
    with pytest.raises(measure.MeasureError, match="ngspice failed on dark"):
        napix_bench.run(RAMP_DECK, "dark", tmp_path)
    assert len(decks) == len(outputs)


def test_a_deck_without_the_ramp_is_not_run_again(monkeypatch, tmp_path):
    decks = []
    fake_ngspice(monkeypatch, [RAMP_STOP.format("4.8e-07")], decks)
    with pytest.raises(measure.MeasureError):
        napix_bench.run("title\nVVDDA vdda 0 3.3\n", "dark", tmp_path)
    assert len(decks) == 1


def test_frame_deck_ramps_on_the_parameter():
    text = (pathlib.Path(napix_bench.__file__).parent / "frame.sp").read_text()
    assert text.count(napix_bench.RAMP) == 1 and "PWL(0 0 {tramp} {vdd})" in text and "PWL(0 0 {tramp} {vddd})" in text


# fast frames
def frame_template():
    return (pathlib.Path(napix_bench.__file__).parent / "frame.sp").read_text()


def test_frame_deck_runs_normal_frames():
    assert frame_template().count("VFAST fasts 0 0\n") == 1


def test_fast_decks_raise_fast_in_every_run():
    decks = frames.fast_decks(frame_template(), CASES / "netlist_tile_flat.spice", 8.8)
    assert sorted(decks) == ["recovery", "steady"]
    for text in decks.values():
        assert "VFAST fasts 0 {vddd}\n" in text and "VFAST fasts 0 0\n" not in text
        assert not any(mark in text for mark in ("@SPOT@", "@SAVE@", "@MEASURE@", "@EXPBITS@", "@EXPCLOCKS@"))
        assert ".param expclocks=100\n" in text


def test_steady_run_holds_three_consecutive_fast_frames():
    text = frames.fast_decks(frame_template(), CASES / "netlist_tile_flat.spice", 8.8)["steady"]
    assert ".param tframe2='tframe1+500*tclk'\n.param tframe3='tframe1+1000*tclk'\n.csparam tlast={tframe3}\n" in text
    assert "VLEV0 lev0 0 PWL(0 0 {tframe2} 0 {tframe2+10n} 0 {tframe3} 0 {tframe3+10n} 0.55)" in text
    assert "VLEV1 lev1 0 PWL(0 8.8 {tframe2} 8.8 {tframe2+10n} 8.8 {tframe3} 8.8 {tframe3+10n} 0.55)" in text
    lit = [line.split()[3] for line in text.splitlines() if line.startswith("XPD")]
    assert len(lit) == 64 and [pixel for pixel, name in enumerate(lit) if name == "lev1"] == [27, 28, 35, 36]
    assert ".tran 50n {tframe3+(30+expclocks+5+64+262+2)*tclk} 0 5n uic" in text
    assert "stop when time > $&tlast\nrun\ndelete all\nstop when v(valid) > 0.8\nresume\n" in text
    # the drop probe reads the second frame, 500 clocks after the first
    assert "tstart + 538*tclk" in text and "tstart + 632*tclk" in text


def test_recovery_run_follows_an_over_range_frame_with_the_focused_spot():
    text = frames.fast_decks(frame_template(), CASES / "netlist_tile_flat.spice", 8.8)["recovery"]
    assert ".param tframe2='tframe1+500*tclk'\n.csparam tlast={tframe2}\n" in text and "tframe3" not in text
    assert "VLEV0 lev0 0 PWL(0 20 {tframe2} 20 {tframe2+10n} 0)" in text
    assert "VLEV1 lev1 0 PWL(0 20 {tframe2} 20 {tframe2+10n} 8.8)" in text


def test_sequence_spot_keeps_one_source_a_series_of_levels():
    lines = frames.sequence_spot([[20.0] * 64, [0.0] * 32 + [1.0] * 32]).splitlines()
    assert lines[:2] == ["VLEV0 lev0 0 PWL(0 20 {tframe2} 20 {tframe2+10n} 0)",
                         "VLEV1 lev1 0 PWL(0 20 {tframe2} 20 {tframe2+10n} 1)"]
    assert lines[2] == "XPD0 pd0 0 lev0 napix_photodiode" and lines[-1] == "XPD63 pd63 0 lev1 napix_photodiode"


def test_sequence_spot_needs_every_pixel():
    with pytest.raises(measure.MeasureError, match="64 levels"):
        frames.sequence_spot([[20.0] * 64, [0.0] * 63])


def test_fast_level_known_answer():
    # 16 nA reach 0.6 V at EXP 59, so EXP 100 needs 16 * 59 / 100
    assert frames.fast_level(59, 0.6) == pytest.approx(9.44, abs=1e-9)
    # a deeper drop at the search's exposure asks for less light
    assert frames.fast_level(59, 0.612) == pytest.approx(9.44 * 0.6 / 0.612, abs=1e-9)
    assert frames.fast_level(63, 0.6) > frames.fast_level(55, 0.6)


@pytest.mark.parametrize("clocks, drop", [(10, 0.6), (401, 0.6), (59, 0.0), (59, 1.2)])
def test_fast_level_of_no_search_answer_fails(clocks, drop):
    with pytest.raises(measure.MeasureError, match="no exposure search"):
        frames.fast_level(clocks, drop)


@pytest.mark.parametrize("old", ["VFAST fasts 0 0\n", "stop when v(valid) > 0.8\n", ".tran 50n {tframe1+(30+",
                                 ".param tframe1='trelease+(wakeclocks+1)*tclk' tframe='1000*tclk'\n"])
def test_fast_decks_on_a_changed_template_fail(old):
    text = frame_template().replace(old, "")
    with pytest.raises(measure.MeasureError, match="not once"):
        frames.fast_decks(text, CASES / "netlist_tile_flat.spice", 8.8)


def fast_logs(drop="focused_drop_v = 0.598\n", later="focused_drop_v = 0.597\n"):
    return {"steady": f"{drop}Total analysis time (seconds) = 400.5\n",
            "recovery": f"{later}Total analysis time (seconds) = 320.25\n"}


def fast_codes(recovery=(255, 140), steady=(141, 141, 11)):
    return {"recovery": list(recovery), "steady": list(steady)}


def test_fast_known_answer():
    values, result = frames.fast(fast_logs(), fast_codes(steady=(142, 141, 11)))
    assert values == {"uniform_code": "11", "focused_code": "141", "overrange_code": "255", "after_overrange_code": "140"}
    assert result["ratio"] == pytest.approx(141 / 11) and result["recovery_lsb"] == -1
    assert result["focused_drop_v"] == pytest.approx(0.598) and result["after_overrange_drop_v"] == pytest.approx(0.597)
    assert (result["steady_analysis_s"], result["recovery_analysis_s"]) == (400.5, 320.25)


def test_fast_frames_in_the_recovery_run_keep_their_order():
    # the over-range frame comes first; the other order has no full-scale first frame
    with pytest.raises(measure.MeasureError, match="not full scale"):
        frames.fast(fast_logs(), fast_codes(recovery=(140, 255)))


def test_fast_ratio_takes_the_frames_after_a_fast_frame():
    # the steady run's first focused frame follows the wake-up, not a fast frame, and is not judged
    _, result = frames.fast(fast_logs(), fast_codes(steady=(120, 141, 11)))
    assert result["code_focused"] == 141 and result["recovery_lsb"] == -1


@pytest.mark.parametrize("recovery, steady", [((255,), (141, 141, 11)), ((255, 140, 141), (141, 141, 11)),
                                               ((255, 140), (141, 11)), ((255, 140), (141, 141, 11, 12))])
def test_fast_runs_need_their_strobes(recovery, steady):
    with pytest.raises(measure.MeasureError, match="strobed"):
        frames.fast(fast_logs(), fast_codes(recovery, steady))


@pytest.mark.parametrize("drop, later", [("", "focused_drop_v = 0.6\n"), ("focused_drop_v = 0.6\n", "focused_drop_v = x\n")])
def test_fast_missing_or_garbled_drop_fails(drop, later):
    with pytest.raises(measure.MeasureError, match="focused_drop_v"):
        frames.fast(fast_logs(drop, later), fast_codes())


def test_fast_missing_analysis_time_fails():
    logs = fast_logs()
    logs["recovery"] = "focused_drop_v = 0.597\n"
    with pytest.raises(measure.MeasureError, match="analysis time"):
        frames.fast(logs, fast_codes())


# the frame benches' own copy of the top level
def test_frame_template_runs_the_early_fsm_by_default(monkeypatch):
    monkeypatch.delenv("NAPIX_FRAME_LOGIC", raising=False)
    text = napix_bench.frame_template("frame.sp", "header.spice", str(CASES / "netlist_known.spice"))
    assert 'sim_args=["./napix_fsm_cosim_early.vvp"]' in text and "napix_fsm_cosim.vvp" not in text
    assert ".param tclk=50n trelease=2u wakeclocks=40\n" in text and "@WAKECLOCKS@" not in text


def test_frame_template_runs_the_product_fsm_on_request(monkeypatch):
    monkeypatch.setenv("NAPIX_FRAME_LOGIC", "product")
    text = napix_bench.frame_template("frame.sp", "header.spice", str(CASES / "netlist_known.spice"))
    assert 'sim_args=["./napix_fsm_cosim.vvp"]' in text and "early" not in text
    assert f"wakeclocks={napix_bench.product_wake_clocks()}\n" in text


def test_frame_template_refuses_an_unknown_logic(monkeypatch):
    monkeypatch.setenv("NAPIX_FRAME_LOGIC", "fast")
    with pytest.raises(measure.MeasureError, match="not early or product"):
        napix_bench.frame_template("frame.sp", "header.spice", str(CASES / "netlist_known.spice"))


def test_product_wake_count_is_read_from_the_rtl():
    count = napix_bench.product_wake_clocks()
    assert 150 <= count <= 200 and count != napix_bench.EARLY_WAKE_CLOCKS


@pytest.mark.parametrize("name", ["fsm_wake_twice.sv", "codes_garbled.txt"])
def test_product_wake_count_given_twice_or_never_fails(name):
    with pytest.raises(measure.MeasureError, match="wake-up count"):
        napix_bench.product_wake_clocks(CASES / name)


def test_frame_template_keeps_a_chosen_logic(monkeypatch):
    # the linearity bench asks for the product's FSM whatever the environment says
    monkeypatch.setenv("NAPIX_FRAME_LOGIC", "early")
    text = napix_bench.frame_template("frame.sp", "header.spice", str(CASES / "netlist_known.spice"),
                                      logic=napix_bench.COSIM)
    assert 'sim_args=["./napix_fsm_cosim.vvp"]' in text
    assert f"wakeclocks={napix_bench.product_wake_clocks()}\n" in text
