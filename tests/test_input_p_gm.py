"""The input_p Gm bench on an ideal transconductor whose Gm is known."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "input_p_gm.sp"
STAND_IN = Path(__file__).resolve().parent / "cases" / "input_p.spice"

# start-up file as signoff writes it for the kit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def stand_in(drop=None, **values):
    text = STAND_IN.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param {key}=)\S+$", rf"\g<1>{value}", text)
        assert count == 1, f"stand-in has no parameter {key}"
    if drop:
        text, count = re.subn(rf"(?m)^{drop}\b.*\n", "", text)
        assert count == 1, f"stand-in has no card {drop}"
    return text


def run(folder, cell):
    """Run the deck with the cell after its title, as signoff does with the real one."""
    title, body = DECK.read_text().split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text("\n".join([title, ".param vdd=5.0 vdd_logic=1.8", ".temp 27", cell, body]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=60)
    log = done.stdout + done.stderr
    values = [float(match) for match in re.findall(r"(?m)^gm_us = (\S+)$", log)]
    return done.returncode, values


def row_min():
    rows = tomllib.loads((ROOT / "signoff" / "input_p.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["figure"] == "input_p_gm.gm_us"]
    return row["min"]


def test_known_transconductance(tmp_path):
    """300 uS reads 300 uS and meets the row."""
    code, values = run(tmp_path, stand_in(dut_gm="300u"))
    assert code == 0
    assert values == [pytest.approx(300, rel=1e-3)]
    assert values[0] >= row_min()


def test_half_transconductance_fails(tmp_path):
    """150 uS reads 150 uS, below the row."""
    code, values = run(tmp_path, stand_in(dut_gm="150u"))
    assert code == 0
    assert values == [pytest.approx(150, rel=1e-3)]
    assert values[0] < row_min()


def test_read_at_the_pins(tmp_path):
    """A 200 Ohm input resistance takes a third of the drive across the 50 Ohm sources, and Gm still reads 300 uS."""
    code, values = run(tmp_path, stand_in(dut_gm="300u", dut_rin="200"))
    assert code == 0
    assert values == [pytest.approx(300, rel=1e-3)]


def test_swapped_outputs_fail(tmp_path):
    """With fold_bot_a and fold_bot_b exchanged Gm reads negative and fails the row."""
    code, values = run(tmp_path, stand_in(dut_gm="-300u"))
    assert code == 0
    assert values == [pytest.approx(-300, rel=1e-3)]
    assert values[0] < row_min()


def test_missing_output_fails(tmp_path):
    """With fold_bot_b open only half the signal current is seen, and the row fails."""
    code, values = run(tmp_path, stand_in(drop="bfold_b", dut_gm="300u"))
    assert code == 0
    assert values == [pytest.approx(150, rel=1e-3)]
    assert values[0] < row_min()


def test_missing_cell_stops_the_bench(tmp_path):
    """With no cell ngspice exits non-zero and prints no Gm."""
    code, values = run(tmp_path, "* no cell")
    assert code != 0
    assert values == []
