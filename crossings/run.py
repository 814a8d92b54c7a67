#!/usr/bin/env python3
"""Napix corner crossings through signoff sim."""
import argparse
import concurrent.futures
import csv
import datetime
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import napix_measure as measure  # noqa: E402

CONFIG = "crossings/napix_crossings.toml"
RUNS = ROOT / "build" / "crossings"
TABLE = ROOT / "crossings" / "table.md"
RESULTS = ROOT / "crossings" / "results.csv"
PARALLEL = 2

CORNERS = {
    "slow_cold": "ss, VDDA 3.0 V, VDDD 1.08 V, -40 C, wcs passives",
    "fast_hot_low": "ff, VDDA 3.0 V, VDDD 1.08 V, 105 C, bcs passives",
    "slow_bcs": "ss, VDDA 3.0 V, VDDD 1.08 V, -40 C, bcs passives",
    "fast_wcs": "ff, VDDA 3.6 V, VDDD 1.32 V, 105 C, wcs passives",
    "fast_cold": "ff, VDDA 3.6 V, VDDD 1.32 V, -40 C, bcs passives",
    "skew_sf": "sf, VDDA 3.6 V, VDDD 1.08 V, -40 C, typical passives",
    "skew_fs": "fs, VDDA 3.6 V, VDDD 1.08 V, -40 C, typical passives",
}

# figures that no row judges, recorded beside the rows
RECORDED = {
    "pixel": ["current_ua", "reset_pedestal_mv", "freeze_pedestal_mv", "drop_lit_v", "vrst_v"],
    "integrator": ["ugf_az_mhz", "ugf_int_mhz", "offset_mv", "loop_gain_db"],
    "startup": [],
    "shifter": ["rise_ns", "fall_ns", "skew_ns", "down_rise_ns", "down_fall_ns"],
    "comparator": ["ramp_mv", "ideint_ua", "cint_pf", "trip_mv", "delay_cmpa_ns"],
    "offset": ["start_mv", "threshold_mv"],
    "bias_wake": ["ideint_ua", "iref_rest_v"],
}

# whole-macro benches at the two crossings where OUT comes nearest the sink's compliance
MACRO_CORNERS = ["fast_hot_low", "slow_bcs"]
MACRO_RECORDED = {
    "focus": ["exposure_clocks", "focused_drop_v", "code_uniform", "code_focused"],
    "linearity": ["out_min_v", "error10_lsb", "error50_lsb", "error90_lsb", "frame1_ideint", "frame4_ideint"],
    "overrange": [],
}

FIELDS = ["bench", "corner", "figure", "value", "unit", "limit", "status", "cpu_s"]


class CrossingError(Exception):
    pass


def markdown_rows(text):
    """Body rows of the first markdown table in a text, as lists of cells."""
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("|"):
            if rows:
                break
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if all(re.fullmatch(r":?-+:?", cell) for cell in cells):
            continue
        rows.append(cells)
    return rows[1:] if rows else []


def includes(data):
    included = data.get("include", [])
    return [included] if isinstance(included, str) else included


def spec_names(config):
    """Each [[spec]] row's name by its about text, through the configuration's includes."""
    data = tomllib.loads((ROOT / config).read_text())
    names = {}
    for included in includes(data):
        names.update(spec_names(included))
    for spec in data.get("spec", []):
        names[spec.get("about", spec["name"])] = spec["name"]
    return names


def drawn_cells(config):
    """The cells that the configuration simulates from their layouts, through its includes, in their order."""
    data = tomllib.loads((ROOT / config).read_text())
    cells = []
    for included in includes(data):
        cells += drawn_cells(included)
    library = data.get("library", {})
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    for cell in data.get("cell", []):
        layouts[cell["name"]] = cell.get("layout", layouts.get(cell["name"], library.get("layout", "")))
    return cells + [name for name, layout in layouts.items() if layout and name not in cells]


def signoff_rows(table_text, values_text, names):
    """The rows that signoff judged in one run, from its table.md, with values.csv for the measured ones."""
    table = markdown_rows(table_text)
    values = {row["row"]: row for row in csv.DictReader(values_text.splitlines())}
    if not table:
        raise CrossingError("signoff wrote no judged row")
    rows = []
    for cells in table:
        if len(cells) != 8:
            raise CrossingError(f"a row of signoff's table has {len(cells)} cells, not 8")
        about, limit, worst, unit, status = cells[0], cells[1], cells[2], cells[3], cells[7]
        if about not in names:
            raise CrossingError(f"signoff's table has a row that the configuration lacks: {about}")
        name = names[about]
        if worst:
            if name not in values:
                raise CrossingError(f"row {name} has a value in signoff's table but none in its values")
            if not same_number(worst, values[name]["value"]):
                raise CrossingError(f"row {name}: table gives {worst}, values give {values[name]['value']}")
        elif name in values:
            raise CrossingError(f"row {name} has a value in signoff's values but none in its table")
        rows.append({"figure": name, "value": worst, "unit": unit, "limit": limit, "status": status})
    return rows


