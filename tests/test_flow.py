"""Known-answer tests of the flow's figures."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import napix_flow as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
TIMING = ["setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations",
          "fanout_violations", "antenna_violations"]
CLEAN_DRC = {"rules": 0, "density": 15}


def timing(name):
    return flow.results((CASES / name).read_text(), TIMING)


def power():
    return flow.results((CASES / "flow_power.log").read_text(), ["pd_power_w"])


# timing and power results

def test_figures_known_answer():
    values, currents = flow.figures(timing("flow_timing.log"), power(), 4, {"rules": 5, "density": 15})
    assert values["setup_slack_ns"] == pytest.approx(9.5319)
    assert values["hold_slack_ns"] == pytest.approx(0.1108)
    assert values["violations"] == 4 + 5 + 3 + 2 + 1
    assert currents["typ"] == pytest.approx(1.0)
    assert currents["slow"] == pytest.approx(2.0)
    assert values["pd_clock_current_ua"] == pytest.approx(2.0)


def test_worst_slack_in_both_corner_orders():
    first, _ = flow.figures(timing("flow_timing.log"), power(), 0, CLEAN_DRC)
    second, _ = flow.figures(timing("flow_timing_swapped.log"), power(), 0, CLEAN_DRC)
    assert first["setup_slack_ns"] == second["setup_slack_ns"] == pytest.approx(9.5319)
    assert first["hold_slack_ns"] == second["hold_slack_ns"] == pytest.approx(0.1108)


def test_cut_short_timing_log_fails():
    with pytest.raises(flow.FlowError):
        timing("flow_timing_cut_short.log")


def test_garbled_timing_log_fails():
    with pytest.raises(flow.FlowError):
        timing("flow_timing_garbled.log")


def test_missing_power_corner_fails():
    partial = {"pd_power_w": {"typ": 1.2e-6, "slow": 2.16e-6}}
    with pytest.raises(flow.FlowError):
        flow.figures(timing("flow_timing.log"), partial, 0, CLEAN_DRC)


def test_unconstrained_corner_fails():
    values = timing("flow_timing.log")
    values["hold_slack_ns"]["fast"] = 1e30
    with pytest.raises(flow.FlowError):
        flow.figures(values, power(), 0, CLEAN_DRC)


# routing and DRC reports

def test_route_violations_known_answer():
    assert flow.route_violations((CASES / "flow_route.json").read_text()) == 4


def test_route_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations((CASES / "flow_route_no_count.json").read_text())


def test_garbled_route_metrics_fail():
    with pytest.raises(ValueError):
        flow.route_violations((CASES / "flow_route_garbled.json").read_text())


def test_drc_known_answer():
    assert flow.drc_violations((CASES / "flow_drc.lyrdb").read_text()) == {"rules": 2, "density": 2}


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations((CASES / "flow_drc_garbled.lyrdb").read_text())


def test_drc_report_without_items_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations((CASES / "flow_drc_empty.lyrdb").read_text())
