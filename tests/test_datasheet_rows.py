"""The datasheet's table writer, on rows and values whose worst cases are known."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("rows", ROOT / "doc" / "datasheet" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)


def table_lines(tmp_path, lines=None):
    results = CASES / "values.csv"
    if lines is not None:
        results = tmp_path / "values.csv"
        results.write_text("\n".join(lines) + "\n")
    text = rows.table([(CASES / "rows.toml", results)])
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()[2:]}


def test_worst_of_a_lower_bound(tmp_path):
    line = table_lines(tmp_path)["Unity-gain bandwidth"]
    assert line[3:7] == ["4", "2.5", "slow temp=125", "0.5"]
    assert line[7] == "core extracted, other blocks schematic |"


def test_unmet_stretch_row(tmp_path):
    line = table_lines(tmp_path)["Noise at 10 Hz (stretch), not met"]
    assert line[4:7] == ["390", "slow temp=125", "-90"]


def test_both_bounds_take_the_nearer_limit(tmp_path):
    line = table_lines(tmp_path)["Output quiescent current"]
    assert line[1] == "at least 50, at most 400"
    assert line[4:7] == ["55", "slow temp=-40", "5"]


@pytest.mark.parametrize("order", [1, -1])
def test_either_order(tmp_path, order):
    lines = (CASES / "values.csv").read_text().splitlines()
    line = table_lines(tmp_path, [lines[0]] + lines[1:][::order])["Output quiescent current"]
    assert line[4:7] == ["55", "slow temp=-40", "5"]


def test_command_row_names_its_own_corners(tmp_path):
    line = table_lines(tmp_path)["Hold slack"]
    assert line[5] == "worse of the slow and fast Liberty corners"
    assert line[7] == "routed register, OpenROAD |"


def test_values_missing(tmp_path):
    with pytest.raises(rows.RowError, match="missing"):
        rows.table([(CASES / "rows.toml", tmp_path / "none.csv")])


def test_value_garbled(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    lines[2] = "bandwidth,slow temp=125,2.5x,MHz,schematic"
    with pytest.raises(rows.RowError, match="not a number"):
        table_lines(tmp_path, lines)


def test_row_without_values(tmp_path):
    lines = [line for line in (CASES / "values.csv").read_text().splitlines() if not line.startswith("hold,")]
    with pytest.raises(rows.RowError, match="no value of row hold"):
        table_lines(tmp_path, lines)


def test_wrong_columns(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    lines[0] = "row,where,value"
    with pytest.raises(rows.RowError, match="columns"):
        table_lines(tmp_path, lines)


LEAVES = ["bias_tree", "input_n", "input_p", "summing_stage", "class_ab", "output_stage", "level_shifter",
          "mode_switches"]
LOOP = {"loop": {"deck": "benches/loop.sp"}}


@pytest.mark.parametrize("layouts, leaves, said", [
    (set(LEAVES), LEAVES, "every leaf extracted, wiring between blocks estimated"),
    ({"input_n", "input_p", "summing_stage"}, LEAVES, "core extracted, other blocks schematic"),
    (set(), LEAVES, "schematic"),
    ({"courail"}, ["courail"], "extracted macro"),
])
def test_source_of_a_whole_amplifier_row(layouts, leaves, said):
    assert rows.source({"figure": "loop.ugbw_mhz"}, LOOP, layouts, leaves) == said

