"""Tests of the bias generator's unit maps"""
import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bias():
    os.environ.setdefault("KLAYOUT_PATH", str(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                              / "ihp-sg13g2" / "libs.tech" / "klayout"))
    spec = importlib.util.spec_from_file_location("napix_bias_layout", ROOT / "layout" / "napix_bias.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def mismatches(letters):
    """Places whose letter differs from the one turned about the centre."""
    rows, columns = len(letters), len(letters[0])
    return {(row, column, letters[row][column], letters[rows - 1 - row][columns - 1 - column])
            for row in range(rows) for column in range(columns)
            if letters[row][column] != letters[rows - 1 - row][columns - 1 - column]}


@pytest.mark.parametrize("name", ["MIRROR_MAP", "CASCODE_MAP"])
def test_map_is_point_symmetric(bias, name):
    letters = getattr(bias, name)
    print(f"checking {name}")
    assert len({len(line) for line in letters}) == 1
    assert len(letters) % 2 == 1 and len(letters[0]) % 2 == 1
    assert letters[len(letters) // 2][len(letters[0]) // 2] == "P"
    assert {(first, second) for _, _, first, second in mismatches(letters)} == {("d", ","), (",", "d")}


def test_mismatches_finds_a_slip():
    assert mismatches(["RDR", "TPT", "RDR"]) == set()
    assert mismatches(["RDR", "TPV", "RDR"]) == {(1, 2, "V", "T"), (1, 0, "T", "V")}
    assert mismatches(["RDR", "TPT", "RRD"]) == {(0, 0, "R", "D"), (0, 1, "D", "R"), (2, 1, "R", "D"),
                                                 (2, 2, "D", "R")}
