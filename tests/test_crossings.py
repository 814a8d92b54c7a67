"""Known-answer tests of the crossing table's collation."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import run  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = run.spec_names(run.CONFIG)


def read(name):
    return (CASES / name).read_text()


# rows that signoff judged

@pytest.mark.parametrize("values", ["crossings_values.csv", "crossings_values_reversed.csv"])
def test_rows_known_answer_in_either_order(values):
    rows = run.signoff_rows(read("crossings_table.md"), read(values), NAMES)
    assert [row["figure"] for row in rows] == ["shifter_vddd_min", "shifter_delay"]
    assert [row["value"] for row in rows] == ["0.9", "31.5"]
    assert [row["unit"] for row in rows] == ["V", "ns"]
    assert rows[0]["limit"] == "at most 1.08"
    assert rows[0]["status"] == "met on the schematic"
    assert rows[1]["status"] == "missed on the schematic"


def test_missed_row_is_not_settled():
    rows = run.signoff_rows(read("crossings_table.md"), read("crossings_values.csv"), NAMES)
    assert [run.settled(row) for row in rows] == [True, False]


def test_swapped_values_fail():
    with pytest.raises(run.CrossingError):
        run.signoff_rows(read("crossings_table.md"), read("crossings_values_swapped.csv"), NAMES)


def test_not_measured_rows_are_kept_as_failures():
    rows = run.signoff_rows(read("crossings_table_not_measured.md"), read("crossings_values_empty.csv"), NAMES)
    assert [row["value"] for row in rows] == ["", ""]
    assert not any(run.settled(row) for row in rows)


def test_value_missing_from_values_fails():
    with pytest.raises(run.CrossingError):
        run.signoff_rows(read("crossings_table.md"), read("crossings_values_empty.csv"), NAMES)


@pytest.mark.parametrize("table", ["crossings_table_garbled.md", "crossings_table_unknown_row.md"])
def test_bad_table_fails(table):
    with pytest.raises(run.CrossingError):
        run.signoff_rows(read(table), read("crossings_values.csv"), NAMES)


def test_empty_table_fails():
    with pytest.raises(run.CrossingError):
        run.signoff_rows("", read("crossings_values.csv"), NAMES)


# figures that no row judges

def test_recorded_known_answer_and_missing_figure():
    rows = run.recorded_rows(read("crossings_shifter.log"), ["rise_ns", "fall_ns", "down_fall_ns"])
    assert [row["value"] for row in rows] == ["1.60145", "2.19913", ""]
    assert [run.settled(row) for row in rows] == [True, True, False]
    assert "missing" in rows[2]["status"]


def test_recorded_garbled_figure_fails():
    rows = run.recorded_rows(read("crossings_shifter_garbled.log"), ["rise_ns", "fall_ns"])
    assert run.settled(rows[0])
    assert not run.settled(rows[1])


def test_configuration_names_every_judged_row():
    for about in ("Slower edge of napix_shift_up into 0.5 pF, within half a clock",
                  "Integrator loop phase margin with the summing-line load, the lesser of the integrating and "
                  "auto-zero configurations"):
        assert about in NAMES
    assert NAMES["Slower edge of napix_shift_up into 0.5 pF, within half a clock"] == "shifter_delay"


# which cells a crossing table names as extracted

def test_drawn_cells_of_the_crossings():
    assert run.drawn_cells(run.CONFIG) == ["napix_tile", "napix_bias", "napix_vref", "napix_integrator", "napix_comparator",
                                         "napix_steer", "napix_shift_up", "napix_shift_down"]


def test_drawn_cells_through_an_include_known_answer():
    assert run.drawn_cells("tests/cases/crossings_cells.toml") == ["beta", "delta"]


def test_drawn_cells_from_a_library_layout():
    assert run.drawn_cells("tests/cases/crossings_cells_library.toml") == ["beta"]


def test_drawn_cells_garbled_configuration_fails():
    with pytest.raises(run.tomllib.TOMLDecodeError):
        run.drawn_cells("tests/cases/crossings_cells_garbled.toml")


def test_drawn_cells_missing_include_fails():
    with pytest.raises(OSError):
        run.drawn_cells("tests/cases/crossings_cells_missing_include.toml")


def test_drawn_cells_are_listed_in_words():
    assert run.listed(["napix_tile", "napix_bias", "napix_comparator"]) == "napix_tile, napix_bias and napix_comparator"
    assert run.listed(["napix_tile"]) == "napix_tile"
    assert run.listed([]) == "no block"


# which runs a crossing table makes

def test_jobs_put_whole_macro_runs_first_at_their_crossings_only():
    jobs = run.jobs_of(["pixel", "focus"], ["slow_cold", "slow_bcs"])
    assert jobs == [("focus", "slow_bcs"), ("pixel", "slow_cold"), ("pixel", "slow_bcs")]


def test_jobs_without_a_whole_macro_crossing_run_no_macro_bench():
    assert run.jobs_of(["linearity", "startup"], ["skew_sf"]) == [("startup", "skew_sf")]


def test_log_of_each_bench_kind():
    # command benches keep their printed figures in command.log, deck benches in run.log
    import tomllib
    root = pathlib.Path(run.__file__).resolve().parent.parent
    benches = {bench["name"]: bench for name in ("signoff/napix.toml", "crossings/napix_crossings.toml")
               for bench in tomllib.loads((root / name).read_text()).get("bench", [])}
    for name in list(run.MACRO_RECORDED) + list(run.RECORDED):
        expected = "command.log" if "command" in benches[name] else "run.log"
        assert run.log_name(name) == expected
