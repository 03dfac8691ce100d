"""The bias_tree tail bench on a stand-in whose itail_n is a known copy of iref."""

import os
from pathlib import Path

import pytest

import blockbench

DECKS = ("bias_tree_tail",)


def run(folder, cell):
    # The tail reference in the deck is the kit's diode and resistors, so the kit must be there.
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no kit models at {library}"
    code, values = blockbench.run(folder, "bias_tree_tail", cell, ["itail_ua"], lines=[f".lib {library} tt"],
                                  timeout=120)
    return code, values.get("itail_ua", [])


def stand_in(drop=None, **values):
    return blockbench.stand_in("bias_tree", drop, **values)


def meets_row(value):
    low, high = blockbench.row("bias_tree", "bias_tree_tail.itail_ua")
    return low <= value <= high


def test_known_tail_current(tmp_path):
    """A one-to-one copy of the 10 uA reference reads 10 uA and meets the row."""
    code, values = run(tmp_path, stand_in())
    assert code == 0
    assert values == [pytest.approx(10, rel=1e-3)]
    assert meets_row(values[0])


@pytest.mark.parametrize("gain", [0.5, 2])
def test_tail_off_by_a_factor_of_two_fails(tmp_path, gain):
    """Half and twice the reference read 5 and 20 uA, and both fail the row."""
    code, values = run(tmp_path, stand_in(dut_gain=gain))
    assert code == 0
    assert values == [pytest.approx(10*gain, rel=1e-3)]
    assert not meets_row(values[0])


def test_reversed_tail_fails(tmp_path):
    """A block that pulls current out of itail_n reads negative and fails the row."""
    code, values = run(tmp_path, stand_in(dut_gain=-1))
    assert code == 0
    assert values == [pytest.approx(-10, rel=1e-3)]
    assert not meets_row(values[0])


def test_open_output_fails(tmp_path):
    """With itail_n left open nothing reaches the tail reference, and the row fails."""
    code, values = run(tmp_path, stand_in(drop="fout"))
    assert code == 0
    assert values == [pytest.approx(0, abs=1e-3)]
    assert not meets_row(values[0])


def test_open_reference_input_stops_the_bench(tmp_path):
    """With iref open the reference source has nowhere to go, and ngspice prints no tail current."""
    code, values = run(tmp_path, stand_in(drop="rref"))
    assert code != 0
    assert values == []


def test_missing_cell_stops_the_bench(tmp_path):
    """With no cell ngspice exits non-zero and prints no tail current."""
    code, values = run(tmp_path, "* no cell")
    assert code != 0
    assert values == []
