"""The class-AB quiescent bench on a stand-in that sets a known output current through ideal output devices."""

import pytest

from blockbench import row, run, stand_in

DECKS = ("class_ab_quiescent",)


def quiescent(folder, cell):
    code, values = run(folder, "class_ab_quiescent", cell, ["iq_ua", "out_v"])
    return code, values.get("iq_ua", []), values.get("out_v", [])


def within_row(value):
    low, high = row("class_ab", "class_ab_quiescent.iq_ua")
    return low <= value <= high


def test_known_quiescent_current(tmp_path):
    """120 uA reads 120 uA in the PMOS and in the NMOS, with out servoed to mid-supply, and meets the row."""
    code, currents, out = quiescent(tmp_path, stand_in("class_ab"))
    assert code == 0
    assert currents == [pytest.approx(120, rel=1e-3), pytest.approx(120, rel=1e-3)]
    assert out == [pytest.approx(2.5, abs=0.05)]
    assert all(within_row(value) for value in currents)


@pytest.mark.parametrize("current, reading", [("40u", 40), ("400u", 400)])
def test_current_outside_the_row_fails(tmp_path, current, reading):
    """A third of 120 uA and over three times it read as such and fail the row."""
    code, currents, _ = quiescent(tmp_path, stand_in("class_ab", dut_iq=current))
    assert code == 0
    assert currents == [pytest.approx(reading, rel=1e-3)] * 2
    assert not any(within_row(value) for value in currents)


def test_reversed_gate_drive_fails(tmp_path):
    """A block that drives gate_n below vss leaves both output devices off, and the row fails."""
    code, currents, _ = quiescent(tmp_path, stand_in("class_ab", dut_sign=-1))
    assert code == 0
    assert currents == [pytest.approx(0, abs=0.01)] * 2
    assert not any(within_row(value) for value in currents)


def test_open_bias_input_stops_the_bench(tmp_path):
    """With iab_n open the operating point fails, and ngspice exits non-zero with no current."""
    code, currents, _ = quiescent(tmp_path, stand_in("class_ab", drop="riab_n"))
    assert code != 0
    assert currents == []


def test_missing_cell_stops_the_bench(tmp_path):
    """With no cell ngspice exits non-zero and prints no current."""
    code, currents, _ = quiescent(tmp_path, "* no cell")
    assert code != 0
    assert currents == []
