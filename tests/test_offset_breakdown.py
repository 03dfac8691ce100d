"""The offset breakdown on a stand-in whose threshold and resistor terms are known."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "attempts" / "offset_breakdown.py"
CASE = Path(__file__).resolve().parent / "cases" / "offset_breakdown.sp"

# the kit's matching constants for nfet_g5v0d10v5 and res_high_po (body and head)
VT_CONSTANT = 8.2e-3
BODY_CONSTANT = 2.06e-2
HEAD_CONSTANT = 6.3e-2
ROW = re.compile(r"^\| (\S+) \| (\S+) \| (Vt|R) \| ([\d.]+) (?:mV|%) \| ([-+\d.]+) mV/(?:mV|%) \| ([-+\d.]+) \| "
                 r"([\d.]+) % \|$")
TOTAL = re.compile(r"^\| Root-sum-square \| \| \| \| \| ([\d.]+) \| 100 % \|$")


def run(tmp_path, deck_text=None, figures=("sum_mv",)):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text if deck_text is not None else CASE.read_text())
    done = subprocess.run([sys.executable, str(SCRIPT), str(deck), *figures, "--work", str(tmp_path / "runs"),
                           "--jobs", "2"], capture_output=True, text=True, timeout=120, env=dict(os.environ))
    return done.returncode, done.stdout, done.stderr


def tables(text):
    """{figure: ([(device, varies, sigma, sensitivity, contribution, share)], root-sum-square)}."""
    found, current = {}, None
    for line in text.splitlines():
        if match := re.match(r"^(\w+): nominal ", line):
            current = found.setdefault(match[1], ([], None))
        elif match := ROW.match(line):
            current[0].append((match[1], match[3], *(float(match[n]) for n in range(4, 8))))
        elif match := TOTAL.match(line):
            found[next(reversed(found))] = (current[0], float(match[1]))
    return found


def nominal(tmp_path, name):
    return float(re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", (tmp_path / "runs" / "nominal.log").read_text())[-1])


def resistor_sigma_pct(tmp_path):
    """The kit's sigma of xr1 in percent, from its body and head in the nominal run."""
    body = nominal(tmp_path, "@r.xr1.rbody[resistance]")
    head = nominal(tmp_path, "@r.xr1.rhead[resistance]")
    width, length = 2.85, 12.33
    spread = math.hypot(body * BODY_CONSTANT / math.sqrt(width * length), head * HEAD_CONSTANT / math.sqrt(width))
    return 100 * spread / (body + head)


def with_current(current):
    text, count = re.subn(r"(?m)^\.param ir=\S+$", f".param ir={current}", CASE.read_text())
    assert count == 1
    return text


def test_threshold_leads_at_low_current(tmp_path):
    """At 100 uA the 2 um by 2 um NMOS leads: 4.1 mV of threshold, moving the gate one to one within 3 %."""
    code, out, err = run(tmp_path, figures=("gate_mv", "resistor_mv", "sum_mv"))
    assert code == 0, err
    found = tables(out)
    (first, second), total = found["sum_mv"]
    assert first[:2] == ("m1", "Vt") and second[:2] == ("r1", "R")
    assert first[2] == pytest.approx(VT_CONSTANT * 1e3 / 2, abs=1e-3)
    assert first[3] == pytest.approx(1.0, abs=0.03)

    # The resistor's voltage is exactly 1 % of itself per percent of resistance.
    assert second[2] == pytest.approx(resistor_sigma_pct(tmp_path), abs=1e-3)
    assert second[3] == pytest.approx(nominal(tmp_path, "resistor_mv") / 100, rel=1e-4)
    assert second[4] == pytest.approx(second[2] * second[3], rel=1e-3)
    assert total == pytest.approx(math.hypot(first[4], second[4]), abs=1e-3)
    assert first[5] + second[5] == pytest.approx(100, abs=0.2)

    # Each of the other figures sees its own device alone.
    assert [row[:2] for row in found["gate_mv"][0]] == [("m1", "Vt"), ("r1", "R")]
    assert found["gate_mv"][0][1][4] == pytest.approx(0, abs=1e-4)
    assert [row[:2] for row in found["resistor_mv"][0]] == [("r1", "R"), ("m1", "Vt")]
    assert found["resistor_mv"][0][1][4] == pytest.approx(0, abs=1e-4)


def test_resistor_leads_at_high_current(tmp_path):
    """At 2 mA the resistor's term is about 13 mV, three times the threshold's, and comes first."""
    code, out, err = run(tmp_path, with_current("2m"))
    assert code == 0, err
    (first, second), total = tables(out)["sum_mv"]
    assert first[:2] == ("r1", "R") and second[:2] == ("m1", "Vt")
    assert first[3] == pytest.approx(nominal(tmp_path, "resistor_mv") / 100, rel=1e-4)
    assert first[4] == pytest.approx(resistor_sigma_pct(tmp_path) * first[3], rel=1e-3)
    assert second[4] == pytest.approx(VT_CONSTANT * 1e3 / 2, rel=0.03)
    assert first[5] > 85
    assert total == pytest.approx(math.hypot(first[4], second[4]), abs=1e-3)


def test_figure_never_printed_fails(tmp_path):
    code, out, err = run(tmp_path, figures=("offset_mv",))
    assert code != 0
    assert "no figure offset_mv" in err


def test_garbled_width_fails(tmp_path):
    text, count = re.subn(r"(?m)^(xr1 .*) w=2\.85 ", r"\1 w=2.8x5 ", CASE.read_text())
    assert count == 1
    code, out, err = run(tmp_path, text)
    assert code != 0
    assert "w=2.8x5 is not a number" in err


def test_missing_deck_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.sp"), "sum_mv"], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "no file" in done.stderr
