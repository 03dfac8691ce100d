#!/usr/bin/env python3
"""Datasheet curves at typical, 5 V, 27 C, core extracted, other blocks schematic (make datasheet-curves)."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "doc" / "datasheet" / "curves.toml"
DECKS = ROOT / "build" / "datasheet" / "decks"
RUNS = ROOT / "build" / "datasheet" / "runs"
PICTURES = ROOT / "doc" / "datasheet"

# curve deck: (bench it copies, lines added before its .endc, signoff sim options)
CURVES = {
    "loop_curve": ("loop", ["wrdata loop_curve.txt gain_db phase_deg"], ["--at", "input_side=-1,0,1"]),
    "step_normal_curve": ("step_normal", ["wrdata step_curve.txt v(out) v(inp)"], []),
    "step_n_only_curve": ("step_n_only", ["wrdata step_curve.txt v(out) v(inp)"], []),
    "step_p_only_curve": ("step_p_only", ["wrdata step_curve.txt v(out) v(inp)"], []),
    "noise_curve": ("noise", ["noise v(out) vin dec 10 1 1meg", "setplot noise4",
                              "wrdata noise_curve.txt inoise_spectrum"], ["--at", "input_side=-1,0,1"]),
    "dc_curve": ("dc_sweep", ["wrdata dc_curve.txt v(inp) error_mv"], []),
    "iq_curve": ("operating_point", ["wrdata iq_curve.txt v(inp) iq0"], []),
}


def write_deck(name, bench, lines):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    head, tail = text.rsplit(".endc", 1)
    DECKS.mkdir(parents=True, exist_ok=True)
    (DECKS / f"{name}.sp").write_text(head + "\n".join(lines) + "\n.endc" + tail)


def run(name, options):
    out = RUNS / name
    done = subprocess.run(["signoff", "sim", "--out", str(out), "--corner", "typical", *options, str(CONFIG),
                           name], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"signoff sim {name} failed:\n{done.stdout}{done.stderr}")
    return out


def columns(path):
    """wrdata's pairs of columns, as (x, [y1, y2, ...])."""
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        sys.exit(f"{path} is empty")
    x = [row[0] for row in rows]
    return x, [[row[k] for row in rows] for k in range(1, len(rows[0]), 2)]


def found(out, file_name):
    """Every copy of the file that the runs of one bench wrote, with the run's folder."""
    paths = sorted(out.rglob(file_name))
    if not paths:
        sys.exit(f"no {file_name} under {out}")
    return paths


def input_side(path):
    """The input_side of the run that wrote the file, from the deck's parameter line in its folder."""
    for deck in path.parent.glob("*.sp"):
        match = re.search(r"input_side\s*=\s*(-?\d+)", deck.read_text())
        if match:
            return int(match[1])
    sys.exit(f"no input_side in the deck beside {path}")


LEVELS = {-1: "0.5 V", 0: "mid-supply", 1: "vdd - 0.5 V"}


def loop_picture(out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for path in sorted(found(out, "loop_curve.txt"), key=input_side):
        frequency, (gain, phase) = columns(path)
        label = f"input at {LEVELS[input_side(path)]}"
        gain_axis.semilogx(frequency, gain, label=label)
        phase_axis.semilogx(frequency, phase, label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-40, 120)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_ylim(-280, 20)
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1, 1e8)
    gain_axis.legend(fontsize=8)
    return figure


def steps_picture(outs):
    figure, axes = plt.subplots(1, 3, figsize=(7.5, 2.8), sharey=False)
    titles = {"step_normal_curve": "normal, 2 to 3 V", "step_n_only_curve": "NMOS-only, 3 to 4 V",
              "step_p_only_curve": "PMOS-only, 1 to 2 V"}
    # the normal-mode deck's middle step rises at 10 us, the test-mode steps at 20 us
    starts = {"step_normal_curve": 9e-6, "step_n_only_curve": 19e-6, "step_p_only_curve": 19e-6}
    for axis, (name, out) in zip(axes, outs.items()):
        (path,) = found(out, "step_curve.txt")
        time, (output, inp) = columns(path)
        window = [k for k, t in enumerate(time) if starts[name] <= t <= starts[name] + 21e-6]
        axis.plot([time[k] * 1e6 for k in window], [inp[k] for k in window], color="grey", linewidth=0.8,
                  label="input")
        axis.plot([time[k] * 1e6 for k in window], [output[k] for k in window], label="output")
        axis.set_title(titles[name], fontsize=9)
        axis.set_xlabel("time (us)")
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=8)
    return figure


def noise_picture(out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for path in sorted(found(out, "noise_curve.txt"), key=input_side):
        frequency, (density,) = columns(path)
        axis.loglog(frequency, [value * 1e9 for value in density], label=f"input at {LEVELS[input_side(path)]}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    return figure


def sweep_picture(out, file_name, scale, ylabel):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    (path,) = found(out, file_name)
    _, (inp, value) = columns(path)
    axis.plot(inp, [v * scale for v in value])
    axis.set_xlabel("input (V)")
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.3)
    return figure


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PICTURES / f"{name}.png", dpi=90)
    plt.close(figure)


def main():
    outs = {}
    for name, (bench, lines, options) in CURVES.items():
        write_deck(name, bench, lines)
        outs[name] = run(name, options)

    save(loop_picture(outs["loop_curve"]), "loop_gain")
    save(steps_picture({name: outs[name] for name in ("step_normal_curve", "step_n_only_curve",
                                                      "step_p_only_curve")}), "steps")
    save(noise_picture(outs["noise_curve"]), "input_noise")
    save(sweep_picture(outs["dc_curve"], "dc_curve.txt", 1, "out - in (mV)"), "dc_error")
    save(sweep_picture(outs["iq_curve"], "iq_curve.txt", 1e6, "output quiescent current (uA)"),
         "quiescent_current")


if __name__ == "__main__":
    main()
