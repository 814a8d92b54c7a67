#!/usr/bin/env python3
"""napix fsm flow"""
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
RESULTS = BUILD / "results" / "ihp-sg13g2" / "napix_fsm" / "base"
LOGS = BUILD / "logs" / "ihp-sg13g2" / "napix_fsm" / "base"
REPORTS = BUILD / "reports" / "ihp-sg13g2" / "napix_fsm" / "base"
VOLTAGES = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
PERIOD_NS = 50.0
RESULT_LINE = re.compile(r"^result (\w+) (\w+) (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def results(text, names):
    """Read the 'result NAME CORNER VALUE' lines of an OpenROAD log; every name must appear."""
    found = {}
    for name, corner, value in RESULT_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise FlowError(f"unreadable value {value!r} for {name} at {corner}")
        found.setdefault(name, {})[corner] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no result for {', '.join(missing)}")
    return found


def route_violations(metrics_text):
    """Count the detailed router's last DRC errors from its metrics."""
    metrics = json.loads(metrics_text)
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError("the route metrics give no DRC count")
    return value


def drc_violations(lyrdb_text):
    """Count KLayout DRC items, keeping apart the density rules that only the chip's fill can meet."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout report: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("not a KLayout report database")
    density = set()
    for category in root.iter("category"):
        description = (category.findtext("description") or "").lower()
        if "density" in description or "coverage ratio" in description:
            density.add(category.findtext("name"))
    counts = {"rules": 0, "density": 0}
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        counts["density" if name in density else "rules"] += 1
    return counts


def figures(timing, power, route, drc):
    """Combine the flow's reports into the bench's figures."""
    electrical = sum(int(timing[name]["all"]) for name in
                     ("slew_violations", "capacitance_violations", "fanout_violations"))
    currents = {corner: watts / VOLTAGES[corner] * 1e6 for corner, watts in power["pd_power_w"].items()}
    if set(currents) != set(VOLTAGES):
        raise FlowError("the power report misses a corner")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if set(timing[name]) != {"slow", "fast"}:
            raise FlowError(f"{name} misses a corner")

    # A slack beyond the period means that the timer found no constrained path.
    if max(timing["setup_slack_ns"].values()) >= PERIOD_NS or max(timing["hold_slack_ns"].values()) >= PERIOD_NS:
        raise FlowError("a corner has no constrained path")
    return {
        "violations": route + drc["rules"] + int(timing["antenna_violations"]["all"]) + electrical,
        "setup_slack_ns": min(timing["setup_slack_ns"].values()),
        "hold_slack_ns": min(timing["hold_slack_ns"].values()),
        "pd_clock_current_ua": max(currents.values()),
    }, currents


def run(command, log, environment):
    print(f"flow: {' '.join(str(part) for part in command[:3])} ... (log {log.relative_to(ROOT)})", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=BUILD, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")
    return log.read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    environment = dict(os.environ, NAPIX_ROOT=str(ROOT), NAPIX_RESULTS=str(RESULTS),
                       NAPIX_VCD=str(BUILD / "powerdown.vcd"))

    # run the stock flow from source
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"NAPIX_ROOT={ROOT}",
            f"WORK_HOME={BUILD}", "NUM_CORES=2"]
    run(make + ["finish"], BUILD / "orfs.log", environment)
    run(make + ["drc"], BUILD / "drc.log", environment)

    # time the routed netlist at the slow and fast corners
    openroad = ["openroad", "-no_init", "-threads", "1", "-exit"]
    timing = results(run(openroad + [str(ROOT / "flow" / "timing.tcl")], BUILD / "timing.log", environment),
                     ["setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations",
                      "fanout_violations", "antenna_violations"])

    # simulate the routed netlist into power-down and weigh its switching
    cells = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    run(["iverilog", "-g2012", "-gspecify", "-s", "powerdown", "-o", "powerdown.vvp",
         str(ROOT / "flow" / "powerdown.sv"), str(RESULTS / "6_final.v"),
         str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")], BUILD / "powerdown_build.log", environment)
    run(["vvp", "-n", "powerdown.vvp"], BUILD / "powerdown.log", environment)
    power = results(run(openroad + [str(ROOT / "flow" / "power.tcl")], BUILD / "power.log", environment),
                    ["pd_power_w"])

    route = route_violations((LOGS / "5_2_route.json").read_text())
    drc = drc_violations((REPORTS / "6_drc.lyrdb").read_text())
    values, currents = figures(timing, power, route, drc)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {route} routing, {drc['rules']} KLayout DRC and {int(timing['antenna_violations']['all'])} antenna"
          f" violations; {drc['density']} density items left to the chip's fill")
    for corner in ("slow", "fast"):
        print(f"flow: {corner} corner, setup slack {timing['setup_slack_ns'][corner]:.3f} ns,"
              f" hold slack {timing['hold_slack_ns'][corner]:.3f} ns")
    for corner, current in currents.items():
        print(f"flow: power-down VDDD current {current:.3f} uA with the {corner} Liberty at {VOLTAGES[corner]} V")
    print(f"flow: CPU {used.ru_utime + used.ru_stime:.0f} s")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
