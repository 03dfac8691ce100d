"""The summing_stage bias bench on a stand-in whose currents and folding-node voltages are known."""

import os
from pathlib import Path

import pytest

import blockbench

DECKS = ("summing_stage_bias",)
FIGURES = ["branch_ua", "servo_ua", "fold_top_a_v", "fold_top_b_v", "fold_bot_a_v", "fold_bot_b_v"]


def stand_in(drop=None, **values):
    return blockbench.stand_in("summing_stage", drop, **values)


def run(folder, cell):
    """Run the deck with the cell after the kit's models, as signoff does."""
    # The bias replicas and the class-AB devices in the deck are the kit's, so the kit must be there.
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no kit models at {library}"
    return blockbench.run(folder, "summing_stage_bias", cell, FIGURES, lines=[f".lib {library} tt"], timeout=120)


def row():
    return blockbench.row("summing_stage", "summing_stage_bias.branch_ua")


def meets_row(value):
    low, high = row()
    return low <= value <= high


def test_known_branch_and_folding_nodes(tmp_path):
    """110 uA sources against 50 uA pair currents leave 60 uA, and each folding node reads its own voltage."""
    code, values = run(tmp_path, stand_in())
    assert code == 0
    assert values["branch_ua"] == [pytest.approx(60, rel=1e-3)]
    assert values["servo_ua"] == [pytest.approx(0, abs=0.01)]
    assert values["fold_top_a_v"] == [pytest.approx(4.60, abs=1e-4)]
    assert values["fold_top_b_v"] == [pytest.approx(4.57, abs=1e-4)]
    assert values["fold_bot_a_v"] == [pytest.approx(0.41, abs=1e-4)]
    assert values["fold_bot_b_v"] == [pytest.approx(0.44, abs=1e-4)]
    assert meets_row(values["branch_ua"][0])


@pytest.mark.parametrize("top, bottom, servo", [("114u", "106u", 4), ("106u", "114u", -4)])
def test_unbalanced_stage(tmp_path, top, bottom, servo):
    """Sources 8 uA apart: the servo moves each pair current by half the difference, and the branch reads 60 uA."""
    code, values = run(tmp_path, stand_in(dut_top=top, dut_bottom=bottom))
    assert code == 0
    assert values["branch_ua"] == [pytest.approx(60, rel=1e-3)]
    assert values["servo_ua"] == [pytest.approx(servo, rel=1e-2)]


@pytest.mark.parametrize("current, branch", [("94u", 44), ("130u", 80)])
def test_branch_outside_the_row_fails(tmp_path, current, branch):
    """44 uA and 80 uA down the branch read as such and fail the row."""
    code, values = run(tmp_path, stand_in(dut_top=current, dut_bottom=current))
    assert code == 0
    assert values["branch_ua"] == [pytest.approx(branch, rel=1e-3)]
    assert not meets_row(values["branch_ua"][0])


def test_reversed_branch_fails(tmp_path):
    """A block that pushes current up the b branch reads negative and fails the row.

    The class-AB devices cannot carry the current backwards, so the stand-in pulls gate_p below ground and the
    reading is only known to be below zero.
    """
    code, values = run(tmp_path, stand_in(dut_sign=-1))
    assert code == 0
    (branch,) = values["branch_ua"]
    assert branch < -10
    assert not meets_row(branch)


def test_missing_output_fails(tmp_path):
    """With gate_p left open nothing comes down the branch, and the row fails."""
    code, values = run(tmp_path, stand_in(drop="fcas_p"))
    assert code == 0
    assert values["branch_ua"] == [pytest.approx(0, abs=0.01)]
    assert not meets_row(values["branch_ua"][0])


def test_missing_cell_stops_the_bench(tmp_path):
    """With no cell ngspice exits non-zero and prints no figure."""
    code, values = run(tmp_path, "* no cell")
    assert code != 0
    assert values == {}
