#!/usr/bin/env python3
"""Napix bench figures from ngspice logs."""
import argparse
import math
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FULL_SCALE = 256
WINDOW_CLOCKS = 64
CLOCK = 50e-9
CODE_BITS = 8


class MeasureError(Exception):
    pass


def figures(text):
    """Every 'name = value' line of a log, as text; the last one of a name wins."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match[1].lower()] = match[2]
    return values


def number(values, key):
    if key not in values:
        raise MeasureError(f"{key} is missing")
    try:
        value = float(values[key])
    except ValueError:
        raise MeasureError(f"{key} = {values[key]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{key} = {values[key]} is not finite")
    return value


def table(text):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, by plain node name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError("the waveform table is empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise MeasureError(f"a waveform row has {len(row)} fields, not {len(names)}")
        try:
            for name, field in zip(names, row):
                columns[name].append(float(field))
        except ValueError:
            raise MeasureError(f"a waveform row is not numeric: {' '.join(row)}") from None
    return columns


def level_at(times, levels, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = (moment - times[index - 1]) / span if span > 0 else 1.0
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise MeasureError(f"the waveform ends before {moment:g} s")


def decode(columns, clock=CLOCK):
    """Codes read half a clock after each rising edge of VALID, at half the VALID high level."""
    needed = ["time", "valid"] + [f"code{bit}" for bit in range(CODE_BITS)]
    for name in needed:
        if name not in columns:
            raise MeasureError(f"the waveform table has no {name}")
    times, valid = columns["time"], columns["valid"]
    high = max(valid)
    if high < 0.3:
        raise MeasureError("VALID never rises")
    threshold = high / 2
    codes = []
    for index in range(1, len(times)):
        if valid[index - 1] < threshold <= valid[index]:
            share = (threshold - valid[index - 1]) / (valid[index] - valid[index - 1])
            sample = times[index - 1] + share * (times[index] - times[index - 1]) + clock / 2
            bits = [level_at(times, columns[f"code{bit}"], sample) > threshold for bit in range(CODE_BITS)]
            codes.append(sum(1 << bit for bit, on in enumerate(bits) if on))
    if not codes:
        raise MeasureError("no VALID strobe in the waveform")
    return codes


def with_codes(values, codes):
    """Figures of a log with the decoded codes added as frame1_code, frame2_code, ..."""
    merged = {name: value for name, value in values.items() if not re.fullmatch(r"frame\d+_code", name)}
    for index, code in enumerate(codes, 1):
        merged[f"frame{index}_code"] = str(code)
    return merged


def frames(values, fields):
    """Records frame1_*, frame2_*, ... in frame order; every field must be present."""
    found = []
    index = 1
    while f"frame{index}_code" in values:
        record = {}
        for field in fields:
            record[field] = number(values, f"frame{index}_{field}")
        found.append(record)
        index += 1
    if not found:
        raise MeasureError("no frame records in the log")
    for record in found:
        code = record["code"]
        if code != int(code) or not 0 <= code <= 255:
            raise MeasureError(f"code {code} is not an 8-bit integer")
    return found


def focus(values):
    """Ratio of the 4-pixel spot to the 64-pixel spot, and the smallest code step as the spot sharpens."""
    records = frames(values, ("code", "lit"))
    by_lit = {}
    for record in records:
        lit = int(record["lit"])
        if lit in by_lit:
            raise MeasureError(f"two frames light {lit} pixels")
        by_lit[lit] = record["code"]
    for lit in (64, 16, 4):
        if lit not in by_lit:
            raise MeasureError(f"no frame lights {lit} pixels")
    if by_lit[64] <= 0:
        raise MeasureError("the uniform spot reads code 0, so the ratio is undefined")
    sweep = [by_lit[lit] for lit in sorted(by_lit, reverse=True)]
    return {
        "ratio": by_lit[4] / by_lit[64],
        "min_step_lsb": min(later - earlier for earlier, later in zip(sweep, sweep[1:])),
        "code_uniform": by_lit[64],
        "code_focused": by_lit[4],
    }


def macro(values):
    """Uniform and focused codes of the mismatch bench: ratio and step of the focused over the uniform spot."""
    records = frames(values, ("code", "lit"))
    if len(records) != 2:
        raise MeasureError(f"the mismatch bench needs exactly two frames, not {len(records)}")
    by_lit = {int(record["lit"]): record["code"] for record in records}
    if sorted(by_lit) != [4, 64]:
        raise MeasureError(f"the frames light {sorted(by_lit)} pixels, not 64 and 4")
    if by_lit[64] <= 0:
        raise MeasureError("the uniform spot reads code 0, so the ratio is undefined")
    return {
        "ratio": by_lit[4] / by_lit[64],
        "step_lsb": by_lit[4] - by_lit[64],
        "code_uniform": by_lit[64],
        "code_focused": by_lit[4],
    }


def ideal_code(i_sum, i_deint):
    if i_deint <= 0:
        raise MeasureError(f"de-integration current {i_deint} is not positive")
    return WINDOW_CLOCKS * i_sum / i_deint


def linearity(values):
    """Largest distance of the lit frames' codes from the line through zero and full scale."""
    records = frames(values, ("code", "isum", "ideint"))
    lit = [record for record in records if ideal_code(record["isum"], record["ideint"]) >= 1]
    if len(lit) < 3:
        raise MeasureError(f"only {len(lit)} frames above one LSB; the 10, 50 and 90% points are needed")
    errors = [abs(record["code"] - ideal_code(record["isum"], record["ideint"])) for record in lit]
    worst = max(range(len(lit)), key=lambda index: errors[index])
    return {
        "error_lsb": errors[worst],
        "worst_fraction": ideal_code(lit[worst]["isum"], lit[worst]["ideint"]) / FULL_SCALE,
        "dark_code": min(record["code"] for record in records),
    }


