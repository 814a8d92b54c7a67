"""Tests of the measured layout rules on small layouts drawn here"""
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "TopMetal2": (134, 0), "GatPoly": (5, 0), "MIM": (36, 0)}


def draw(folder, shapes, name="case.gds", tops=1):
    """A GDS of boxes given as (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    for index in range(1, tops):
        layout.create_cell(f"other{index}").shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    path = folder / name
    layout.write(str(path))
    return path


def measure(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {key: float(value) for key, value in figures.items()}


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def latchup(folder, shapes):
    code, figures = measure(draw(folder, shapes))
    assert code == 0
    print(f"LU.b reads {figures['lub_distance_um']} um")
    return figures["lub_distance_um"]


def spacing(folder, shapes):
    code, figures = measure(draw(folder, shapes))
    assert code == 0
    print(f"wide spacing reads {figures['wide_space_violations']}")
    return figures["wide_space_violations"]


# LU.b
def test_tie_25_um_away_reads_25(tmp_path):
    assert latchup(tmp_path, [("Activ", 0, 0, 1, 1), *tie(26, 0, 27, 1)]) == pytest.approx(26.0, abs=0.01)
    assert latchup(tmp_path, [("Activ", 0, 0, 0.3, 1), *tie(25, 0, 26, 1)]) == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("gap", [19.99, 20.01])
def test_latchup_near_the_bound(tmp_path, gap):
    assert latchup(tmp_path, [("Activ", 0, 0, 0.5, 0.5), *tie(gap, 0, gap + 1, 0.5)]) == pytest.approx(gap, abs=0.005)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_latchup_takes_the_worst_area(tmp_path, order):
    near = [("Activ", 0, 0, 1, 1), *tie(6, 0, 7, 1)]
    far = [("Activ", 100, 0, 101, 1), *tie(113, 0, 114, 1)]
    shapes = near + far if order == "near first" else far + near
    assert latchup(tmp_path, shapes) == pytest.approx(13.0, abs=0.01)


def test_latchup_worst_point_between_two_ties(tmp_path):
    shapes = [("Activ", 0, 0, 30, 0.5), *tie(-2, 0, -1, 0.5), *tie(31, 0, 32, 0.5)]
    assert latchup(tmp_path, shapes) == pytest.approx(16.0, abs=0.01)


def test_latchup_ignores_well_ties_and_takes_no_pmos_for_a_tie(tmp_path):
    shapes = [("Activ", 0, 0, 1, 1), *tie(16, 0, 17, 1),
              ("NWell", 40, -1, 80, 2), ("Activ", 50, 0, 51, 1),
              ("NWell", 2, -1, 6, 2), *tie(3, 0, 4, 1)]
    assert latchup(tmp_path, shapes) == pytest.approx(16.0, abs=0.01)


def test_latchup_without_n_plus_reads_zero(tmp_path):
    assert latchup(tmp_path, tie(0, 0, 1, 1)) == 0


def test_latchup_without_a_tie_fails(tmp_path):
    code, figures = measure(draw(tmp_path, [("Activ", 0, 0, 1, 1)]))
    assert code != 0 and not figures


# wide-metal spacing
def line_pair(layer, width, gap, run, length=4.0):
    """A wide line and a 0.2 um line beside it over a given run."""
    return [(layer, 0, 0, length, width), (layer, 0, width + gap, run, width + gap + 0.2)]


def test_one_narrow_gap_beside_a_wide_metal1_line_counts_one(tmp_path):
    assert spacing(tmp_path, line_pair("Metal1", 0.4, 0.2, 2.0)) == 1


@pytest.mark.parametrize("width, count", [(0.30, 0), (0.31, 1)])
def test_metal1_width_bound(tmp_path, width, count):
    assert spacing(tmp_path, line_pair("Metal1", width, 0.2, 2.0)) == count


@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.22, 0)])
def test_metal1_space_bound(tmp_path, gap, count):
    assert spacing(tmp_path, line_pair("Metal1", 0.4, gap, 2.0)) == count


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.01, 1)])
def test_metal1_run_bound(tmp_path, run, count):
    assert spacing(tmp_path, line_pair("Metal1", 0.4, 0.2, run)) == count


@pytest.mark.parametrize("width, gap, count", [(0.39, 0.23, 0), (0.40, 0.23, 1), (0.40, 0.24, 0)])
def test_metal2_bounds(tmp_path, width, gap, count):
    assert spacing(tmp_path, line_pair("Metal2", width, gap, 2.0)) == count


@pytest.mark.parametrize("side", ["wide below", "wide above"])
def test_spacing_in_both_orders(tmp_path, side):
    shapes = line_pair("Metal2", 0.5, 0.22, 3.0)
    if side == "wide above":
        shapes = [(layer, x0, -y1, x1, -y0) for layer, x0, y0, x1, y1 in shapes]
    assert spacing(tmp_path, shapes) == 1


def test_two_narrow_lines_are_not_judged(tmp_path):
    assert spacing(tmp_path, line_pair("Metal1", 0.2, 0.19, 3.0)) == 0


@pytest.mark.parametrize("width, run, count", [(12, 11, 1), (12, 10, 0), (10, 11, 0)])
def test_metal3_plate_rule(tmp_path, width, run, count):
    assert spacing(tmp_path, line_pair("Metal3", width, 0.5, run, length=12.0)) == count


@pytest.mark.parametrize("gap, run, count", [(4.0, 60, 1), (4.0, 50, 0), (5.0, 60, 0)])
def test_topmetal2_rule(tmp_path, gap, run, count):
    shapes = [("TopMetal2", 0, 0, 70, 6), ("TopMetal2", 0, 6 + gap, run, 6 + gap + 2)]
    assert spacing(tmp_path, shapes) == count


def test_violations_on_two_layers_add_up(tmp_path):
    assert spacing(tmp_path, line_pair("Metal1", 0.4, 0.2, 2.0) + line_pair("Metal2", 0.4, 0.2, 2.0)) == 2


# the netlist that the GDS must hold
TWO_GATES_ONE_MIM = [("Activ", 0, 0, 3, 1), ("GatPoly", 0.5, -0.2, 0.9, 1.2), ("GatPoly", 2.0, -0.2, 2.4, 1.2),
                     ("MIM", 5, 0, 7, 2), *tie(0, -2, 1, -1)]


def netlist(folder, text):
    path = folder / "case.spice"
    path.write_text(text)
    return str(path)


def test_netlist_with_the_drawn_devices_passes(tmp_path):
    listed = netlist(tmp_path, """* flat
