#!/usr/bin/env python3
"""Napix whole-macro runs for the command benches."""
import concurrent.futures
import contextlib
import fcntl
import os
import pathlib
import re
import subprocess
import sys
import time

import napix_measure as measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "rtl" / "napix_fsm_cosim.vvp"
# the same FSM with the frame benches' short wake-up count (Makefile, EARLY_WAKE_CLOCKS)
EARLY = ROOT / "build" / "rtl" / "napix_fsm_cosim_early.vvp"
EARLY_WAKE_CLOCKS = 40
LEAF_CELLS = ("napix_tile", "napix_bias", "napix_vref", "napix_integrator", "napix_comparator",
              "napix_steer", "napix_shift_up", "napix_shift_down")
FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|^error:|simulation\(s\) aborted|Timestep too small|measure .* failed|no such vector")
REVERSAL = re.compile(r"(?m)^Error: time reversal \(([0-9.eE+-]+)->([0-9.eE+-]+)\) in Icarus Shim VPI!$")
SLIP_LIMIT = 1e-9
# The frames ramp both supplies from zero (no operating point converges), and a step can fail while the
# devices turn on. Such a run is made once more on a slower ramp, which ends before the FSM's reset is
# released at 2 us, so the frame itself is the same; a later failure, or a second one, fails the run.
RAMP = ".param tramp=1u"
SLOWER_RAMP = ".param tramp=1.5u"
RAMP_LIMIT = 2e-6
STEP_FAILURE = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
SLOTS = ROOT / "build" / "slots"


def inline(path, root, skip, seen=None):
    """A deck file with its .include lines read in, less the files whose cells the sign-off netlist brings."""
    seen = set() if seen is None else seen
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^@'\"\s][^'\"\s]*)", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = pathlib.Path(match[1])
        other = next((place for place in (path.parent / name, root / name, name) if place.exists()), None)
        if other is None:
            raise measure.MeasureError(f"{path} includes {name}, which is not there")
        cells = re.findall(r"(?im)^\.subckt\s+(\S+)", other.read_text())
        if other.resolve() in seen or cells and cells[0].lower() in skip:
            continue
        seen.add(other.resolve())
        lines += inline(other, root, skip, seen)
    return lines


def subcircuits(text):
    """Port names of every subcircuit of a netlist, by lower-case name; a cut or unbalanced netlist fails."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    open_cell = None
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if open_cell is not None:
                raise measure.MeasureError(f"subcircuit {open_cell} has no .ends before the next .subckt")
            if len(fields) < 2:
                raise measure.MeasureError("a .subckt line has no name")
            open_cell = fields[1].lower()
            found[open_cell] = [field for field in fields[2:] if "=" not in field]
        elif keyword == ".ends":
            if open_cell is None:
                raise measure.MeasureError("a .ends line closes no subcircuit")
            open_cell = None
    if open_cell is not None:
        raise measure.MeasureError(f"the netlist ends inside subcircuit {open_cell}")
    return found


def subcircuit_text(text, cell):
    """The lines of one subcircuit of a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text)
    if match is None:
        raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
    return match[0]


def storage_node(netlist, tile, pixel):
    """A pixel's storage node as ngspice names it: flat in an extracted tile (xp0_s), a pixel's node otherwise."""
    text = subcircuit_text(pathlib.Path(netlist).read_text(), "napix_tile")
    if re.search(r"(?i)\bxp0_s\b", text):
        return f"{tile}.xp{pixel}_s"
    if re.search(r"(?im)^\s*xp0\s", text):
        return f"{tile}.xp{pixel}.s"
    raise measure.MeasureError("the tile has neither a pixel instance xp0 nor a storage net xp0_s to probe")


def netlist_cells(netlist, cells=LEAF_CELLS):
    """Subcircuits of a sign-off netlist; each leaf cell must be there with its schematic's port count."""
    try:
        found = subcircuits(pathlib.Path(netlist).read_text())
    except OSError as error:
        raise measure.MeasureError(f"the netlist {netlist} cannot be read: {error}") from None
    for cell in cells:
        if cell not in found:
            raise measure.MeasureError(f"the netlist {netlist} has no subcircuit {cell}")
        ports = subcircuits((ROOT / "spice" / f"{cell}.spice").read_text())[cell]
        if len(found[cell]) != len(ports):
            raise measure.MeasureError(f"{cell} has {len(found[cell])} ports in {netlist}, not {len(ports)}")
    return found


def template(name, header, netlist, folder="tb", logic=COSIM):
    """A deck with the sign-off header and netlist in, the project's own levels read in.

    logic is the co-simulated FSM that the deck's copy of the top level runs: the product's, or EARLY.
    """
    skip = set(netlist_cells(netlist))
    text = "\n".join(inline(ROOT / folder / name, ROOT, skip))
    if logic not in (COSIM, EARLY):
        raise measure.MeasureError(f"{logic} is not one of the co-simulated FSM builds")
    text = text.replace(str(COSIM), f"./{logic.name}")
    return text.replace("@HEADER@", header).replace("@NETLIST@", netlist)


