"""The normal-mode offset deck on the behavioural stand-in, whose pair offsets and ranges are known."""

import pytest

from test_benches import courail, run_bench

DECKS = ["offset_normal"]


@pytest.mark.parametrize("pmos, nmos", [("1.7m", "-0.6m"), ("-0.6m", "1.7m")])
def test_offset_at_each_level(tmp_path, pmos, nmos):
    """At 0.5 V only the PMOS pair works and at vdd - 0.5 V only the NMOS pair, so each level reads its own
    pair's offset, with its sign, in mV. A deck left in a test mode loses one level and prints no figure for it."""
    run = run_bench(tmp_path, "offset_normal", courail(dut_vos_p=pmos, dut_vos_n=nmos))
    assert run.returncode == 0, run.tail()
    assert run.figure("offset_low_mv") == pytest.approx(float(pmos[:-1]), abs=0.01)
    assert run.figure("offset_high_mv") == pytest.approx(float(nmos[:-1]), abs=0.01)


@pytest.mark.parametrize("vdd", [4.5, 5.0, 5.5])
def test_levels_follow_the_supply(tmp_path, vdd):
    """A gain of 1000 leaves out - in = -in/1001, which puts the input at 0.5 V and at vdd - 0.5 V at each
    corner's supply."""
    run = run_bench(tmp_path, "offset_normal", courail(dut_gain=1000), vdd=vdd)
    assert run.figure("offset_low_mv") == pytest.approx(-500 / 1001, abs=0.01)
    assert run.figure("offset_high_mv") == pytest.approx(-(vdd - 0.5) * 1000 / 1001, abs=0.01)


def test_missing_cell_stops_the_bench(tmp_path):
    """With no cell to include, ngspice exits non-zero and prints neither figure."""
    run = run_bench(tmp_path, "offset_normal", "* no cell")
    assert run.returncode != 0
    assert run.figures("offset_low_mv") == []
    assert run.figures("offset_high_mv") == []


def test_output_missing(tmp_path):
    """An open output prints neither offset. The rows are sigmas over samples, which the same wrong value in
    every sample would pass."""
    run = run_bench(tmp_path, "offset_normal", courail(dut_rout="1T"))
    assert run.figures("offset_low_mv") == []
    assert run.figures("offset_high_mv") == []
