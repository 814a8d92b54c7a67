"""Known-answer tests of the code decoding and the linearity bench's probes."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import linearity  # noqa: E402
import napix_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
HIGH = 1.2
STEP = 5e-9


def waveform(strobes, end, next_codes=None, high=HIGH):
    """A wrdata table in 5 ns steps: VALID high for one clock at each (time, code) strobe.

    The code bits hold each strobe's code from its rising edge; where next_codes is given, they change
    to that code at the falling edge of VALID.
    """
    names = ["time", "v(valid)"] + [f"v(code{bit})" for bit in range(8)]
    rows = [" ".join(names)]
    steps = int(round(end / STEP))
    for step in range(steps + 1):
        moment = step * STEP
        valid, code = 0.0, 0
        for index, (start, value) in enumerate(strobes):
            if moment >= start:
                code = value
                if next_codes is not None and moment >= start + measure.CLOCK:
                    code = next_codes[index]
            if start <= moment < start + measure.CLOCK:
                valid = high
        levels = [valid] + [high if code >> bit & 1 else 0.0 for bit in range(8)]
        rows.append(" ".join(f"{value:.6e}" for value in [moment] + levels))
    return "\n".join(rows) + "\n"


def test_decode_known_codes():
    text = waveform([(100e-9, 1), (400e-9, 128), (700e-9, 163)], 1e-6)
    assert measure.decode(measure.table(text)) == [1, 128, 163]


def test_decode_reads_at_the_rising_edge():
    # the bits change at VALID's falling edge, so a decoder on the falling edge reads 200 and 7
    text = waveform([(100e-9, 12), (400e-9, 255)], 1e-6, next_codes=[200, 7])
    assert measure.decode(measure.table(text)) == [12, 255]


def test_decode_follows_the_valid_level():
    text = waveform([(100e-9, 37)], 0.5e-6, high=1.32)
    assert measure.decode(measure.table(text)) == [37]


def test_decode_no_strobe_fails():
    with pytest.raises(measure.MeasureError):
        measure.decode(measure.table(waveform([], 0.5e-6)))


def test_decode_ends_before_sample_fails():
    text = waveform([(100e-9, 37)], 110e-9)
    with pytest.raises(measure.MeasureError):
        measure.decode(measure.table(text))


def test_decode_missing_bit_fails():
    lines = waveform([(100e-9, 37)], 0.5e-6).splitlines()
    cut = "\n".join(" ".join(line.split()[:-1]) for line in lines)
    with pytest.raises(measure.MeasureError):
        measure.decode(measure.table(cut))


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_cut_short.txt"])
def test_table_garbled_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.decode(measure.table((CASES / name).read_text()))


def test_command_line_decodes_codes(tmp_path, capsys):
    table = tmp_path / "codes.txt"
    table.write_text(waveform([(100e-9, 12), (400e-9, 32), (700e-9, 163)], 1e-6))
    log = tmp_path / "run.log"
    log.write_text("frame1_lit = 64\nframe2_lit = 16\nframe3_lit = 4\npower_mw = 0.27\n")
    assert measure.main(["focus", str(log), str(table)]) == 0
    out = capsys.readouterr().out
    assert "frame3_code = 163" in out
    assert "ratio = 13.5833" in out


def test_command_line_missing_table_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("frame1_lit = 64\n")
    assert measure.main(["focus", str(log), str(tmp_path / "codes.txt")]) == 1
    assert "Error:" in capsys.readouterr().out


# over-range

@pytest.mark.parametrize("codes, lowest", [((255, 254), 254), ((254, 255), 254), ((255, 255), 255)])
def test_overrange_lowest_code(codes, lowest):
    values = measure.with_codes({}, list(codes))
    assert measure.overrange(values)["code_min"] == lowest


def test_overrange_needs_both_frames():
    with pytest.raises(measure.MeasureError):
        measure.overrange(measure.with_codes({}, [255]))


# probes of the linearity frames

TOP = """.subckt napix_top VDDA VSS
XBIAS VDDA VSS IREF PDH PDL VRST SLA IDEINT IBINT IBCMP napix_bias
XCONV VDDA VSS VCM SLA IDEINT IBINT IBCMP AZH AZL INTH INTL DEINTH DEINTL PDH PDL CMPA napix_converter
.ends napix_top
"""


def test_probes_sit_between_line_and_converter():
    text = linearity.probed(TOP)
    assert "VPSLA SLA SLA_PROBE 0" in text
    assert "VPDEINT IDEINT IDEINT_PROBE 0" in text
    assert "XCONV VDDA VSS VCM SLA_PROBE IDEINT_PROBE IBINT" in text
    assert "XBIAS VDDA VSS IREF PDH PDL VRST SLA IDEINT IBINT" in text


@pytest.mark.parametrize("garbled", [
    TOP.replace("XCONV VDDA VSS VCM SLA IDEINT", "XCONV VDDA VSS VCM IDEINT SLA"),
    TOP.replace("XCONV", "* XCONV"),
    TOP + TOP,
])
def test_probes_need_one_converter(garbled):
    with pytest.raises(measure.MeasureError):
        linearity.probed(garbled)
