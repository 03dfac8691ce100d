"""The Gm benches of the two input pairs on ideal transconductors whose Gm is known."""

import pytest

from blockbench import row, run, stand_in

DECKS = ("input_n_gm", "input_p_gm")
PAIRS = ["input_n", "input_p"]


def gm(folder, pair, cell):
    code, values = run(folder, f"{pair}_gm", cell, ["gm_us"])
    return code, values.get("gm_us", [])


def row_min(pair):
    return row(pair, f"{pair}_gm.gm_us")[0]


@pytest.mark.parametrize("pair", PAIRS)
def test_known_transconductance(tmp_path, pair):
    """400 uS reads 400 uS and meets the row."""
    code, values = gm(tmp_path, pair, stand_in(pair, dut_gm="400u"))
    assert code == 0
    assert values == [pytest.approx(400, rel=1e-3)]
    assert values[0] >= row_min(pair)


@pytest.mark.parametrize("pair", PAIRS)
def test_half_transconductance_fails(tmp_path, pair):
    """200 uS reads 200 uS, below the row."""
    code, values = gm(tmp_path, pair, stand_in(pair, dut_gm="200u"))
    assert code == 0
    assert values == [pytest.approx(200, rel=1e-3)]
    assert values[0] < row_min(pair)


@pytest.mark.parametrize("pair", PAIRS)
def test_read_at_the_pins(tmp_path, pair):
    """A 200 Ohm input resistance takes a third of the drive across the 50 Ohm sources, and Gm still reads 400 uS."""
    code, values = gm(tmp_path, pair, stand_in(pair, dut_gm="400u", dut_rin="200"))
    assert code == 0
    assert values == [pytest.approx(400, rel=1e-3)]


@pytest.mark.parametrize("pair", PAIRS)
def test_swapped_outputs_fail(tmp_path, pair):
    """With the two folding nodes exchanged Gm reads negative and fails the row."""
    code, values = gm(tmp_path, pair, stand_in(pair, dut_gm="-400u"))
    assert code == 0
    assert values == [pytest.approx(-400, rel=1e-3)]
    assert values[0] < row_min(pair)


@pytest.mark.parametrize("pair", PAIRS)
def test_missing_output_fails(tmp_path, pair):
    """With the b folding node open only half the signal current is seen, and the row fails."""
    code, values = gm(tmp_path, pair, stand_in(pair, drop="bfold_b", dut_gm="400u"))
    assert code == 0
    assert values == [pytest.approx(200, rel=1e-3)]
    assert values[0] < row_min(pair)


@pytest.mark.parametrize("pair", PAIRS)
def test_missing_cell_stops_the_bench(tmp_path, pair):
    """With no cell ngspice exits non-zero and prints no Gm."""
    code, values = gm(tmp_path, pair, "* no cell")
    assert code != 0
    assert values == []
