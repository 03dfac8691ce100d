"""The output stage's Miller bench on two ideal capacitors whose values are known."""

import pytest

from blockbench import row, run, stand_in

DECKS = ("output_stage_miller",)
FIGURE = "output_stage_miller.miller_pf"


def miller(folder, cell):
    code, values = run(folder, "output_stage_miller", cell, ["miller_pf"])
    return code, values.get("miller_pf", [])


def within_row(value):
    low, high = row("output_stage", FIGURE)
    return low <= value <= high


def test_known_capacitance(tmp_path):
    """11 pF on each side reads 11 pF twice, CCp first, and meets the row."""
    code, values = miller(tmp_path, stand_in("output_stage"))
    assert code == 0
    assert values == [pytest.approx(11, rel=1e-3), pytest.approx(11, rel=1e-3)]
    assert all(within_row(value) for value in values)


def test_each_capacitor_is_read_apart(tmp_path):
    """With CCn at half its value the second reading halves and fails the row, and CCp's does not move."""
    code, values = miller(tmp_path, stand_in("output_stage", dut_ccn="5.5p"))
    assert code == 0
    assert values == [pytest.approx(11, rel=1e-3), pytest.approx(5.5, rel=1e-3)]
    assert not within_row(values[1])


def test_ground_capacitance_is_not_counted(tmp_path):
    """1 pF from each folding node to ground leaves both readings at 11 pF."""
    code, values = miller(tmp_path, stand_in("output_stage", dut_ground="1p"))
    assert code == 0
    assert values == [pytest.approx(11, rel=1e-3), pytest.approx(11, rel=1e-3)]


def test_plate_on_the_wrong_net_fails(tmp_path):
    """CCp taken to vss instead of out carries no current from out, so its reading falls to nothing."""
    cell = stand_in("output_stage").replace("ccp fold_top_b out", "ccp fold_top_b vss")
    code, values = miller(tmp_path, cell)
    assert code == 0
    assert values[0] == pytest.approx(0, abs=1e-3)
    assert not within_row(values[0])


def test_missing_capacitor_fails(tmp_path):
    """With CCn left out only the ground capacitance is at fold_bot_b, and its reading fails the row."""
    code, values = miller(tmp_path, stand_in("output_stage", drop="ccn"))
    assert code == 0
    assert values[1] == pytest.approx(0, abs=1e-3)
    assert not within_row(values[1])


def test_missing_cell_stops_the_bench(tmp_path):
    """With no cell ngspice exits non-zero and prints no capacitance."""
    code, values = miller(tmp_path, "* no cell")
    assert code != 0
    assert values == []