.subckt case a b vss
X0 a b vss vss sg13_hv_nmos w=1u l=0.45u
X1 b a
+ vss vss sg13_hv_nmos w=1u l=0.45u
XC a vss cap_cmim w=2u l=2u
XW a vss cparasitic c=1f
.ends case
""")
    code, figures = measure(draw(tmp_path, TWO_GATES_ONE_MIM), "--netlist", listed)
    assert code == 0 and figures["lub_distance_um"] == pytest.approx(8 ** 0.5, abs=0.01)


def test_hierarchical_netlist_counts_m_factors(tmp_path):
    listed = netlist(tmp_path, """* hierarchy
.subckt half a vss
X0 a a vss vss sg13_hv_nmos w=1u l=0.45u m=2
.ends half
.subckt case a vss
X1 a vss half
XC a vss cap_cmim w=2u l=2u
.ends case
""")
    code, _ = measure(draw(tmp_path, TWO_GATES_ONE_MIM), "--netlist", listed)
    assert code == 0


@pytest.mark.parametrize("devices", ["X0 a b vss vss sg13_hv_nmos w=1u l=0.45u\nXC a vss cap_cmim w=2u l=2u",
                                     "X0 a b vss vss sg13_hv_nmos w=1u l=0.45u m=3\nXC a vss cap_cmim w=2u l=2u",
                                     "X0 a b vss vss sg13_hv_nmos w=1u l=0.45u m=2"])
def test_netlist_with_other_devices_fails(tmp_path, devices):
    listed = netlist(tmp_path, f"* other\n.subckt case a b vss\n{devices}\n.ends case\n")
    code, figures = measure(draw(tmp_path, TWO_GATES_ONE_MIM), "--netlist", listed)
    assert code != 0 and not figures


def test_netlist_of_another_cell_fails(tmp_path):
    listed = netlist(tmp_path, "* other cell\n.subckt other a\nX0 a a a a sg13_hv_nmos w=1u l=0.45u\n.ends other\n")
    code, figures = measure(draw(tmp_path, TWO_GATES_ONE_MIM), "--netlist", listed)
    assert code != 0 and not figures


def test_missing_netlist_fails(tmp_path):
    code, figures = measure(draw(tmp_path, TWO_GATES_ONE_MIM), "--netlist", str(tmp_path / "absent.spice"))
    assert code != 0 and not figures


# broken input
def test_missing_gds_fails(tmp_path):
    code, figures = measure(tmp_path / "absent.gds")
    assert code != 0 and not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    code, figures = measure(path)
    assert code != 0 and not figures


def test_truncated_gds_fails(tmp_path):
    whole = draw(tmp_path, line_pair("Metal1", 0.4, 0.2, 2.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, figures = measure(path)
    assert code != 0 and not figures


def test_two_top_cells_fail(tmp_path):
    code, figures = measure(draw(tmp_path, line_pair("Metal1", 0.4, 0.2, 2.0), tops=2))
    assert code != 0 and not figures


@pytest.mark.parametrize("text", [
    "* truncated\n.subckt case a b vss\nX0 a b vss vss sg13_hv_nmos w=1u l=0.45u\nXC a vss cap_cmim w=2u l=2u\n",
    "* missing subcircuit\n.subckt case a vss\nX0 a a vss vss sg13_hv_nmos w=1u l=0.45u m=2\nXC a vss cap_cmim w=2u l=2u\n"
    "X9 a vss absent\n.ends case\n",
    "* port count\n.subckt half a vss\nX0 a a vss vss sg13_hv_nmos w=1u l=0.45u m=2\n.ends half\n"
    ".subckt case a vss\nX1 a a vss half\nXC a vss cap_cmim w=2u l=2u\n.ends case\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    code, figures = measure(draw(tmp_path, TWO_GATES_ONE_MIM), "--netlist", netlist(tmp_path, text))
    assert code != 0 and not figures
