"""The summing_stage bias bench on a stand-in whose currents and folding-node voltages are known."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "summing_stage_bias.sp"
STAND_IN = Path(__file__).resolve().parent / "cases" / "summing_stage.spice"
FIGURES = ["branch_ua", "servo_ua", "fold_top_a_v", "fold_top_b_v", "fold_bot_a_v", "fold_bot_b_v"]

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
    """Run the deck at typical, 5 V, 27 C with the cell after the kit's models, as signoff does."""
    # The bias replicas and the class-AB devices in the deck are the kit's, so the kit must be there.
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no kit models at {library}"
    title, body = DECK.read_text().split("\n", 1)
    header = [title, f".lib {library} tt", ".param vdd=5.0 vdd_logic=1.8", ".temp 27", cell]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text("\n".join(header + [body]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", log)
        if found:
            values[name] = [float(value) for value in found]
    return done.returncode, values


def row():
    rows = tomllib.loads((ROOT / "signoff" / "summing_stage.toml").read_text())["spec"]
    (found,) = [row for row in rows if row["figure"] == "summing_stage_bias.branch_ua"]
    return found["min"], found["max"]


def meets_row(value):
    low, high = row()
    return low <= value <= high


def test_known_branch_and_folding_nodes(tmp_path):
    """70 uA sources against 50 uA pair currents leave 20 uA, and each folding node reads its own voltage."""
    code, values = run(tmp_path, stand_in())
    assert code == 0
    assert values["branch_ua"] == [pytest.approx(20, rel=1e-3)]
    assert values["servo_ua"] == [pytest.approx(0, abs=0.01)]
    assert values["fold_top_a_v"] == [pytest.approx(4.60, abs=1e-4)]
    assert values["fold_top_b_v"] == [pytest.approx(4.57, abs=1e-4)]
    assert values["fold_bot_a_v"] == [pytest.approx(0.41, abs=1e-4)]
    assert values["fold_bot_b_v"] == [pytest.approx(0.44, abs=1e-4)]
    assert meets_row(values["branch_ua"][0])


@pytest.mark.parametrize("top, bottom, servo", [("74u", "66u", 4), ("66u", "74u", -4)])
def test_unbalanced_stage(tmp_path, top, bottom, servo):
    """Sources 8 uA apart: the servo moves each pair current by half the difference, and the branch reads 20 uA."""
    code, values = run(tmp_path, stand_in(dut_top=top, dut_bottom=bottom))
    assert code == 0
    assert values["branch_ua"] == [pytest.approx(20, rel=1e-3)]
    assert values["servo_ua"] == [pytest.approx(servo, rel=1e-2)]


@pytest.mark.parametrize("current, branch", [("62u", 12), ("80u", 30)])
def test_branch_outside_the_row_fails(tmp_path, current, branch):
    """12 uA and 30 uA down the branch read as such and fail the row."""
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
