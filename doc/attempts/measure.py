#!/usr/bin/env python3
"""One attempt's figures for doc/attempts/, on the tree it runs in (make attempt-figures)."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "doc" / "attempts" / "measure.toml"
DECKS = ROOT / "build" / "attempts" / "decks"
RUNS = ROOT / "build" / "attempts" / "runs"
JOBS = int(__import__("os").environ.get("JOBS", "4"))
CORNERS = ("typical", "slow", "fast")
TEMPS = "temp=-40,125"
SIDES = "input_side=-1,0,1"
LEVELS = {-1.0: "0.5 V", 0.0: "mid-supply", 1.0: "vdd - 0.5 V"}

# the control section of the input-capacitance deck, which copies the noise bench's circuit
CAPACITANCE = """.control
* input current of the closed buffer at 100 kHz, whose imaginary part is the input capacitance
ac lin 1 100k 100k
let cin_pf = abs(imag(i(vin)))/(2*pi*100e3)*1e12
echo "cin_pf = $&cin_pf"
.endc
"""
SUMMARY = re.compile(r"^(\w+) (typical|slow|fast)((?: \w+=\S+)*): (.*)$")


def write_decks():
    DECKS.mkdir(parents=True, exist_ok=True)
    loop = (ROOT / "benches" / "loop.sp").read_text()
    heavy, count = re.subn(r"(?m)^cload out mid 20p$", "cload out mid 100p", loop)
    if count != 1:
        sys.exit("loop.sp no longer has 'cload out mid 20p'")
    (DECKS / "loop_heavy.sp").write_text(heavy.replace("courail loop gain", "courail loop gain, 100 pF load", 1))
    noise = (ROOT / "benches" / "noise.sp").read_text()
    head, control = noise.split(".control", 1)
    if ".endc" not in control:
        sys.exit("noise.sp has no .control section")
    text = head + CAPACITANCE + control.split(".endc", 1)[1]
    (DECKS / "input_capacitance.sp").write_text(text.replace("input-referred noise", "input capacitance", 1))


def sim(name, bench, corner, *options, extracted=False):
    """Run one bench at one corner; ([(bench, corner, {condition: value}, {figure: value})], rows of values.csv)."""
    out = RUNS / name / corner
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, f"-j{JOBS}", "--out", str(out), *options]
    if not extracted:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # a missed row is a figure like any other here, but a run that measured nothing stops the attempt
    if "Error" in done.stdout or "not measured" in done.stdout or "SIGNOFF ERROR" in done.stdout + done.stderr:
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    runs = []
    for line in done.stdout.splitlines():
        match = SUMMARY.match(line)
        if not match or "mismatch" in line or match[1] != bench:
            continue
        conditions = dict(item.split("=") for item in match[3].split())
        figures = {}
        for item in match[4].split(", "):
            # a figure printed more than once in a run reads "low..high"
            key, _, value = item.partition("=")
            figures[key] = [float(part) for part in value.split("..")]
        runs.append((corner, {key: float(value) for key, value in conditions.items()}, figures))
    values = list(csv.DictReader((out / "spec" / "values.csv").open())) if (out / "spec" / "values.csv").exists() else []
    return runs, values


def where(corner, conditions):
    parts = [corner]
    if "temp" in conditions:
        parts.append(f"{conditions['temp']:g} C")
    if "input_side" in conditions:
        parts.append(LEVELS[conditions["input_side"]])
    return ", ".join(parts)


def worst(runs, figure, pick=max, only=lambda corner, conditions: True):
    chosen = [(value, where(corner, conditions)) for corner, conditions, figures in runs
              if figure in figures and only(corner, conditions) for value in figures[figure]]
    if not chosen:
        sys.exit(f"no run printed {figure}")
    return pick(chosen, key=lambda item: item[0])


def gate_area(cell):
    """Sum of W times L (times mult) of the MOS devices in a leaf's schematic netlist, um2."""
    text = re.sub(r"\n\+", " ", (ROOT / "build" / "netlist" / f"{cell}.spice").read_text())
    total = 0.0
    for line in text.splitlines():
        if re.match(r"(?i)^x\S*\s.*fet_g5v0d10v5", line):
            values = dict(re.findall(r"(?i)\b(W|L|mult)=([\d.]+)", line))
            values = {key.lower(): float(value) for key, value in values.items()}
            total += values["w"] * values["l"] * values.get("mult", 1)
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", action="store_true", help="simulate the drawn blocks from their layouts")
    args = parser.parse_args()
    write_decks()
    x = args.extracted
    rows = []

    noise = [run for corner in CORNERS for run in sim("noise", "noise", corner, "--at", TEMPS, "--at", SIDES,
                                                      extracted=x)[0]]
    for side, level in LEVELS.items():
        for figure, label in (("noise_10hz_nv", "Noise at 10 Hz"), ("noise_10khz_nv", "Noise at 10 kHz")):
            value, at = worst(noise, figure, only=lambda corner, conditions: conditions["input_side"] == side)
            rows.append((f"{label}, input {level}", f"{value:.1f} nV/rtHz", at))

    loop = [run for corner in CORNERS for run in sim("loop", "loop", corner, "--at", TEMPS, "--at", SIDES,
                                                     extracted=x)[0]]
    value, at = worst(loop, "ugbw_mhz", pick=min)
    rows.append(("Unity-gain bandwidth, lowest", f"{value:.2f} MHz", at))
    value, at = worst(loop, "phase_margin_deg", pick=min)
    rows.append(("Phase margin, lowest", f"{value:.1f} deg", at))
    value, at = worst(loop, "gain_margin_db", pick=min)
    rows.append(("Gain margin, lowest", f"{value:.1f} dB", at))
    value, at = worst(loop, "phase_margin_deg", pick=min,
                      only=lambda corner, conditions: corner == "fast" and conditions["temp"] == 125
                      and conditions["input_side"] == 0)
    rows.append(("Phase margin at fast, 125 C, mid-supply", f"{value:.1f} deg", at))

    heavy, _ = sim("loop_heavy", "loop_heavy", "fast", "--at", "temp=125", "--at", "input_side=0", extracted=x)
    value, at = worst(heavy, "phase_margin_deg", pick=min)
    rows.append(("Phase margin, 100 pF in parallel with 10 kOhm", f"{value:.1f} deg", at))
    value, at = worst(heavy, "gain_margin_db", pick=min)
    rows.append(("Gain margin, 100 pF in parallel with 10 kOhm", f"{value:.1f} dB", at))

    overshoots = ("overshoot_pct", "overshoot_low_pct", "overshoot_high_pct")
    steps = [run for corner in CORNERS for run in sim("step_normal", "step_normal", corner, "--at", TEMPS,
                                                      extracted=x)[0]]
    value, at = max(worst(steps, figure, only=lambda corner, conditions: corner == "fast"
                          and conditions["temp"] == 125) for figure in overshoots)
    rows.append(("Overshoot, worst of the three normal-mode steps at fast, 125 C", f"{value:.2f} %", at))
    value, at = max(worst(steps, figure) for figure in overshoots)
    rows.append(("Overshoot, worst of the three normal-mode steps, every corner", f"{value:.2f} %", at))

    for bench, row, label, unit in (("overload", "overload_recovery", "Overload recovery, worst sample", "mV"),
                                    ("startup", "startup_mismatch", "Start-up over mismatch, worst sample", "us")):
        found = []
        for corner in CORNERS:
            _, values = sim(bench, bench, corner, "--at", TEMPS, *(["--at", "input_side=1"] if bench == "startup"
                                                                 else []), extracted=x)
            found += [(float(item["value"]), item["where"]) for item in values if item["row"] == row]
        # a start-up run prints one figure for each supply order
        samples = {at for _, at in found}
        if len(samples) != 60:
            sys.exit(f"{row}: {len(samples)} samples, not 60")
        value, at = max(found)
        rows.append((label, f"{value:.3g} {unit} (60 samples)", at))

    for bench, row, label in (("offset_n", "offset_sigma_n", "Offset sigma, NMOS test mode"),
                              ("offset_p", "offset_sigma_p", "Offset sigma, PMOS test mode"),
                              ("offset_normal", "offset_sigma_normal_low", "Offset sigma, normal mode at 0.5 V")):
        _, values = sim(bench, bench, "typical", extracted=x)
        found = [float(item["value"]) for item in values if item["row"] == row]
        if len(found) != 1:
            sys.exit(f"{row}: no sigma")
        rows.append((label, f"{found[0]:.2f} mV (30 samples)", "typical, 27 C"))

    caps, _ = sim("input_capacitance", "input_capacitance", "typical", "--at", SIDES, extracted=x)
    for corner, conditions, figures in sorted(caps, key=lambda run: run[1]["input_side"]):
        rows.append((f"Input capacitance, input {LEVELS[conditions['input_side']]}", f"{figures['cin_pf'][0]:.2f} pF",
                     "typical, 27 C, 100 kHz"))

    currents = [run for corner in CORNERS for run in sim("supply_current", "supply_current", corner, extracted=x)[0]]
    value, at = worst(currents, "idd_ua")
    rows.append(("Quiescent current, highest", f"{value:.1f} uA", at))

    for cell in ("input_n", "summing_stage"):
        rows.append((f"Gate area of {cell}", f"{gate_area(cell):.0f} um2", "schematic netlist"))

    table = ["| Figure | Value | Where |", "|---|---|---|"] + [f"| {a} | {b} | {c} |" for a, b, c in rows]
    text = "\n".join(table) + "\n"
    (ROOT / "build" / "attempts" / "figures.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