def same_number(first, second):
    try:
        return abs(float(first) - float(second)) <= 1e-3 * max(abs(float(first)), abs(float(second)), 1e-30)
    except ValueError:
        return False


def recorded_rows(log_text, names):
    """Figures that no row judges, from a run's log; a missing one is written down as missing."""
    values = measure.figures(log_text)
    rows = []
    for name in names:
        try:
            value = f"{measure.number(values, name):.6g}"
            status = "recorded"
        except measure.MeasureError as error:
            value, status = "", f"failed: {error}"
        rows.append({"figure": name, "value": value, "unit": "", "limit": "none", "status": status})
    return rows


def log_name(bench):
    """The whole-macro benches are commands, whose printed figures signoff keeps in command.log; the block
    benches are decks with run.log."""
    return "command.log" if bench in MACRO_RECORDED else "run.log"


def run_one(bench, corner):
    folder = RUNS / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder.relative_to(ROOT)),
               "-j", "1", "--samples", "0"]
    print(f"crossings: {bench} at {corner} started", flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    (RUNS / f"{bench}.{corner}.out").write_text(output)
    try:
        spec = folder / "spec"
        rows = signoff_rows((spec / "table.md").read_text(), (spec / "values.csv").read_text(), spec_names(CONFIG))
        log = spec / bench / corner / log_name(bench)
        rows += recorded_rows(log.read_text(errors="replace"), {**RECORDED, **MACRO_RECORDED}[bench])
    except (OSError, CrossingError) as error:
        rows = [{"figure": "run", "value": "", "unit": "", "limit": "", "status": f"failed: {error}"}]
    if code != 0:
        rows.append({"figure": "run", "value": "", "unit": "", "limit": "",
                     "status": f"failed: signoff sim exited with {code}"})
    for row in rows:
        row.update(bench=bench, corner=corner, cpu_s=f"{cpu:.1f}")
    print(f"crossings: {bench} at {corner} done in {cpu:.0f} CPU s", flush=True)
    return rows


def settled(row):
    return row["status"].startswith("met") or row["status"] == "recorded"


def commit():
    """The commit that the run used, with -dirty for uncommitted changes."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"


def listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else "".join(names) or "no block"


def write_outputs(rows, started, table, results, drawn):
    ran = commit()  # before the outputs change the tree
    with results.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    lines = [
        "# Napix corner crossings",
        "",
        f"Run by `make crossings` on {started:%Y-%m-%d} ({ran}), with {listed(drawn)} extracted"
        " (capacitance) and the schematic for the rest, one nominal run a bench and corner.",
        "The status of each judged row is signoff's; a row with limit none is only recorded.",
        "",
        "| Corner | Process, supplies, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in CORNERS.items()]
    lines += ["", "| Bench | Corner | Figure | Value | Unit | Limit | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['bench']} | {row['corner']} | {row['figure']} | {row['value']} | {row['unit']} "
                     f"| {row['limit']} | {row['status']} |")
    table.write_text("\n".join(lines) + "\n")


def jobs_of(benches, corners):
    """Block benches at every chosen crossing, then the whole-macro benches at theirs, the longest first."""
    jobs = [(bench, corner) for bench in MACRO_RECORDED if bench in benches
            for corner in MACRO_CORNERS if corner in corners]
    return jobs + [(bench, corner) for bench in RECORDED if bench in benches for corner in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=list(RECORDED) + list(MACRO_RECORDED),
                        help="only these benches")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="only these corners")
    parser.add_argument("--parallel", type=int, choices=range(1, PARALLEL + 1), default=PARALLEL,
                        help="runs at a time")
    arguments = parser.parse_args(argv)
    benches = arguments.bench or list(RECORDED) + list(MACRO_RECORDED)
    corners = arguments.corner or list(CORNERS)
    started = datetime.datetime.now()
    drawn = drawn_cells(CONFIG)
    RUNS.mkdir(parents=True, exist_ok=True)
    jobs = jobs_of(benches, corners)
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.parallel) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))
    rows = [row for result in results for row in result]
    # Keep the committed table for full runs; a narrowed run writes beside its logs.
    full = benches == list(RECORDED) + list(MACRO_RECORDED) and corners == list(CORNERS)
    table, results = (TABLE, RESULTS) if full else (RUNS / "table.md", RUNS / "results.csv")
    write_outputs(rows, started, table, results, drawn)
    missed = [row for row in rows if not settled(row)]
    for row in missed:
        print(f"crossings: {row['bench']} at {row['corner']}, {row['figure']}: {row['status']}")
    print(f"crossings: {len(jobs)} runs, {len(missed)} rows not met; see {table.relative_to(ROOT)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
