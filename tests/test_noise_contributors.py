"""The noise bench's per-device breakdown, on runs whose contributions are known."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import test_benches

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_contributors.py"
CASE = Path(__file__).resolve().parent / "cases" / "noise_run"

NFET = "msky130_fd_pr__nfet_g5v0d10v5"
ROW = re.compile(r"^(\S+(?: \S+)*?)\s{2,}(\d+)\s+([-\d.]+)\s+([\d.]+)%\s+([\d.]+)%\s+([-\d.]+)\s+([\d.]+)%\s+([\d.]+)%$")


def noise_file(gain, devices):
    """'print all' text of one noise point: devices is {element name: (total, flicker)} at the output, V/rtHz."""
    lines = ["frequency = 1.0000000000e+01"]
    total = 0.0
    for name, (value, flicker) in devices.items():
        if name.startswith("onoise.m."):
            lines += [f"{name} = {value:.10e}", f"{name}.1overf = {flicker:.10e}",
                      f"{name}.id = {math.sqrt(max(value ** 2 - flicker ** 2, 0)):.10e}"]
        else:
            lines += [f"{name} = {value:.10e}", f"{name}_1overf = {flicker:.10e}",
                      f"{name}_thermal = {math.sqrt(max(value ** 2 - flicker ** 2, 0)):.10e}"]
        total += value ** 2
    lines.insert(1, f"inoise_spectrum = {math.sqrt(total) / gain:.10e}")
    lines.append(f"onoise_spectrum = {math.sqrt(total):.10e}")
    return "\n".join(lines) + "\n"


def finger(number):
    return f"onoise.m.xdut.xin_n.x{number}.{NFET}"


# 10 Hz: M1a's fingers 3 and 4 nV (5 nV together), M1b 6 nV, Rsa's body 12 and head 5 nV (13 nV), the tail
# device 1 nV and the top cell's resistor 2 nV; all flicker but the resistors
LOW = {finger(1): (3e-9, 3e-9), finger(2): (4e-9, 4e-9), finger(3): (6e-9, 6e-9),
       "onoise_r.xdut.xin_n.x4.x0.rbody": (12e-9, 0.0), "onoise_r.xdut.xin_n.x4.x0.rhead": (5e-9, 0.0),
       finger(5): (1e-9, 1e-9), "onoise_r.xdut.rw": (2e-9, 0.0)}
# 10 kHz: the order of M1a and M1b swapped, half of M1b's power flicker
HIGH = {finger(1): (0.6e-9, 0.3e-9), finger(2): (0.8e-9, 0.4e-9), finger(3): (0.4e-9, math.sqrt(0.08) * 1e-9),
        "onoise_r.xdut.xin_n.x4.x0.rbody": (1.2e-9, 0.0), "onoise_r.xdut.xin_n.x4.x0.rhead": (0.5e-9, 0.0),
        finger(5): (0.1e-9, 0.1e-9), "onoise_r.xdut.rw": (0.2e-9, 0.0)}


def run_folder(tmp_path, low=LOW, high=HIGH, gain=2.0):
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    for name in ("cells.spice", "run.sp"):
        shutil.copyfile(CASE / name, folder / name)
    (folder / "noise_10hz.txt").write_text(noise_file(gain, low))
    (folder / "noise_10khz.txt").write_text(noise_file(gain, high))
    return folder


def run(folder, netlist=CASE / "netlist"):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(netlist)], capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout, done.stderr


def rows(text):
    """[(device, parts, 10 Hz nV, share, flicker share, 10 kHz nV, share, flicker share)] in printed order."""
    found = []
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            found.append((match[1], int(match[2]), *(float(match[n]) for n in range(3, 9))))
    return found


def test_fingers_join_and_take_their_schematic_names(tmp_path):
    """Two fingers with the same nets, one turned round, are M1a; the figures are divided by a gain of 2."""
    code, out, err = run(run_folder(tmp_path))
    assert code == 0, err
    table = {row[0]: row for row in rows(out)}
    assert set(table) == {"xin_n.xm1a", "xin_n.xm1b", "xin_n.xrsa", "xin_n nfet_g5v0d10v5 tail/vss tail vss", "rw"}
    low_total = 3 ** 2 + 4 ** 2 + 6 ** 2 + 12 ** 2 + 5 ** 2 + 1 + 2 ** 2
    high_total = 0.6 ** 2 + 0.8 ** 2 + 0.4 ** 2 + 1.2 ** 2 + 0.5 ** 2 + 0.1 ** 2 + 0.2 ** 2
    m1a = table["xin_n.xm1a"]
    assert m1a[1] == 2
    assert m1a[2] == pytest.approx(2.5, abs=1e-3)
    assert m1a[3] == pytest.approx(100 * 25 / low_total, abs=0.05)
    assert m1a[4] == pytest.approx(100, abs=0.05)
    assert m1a[5] == pytest.approx(0.5, abs=1e-3)
    assert m1a[6] == pytest.approx(100 * 1.0 / high_total, abs=0.05)
    assert m1a[7] == pytest.approx(25, abs=0.05)
    rsa = table["xin_n.xrsa"]
    assert rsa[1] == 1
    assert rsa[2] == pytest.approx(6.5, abs=1e-3)
    assert rsa[4] == 0
    assert table["xin_n.xm1b"][7] == pytest.approx(50, abs=0.05)


def test_order_follows_the_10hz_power_either_way(tmp_path):
    """M1a above M1b when it is larger at 10 Hz, below it when the two are swapped."""
    code, out, _ = run(run_folder(tmp_path))
    assert code == 0
    order = [row[0] for row in rows(out)]
    assert order.index("xin_n.xm1b") < order.index("xin_n.xm1a")
    swapped = dict(LOW)
    swapped[finger(3)] = (4e-9, 4e-9)
    swapped[finger(1)], swapped[finger(2)] = (9e-9, 9e-9), (12e-9, 12e-9)
    code, out, _ = run(run_folder(tmp_path / "swapped", low=swapped))
    assert code == 0
    order = [row[0] for row in rows(out)]
    assert order.index("xin_n.xm1a") < order.index("xin_n.xm1b")
    assert order[0] == "xin_n.xm1a"


def test_unnamed_without_the_schematic(tmp_path):
    """With no schematic netlist, a device is named by its block, model and nets."""
    code, out, _ = run(run_folder(tmp_path), netlist=tmp_path / "none")
    assert code == 0
    names = [row[0] for row in rows(out)]
    assert "xin_n nfet_g5v0d10v5 fold_top_a/sa inn vss" in names


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "stranger", "no_total"])
def test_damaged_runs_fail(tmp_path, damage):
    folder = run_folder(tmp_path)
    low = folder / "noise_10hz.txt"
    if damage == "missing":
        low.unlink()
    elif damage == "garbled":
        low.write_text(low.read_text().replace("= 3.0000000000e-09", "= three", 1))
    elif damage == "short":
        # a contribution gone: the rest no longer add up to the printed total
        low.write_text("".join(line + "\n" for line in low.read_text().splitlines() if "x4.x0.rbody" not in line))
    elif damage == "stranger":
        low.write_text(low.read_text() + f"onoise.m.xdut.xnone.x1.{NFET} = 1e-30\n")
    elif damage == "no_total":
        low.write_text(re.sub(r"(?m)^inoise_spectrum.*\n", "", low.read_text()))
    code, out, err = run(folder)
    assert code == 1
    assert "noise_contributors:" in err
    assert rows(out) == []


def test_noise_bench_end_to_end(tmp_path):
    """The deck on the stand-in, then the script: 24 kOhm in series and 2 MOhm behind a 100 Hz pole at 27 C."""
    cell = test_benches.courail(dut_rnoise="24k", dut_rlow="2Meg", dut_low_corner=100)
    folder = tmp_path / "bench"
    result = test_benches.run_bench(folder, "noise", cell, input_side=0)
    assert result.returncode == 0
    shutil.copyfile(folder / "bench.sp", folder / "run.sp")
    (folder / "cells.spice").write_text("")
    code, out, err = run(folder)
    assert code == 0, err
    table = {row[0]: row for row in rows(out)}
    for frequency, column in ((10, 2), (1e4, 5)):
        low = 2e6 / (1 + (frequency / 100) ** 2)
        assert table["rlow"][column] == pytest.approx(test_benches.thermal_nv(low), rel=0.005)
        assert table["rnoise"][column] == pytest.approx(test_benches.thermal_nv(24e3), rel=0.005)
        assert table["rlow"][column + 1] == pytest.approx(100 * low / (low + 24e3), abs=0.2)
    assert [row[0] for row in rows(out)][:2] == ["rlow", "rnoise"]