def product_wake_clocks(source=ROOT / "rtl" / "napix_fsm.sv"):
    """The wake-up count of the product's FSM, read from its RTL."""
    found = re.findall(r"parameter\s+int\s+WAKE_CLOCKS\s*=\s*(\d+)", pathlib.Path(source).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{source} gives its wake-up count {len(found)} times, not once")
    return int(found[0])


def frame_template(name, header, netlist, logic=None):
    """A frame deck whose copy of the top level starts its first frame after the short wake-up count.

    NAPIX_FRAME_LOGIC=product runs the same deck on the product's FSM and count, to compare the codes.
    """
    if logic is None:
        choice = os.environ.get("NAPIX_FRAME_LOGIC", "early")
        if choice not in ("early", "product"):
            raise measure.MeasureError(f"NAPIX_FRAME_LOGIC is {choice!r}, not early or product")
        logic = EARLY if choice == "early" else COSIM
    clocks = EARLY_WAKE_CLOCKS if logic == EARLY else product_wake_clocks()
    text = template(name, header, netlist, logic=logic)
    if text.count("@WAKECLOCKS@") != 1:
        raise measure.MeasureError(f"{name} does not name its wake-up count once")
    return text.replace("@WAKECLOCKS@", str(clocks))


def exposure_bits(clocks):
    return "\n".join(f"VEXP{bit} exps{bit} 0 " + ("{vddd}" if clocks >> bit & 1 else "0") for bit in range(9))


def forgiven(text):
    """The log less the co-simulator's reports of a step taken back by less than SLIP_LIMIT.

    When ngspice rejects a time point after the logic has advanced to it, the Icarus shim reports a time
    reversal and goes on with the logic that much ahead, which is harmless below a nanosecond of a 50 ns clock.
    """
    def judge(match):
        try:
            slip = float(match[1]) - float(match[2])
        except ValueError:
            return match[0]
        return "" if 0 <= slip < SLIP_LIMIT else match[0]

    return REVERSAL.sub(judge, text)


@contextlib.contextmanager
def slot(count=None, folder=SLOTS, wait=1.0):
    """Hold one of as many lock files as there are cores, so that no more runs than cores share the machine.

    The sign-off runs several benches at once, and each runs its frames side by side. Far more ngspice
    processes than cores made every run's CPU time about 60% longer.
    """
    count = count or len(os.sched_getaffinity(0))
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(wait)


def slower_ramp(deck, text):
    """The deck on the slower supply ramp, if its run stopped on a step too small before reset release."""
    match = STEP_FAILURE.search(text)
    if deck.count(RAMP) != 1 or not match:
        return None
    try:
        stopped = float(match[1])
    except ValueError:
        return None
    return deck.replace(RAMP, SLOWER_RAMP) if 0 <= stopped < RAMP_LIMIT else None


def attempt(deck, name, folder):
    """One ngspice run of the deck; its log text and whether it failed."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with slot():
        print(f"bench: running {name}", file=sys.stderr, flush=True)
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    return text, done.returncode != 0 or bool(FAILED.search(forgiven(text)))


def run(deck, name, folder):
    """One ngspice run in a folder of its own; its log text, or an error if it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    for logic in (COSIM, EARLY):
        if not logic.exists():
            raise measure.MeasureError(f"the co-simulated FSM {logic} is not built")
        link = folder / logic.name
        if not link.exists():
            link.symlink_to(logic)
    log = folder / f"{name}.log"
    text, failed = attempt(deck, name, folder)
    retry = slower_ramp(deck, text) if failed else None
    if retry is not None:
        log.replace(folder / f"{name}.first_ramp.log")
        print(f"bench: {name} stopped in the supply ramp; running it once more on the slower ramp",
              file=sys.stderr, flush=True)
        text, failed = attempt(retry, name, folder)
    if failed:
        raise measure.MeasureError(f"ngspice failed on {name}; see {log}")
    print(f"bench: {name} done", file=sys.stderr, flush=True)
    return text


def analysis_seconds(logs):
    """ngspice's own analysis time, summed over the runs of one bench."""
    total = 0.0
    for name, text in logs.items():
        found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
        if len(found) != 1:
            raise measure.MeasureError(f"the {name} run reports its analysis time {len(found)} times, not once")
        total += float(found[0])
    return total


def run_all(decks, folder):
    """Independent runs side by side, one thread each; the logs and decoded codes by name."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        jobs = {name: pool.submit(run, deck, name, folder / name) for name, deck in decks.items()}
        logs = {name: job.result() for name, job in jobs.items()}
    codes = {name: measure.decode(measure.table((folder / name / "codes.txt").read_text())) for name in decks}
    return logs, codes