def wakeup(values):
    """Code of the first conversion after release against the settled one; both must be on scale."""
    records = frames(values, ("code",))
    if len(records) < 2:
        raise MeasureError("the wake-up bench needs the first and a settled conversion")
    first, settled = records[0]["code"], records[-1]["code"]
    for code in (first, settled):
        if not 1 <= code <= 254:
            raise MeasureError(f"code {code:g} is clipped, so the wake-up error is not measured")
    return {"error_lsb": abs(first - settled), "code_first": first, "code_settled": settled}


def overrange(values):
    """Lowest code of the over-range frames; every frame must have one."""
    records = frames(values, ("code",))
    if len(records) < 2:
        raise MeasureError("the over-range bench needs both exposures")
    return {"code_min": min(record["code"] for record in records)}


def code(values, key):
    """One 8-bit code of the printed values."""
    value = number(values, key)
    if value != int(value) or not 0 <= value <= 255:
        raise MeasureError(f"{key} = {values[key]} is not an 8-bit code")
    return int(value)


def fast(values):
    """Fast frames: focused-to-uniform ratio, and the focused code after an over-range frame less the focused code alone."""
    uniform, focused = code(values, "uniform_code"), code(values, "focused_code")
    overrange, after = code(values, "overrange_code"), code(values, "after_overrange_code")
    if uniform <= 0:
        raise MeasureError("the uniform spot reads code 0, so the ratio is undefined")
    if overrange != FULL_SCALE - 1:
        raise MeasureError(f"the over-range frame read {overrange}, not full scale, so its recovery is not measured")
    return {
        "ratio": focused / uniform,
        "recovery_lsb": after - focused,
        "code_uniform": uniform,
        "code_focused": focused,
        "code_after_overrange": after,
    }


BENCHES = {"focus": focus, "macro": macro, "linearity": linearity, "wakeup": wakeup, "overrange": overrange}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("log")
    parser.add_argument("waveform", nargs="?", help="wrdata table of VALID and CODE0 to CODE7")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.log, errors="replace") as handle:
            values = figures(handle.read())
        if arguments.waveform:
            with open(arguments.waveform, errors="replace") as handle:
                codes = decode(table(handle.read()))
            values = with_codes(values, codes)
            for index, code in enumerate(codes, 1):
                print(f"frame{index}_code = {code}")
        result = BENCHES[arguments.bench](values)
    except (OSError, MeasureError) as error:
        print(f"Error: {arguments.bench} measurement failed: {error}", file=sys.stderr)
        print(f"Error: {arguments.bench} measurement failed: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
