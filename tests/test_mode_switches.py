"""The disabled-tail bench of mode_switches on a stand-in switch of known resistance."""

import pytest

from blockbench import row, run, stand_in

DECKS = ("mode_switches_tail",)


def share(folder, cell):
    code, values = run(folder, "mode_switches_tail", cell, ["disabled_tail_pct", "diode_on_ua"])
    return code, values.get("disabled_tail_pct", []), values.get("diode_on_ua", [])


def row_max():
    return row("mode_switches", "mode_switches_tail.disabled_tail_pct")[1]


def test_known_share(tmp_path):
    """A 1 kOhm switch beside a 199 kOhm diode leaves the diode 0.5 % of the 10 uA, which meets the row."""
    code, values, normal = share(tmp_path, stand_in("mode_switches"))
    assert code == 0
    assert values == [pytest.approx(0.5, rel=1e-3)]
    assert normal == [pytest.approx(10, rel=1e-3)]
    assert values[0] <= row_max()


def test_weak_switch_fails(tmp_path):
    """A 4 kOhm switch leaves 4/203 of the current, 1.97 %, over the row."""
    code, values, _ = share(tmp_path, stand_in("mode_switches", switch_r="4k"))
    assert code == 0
    assert values == [pytest.approx(400 / 203, rel=1e-3)]
    assert values[0] > row_max()


def test_swapped_controls_fail(tmp_path):
    """A decode that reads n_off_h and n_off_hb the wrong way round kills the normal copy instead, and the share
    reads 200 times normal."""
    code, values, normal = share(tmp_path, stand_in("mode_switches", switch_swapped=1))
    assert code == 0
    assert values == [pytest.approx(20000, rel=1e-3)]
    assert normal == [pytest.approx(0.05, rel=1e-3)]
    assert values[0] > row_max()


def test_missing_switch_fails(tmp_path):
    """With no tail switch the disabled copy keeps its whole current."""
    code, values, _ = share(tmp_path, stand_in("mode_switches", drop="bswitch"))
    assert code == 0
    assert values == [pytest.approx(100, rel=1e-3)]
    assert values[0] > row_max()


def test_missing_cell_stops_the_bench(tmp_path):
    """With no cell ngspice exits non-zero and prints no share."""
    code, values, _ = share(tmp_path, "* no cell")
    assert code != 0
    assert values == []
