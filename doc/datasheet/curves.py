#!/usr/bin/env python3
"""Datasheet curves on the models configuration, at typical and the worst corners (make datasheet-curves)."""

import subprocess
import sys
from pathlib import Path

import matplotlib

from readings import CurveError, columns, figure_of_runs, margin_lines, parameter, span_lines, sweep, value_at

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "doc" / "datasheet" / "curves.toml"
DECKS = ROOT / "build" / "datasheet" / "decks"
RUNS = ROOT / "build" / "datasheet" / "runs"
SUMMARY = ROOT / "build" / "datasheet" / "summary.txt"
PICTURES = ROOT / "doc" / "datasheet"
CORES = "2"

# The bench runs noise analyses of its own first, so the spectrum is picked as the plot before the integrated
# noise that .noise leaves current, not by its number.
NOISE_SPECTRUM = ["noise v(out) vin dec 10 1 1meg", "setplot previous", "wrdata noise_curve.txt inoise_spectrum"]
LOAD_LINE = "cload out mid 20p\n"

# curve deck: (bench it copies, lines added before its .endc, exact replacements in the bench)
CURVE_DECKS = {
    "loop_curve": ("loop", ["wrdata loop_curve.txt gain_db phase_deg"], {}),
    "load_curve": ("loop", [], {LOAD_LINE: "cload out mid {load_c}\n.param load_c=20p\n"}),
    "step_normal_curve": ("step_normal", ["wrdata step_curve.txt v(out) v(inp)"], {}),
    "step_n_only_curve": ("step_n_only", ["wrdata step_curve.txt v(out) v(inp)"], {}),
    "step_p_only_curve": ("step_p_only", ["wrdata step_curve.txt v(out) v(inp)"], {}),
    "noise_curve": ("noise", NOISE_SPECTRUM, {}),
    "dc_curve": ("dc_sweep", ["wrdata dc_curve.txt v(inp) error_mv"], {}),
    "iq_curve": ("operating_point", ["wrdata iq_curve.txt v(inp) iq0"], {}),
}

# 10 pF to 1 nF, ten points a decade, in farads
LOADS = [f"{10e-12 * 10 ** (k / 10):.3g}" for k in range(21)]
SAMPLES = 30
# where the locked noise and phase-margin rows are worst
WORST_NOISE = ["--corner", "slow", "--at", "temp=125", "--at", "input_side=1"]
WORST_MARGIN = ["--corner", "fast", "--at", "temp=125", "--at", "input_side=0"]

# run folder: (curve deck, signoff sim options)
CURVE_RUNS = {
    "loop_curve": ("loop_curve", ["--corner", "typical", "--at", "input_side=-1,0,1"]),
    "load_sweep": ("load_curve", [*WORST_MARGIN, "--at", "load_c=" + ",".join(LOADS)]),
    "step_normal_curve": ("step_normal_curve", ["--corner", "typical"]),
    "step_n_only_curve": ("step_n_only_curve", ["--corner", "typical"]),
    "step_p_only_curve": ("step_p_only_curve", ["--corner", "typical"]),
    "noise_curve": ("noise_curve", ["--corner", "typical", "--at", "input_side=-1,0,1"]),
    "noise_worst": ("noise_curve", WORST_NOISE),
    "dc_curve": ("dc_curve", ["--corner", "typical"]),
    "dc_mismatch": ("dc_curve", ["--corner", "typical", "--samples", str(SAMPLES)]),
    "iq_curve": ("iq_curve", ["--corner", "typical"]),
}

NOISE_LIMITS = {10: 300, 1e4: 30}
MARGIN_LIMITS = (55, 45)
DC_SPAN_LIMIT = 3


def write_deck(name, bench, lines, replacements):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in replacements.items():
        if text.count(old) != 1:
            sys.exit(f"benches/{bench}.sp holds {old.strip()!r} {text.count(old)} times, not once")
        text = text.replace(old, new)
    head, tail = text.rsplit(".endc", 1)
    DECKS.mkdir(parents=True, exist_ok=True)
    (DECKS / f"{name}.sp").write_text(head + "".join(line + "\n" for line in lines) + ".endc" + tail)


def run(name, deck, options):
    out = RUNS / name
    done = subprocess.run(["signoff", "sim", "-j", CORES, "--out", str(out), *options, str(CONFIG), deck],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"signoff sim {deck} for run {name} failed:\n{done.stdout}{done.stderr}")
    return out


def found(out, file_name):
    """Every copy of the file that the runs of one bench wrote."""
    paths = sorted(out.rglob(file_name))
    if not paths:
        raise CurveError(f"no {file_name} under {out}")
    return paths


def input_side(path):
    return round(parameter(path.parent / "run.sp", "input_side"))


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


def spectrum(path):
    """Frequency and density in nV/rtHz of one noise curve, which must span 1 Hz to 1 MHz."""
    frequency, (density,) = columns(path)
    if min(frequency) > 1.001 or max(frequency) < 0.999e6:
        raise CurveError(f"{path} spans {min(frequency):g} to {max(frequency):g} Hz, not 1 Hz to 1 MHz")
    return frequency, [value * 1e9 for value in density]


def noise_picture(typical, worst):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for path in sorted(found(typical, "noise_curve.txt"), key=input_side):
        axis.loglog(*spectrum(path), label=f"typical, 27 C, input at {LEVELS[input_side(path)]}")
    (path,) = found(worst, "noise_curve.txt")
    axis.loglog(*spectrum(path), color="black", linestyle="--",
                label=f"slow, 125 C, input at {LEVELS[input_side(path)]}")
    axis.plot(list(NOISE_LIMITS), list(NOISE_LIMITS.values()), linestyle="none", marker="v", color="red",
              label="limits at 10 Hz and 10 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    return figure


def load_picture(points, crossings):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx([load * 1e12 for load, _ in points], [margin for _, margin in points], marker=".",
                  label="fast, 125 C, mid-supply, 10 kOhm")
    for threshold in MARGIN_LIMITS:
        axis.axhline(threshold, color="grey", linewidth=0.6, linestyle="--")
        axis.annotate(f"{threshold} deg", (10, threshold), textcoords="offset points", xytext=(2, 3), fontsize=8,
                      color="grey")
        if crossings[threshold] is not None:
            axis.plot(crossings[threshold] * 1e12, threshold, marker="o", color="red", linestyle="none")
            axis.annotate(f"{crossings[threshold] * 1e12:.0f} pF", (crossings[threshold] * 1e12, threshold),
                          textcoords="offset points", xytext=(6, 4), fontsize=8)
    axis.set_xlabel("load capacitance (pF)")
    axis.set_ylabel("phase margin (deg)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    return figure


def mismatch_picture(out, spans):
    figure, (curve_axis, span_axis) = plt.subplots(1, 2, figsize=(7.5, 3), gridspec_kw={"width_ratios": [3, 2]})
    for path in found(out, "dc_curve.txt"):
        _, (inp, error) = columns(path)
        curve_axis.plot(inp, error, linewidth=0.5)
    curve_axis.set_xlabel("input (V)")
    curve_axis.set_ylabel("out - in (mV)")
    curve_axis.grid(True, linewidth=0.3)
    span_axis.hist(spans, bins=12)
    span_axis.axvline(DC_SPAN_LIMIT, color="red", linewidth=0.8, label="limit")
    span_axis.set_xlabel("error span (mV)")
    span_axis.set_ylabel("samples")
    span_axis.legend(fontsize=8)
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


def summary(outs):
    """The headline figures, as "name = value" lines under a comment that names their run."""
    lines = []

    (path,) = found(outs["noise_worst"], "noise_curve.txt")
    frequency, density = spectrum(path)
    lines += ["# run noise_worst: slow, 125 C, input at vdd - 0.5 V, from its 1 Hz to 1 MHz spectrum",
              f"noise_worst_10hz_nv = {value_at(frequency, density, 10):.4g}",
              f"noise_worst_10khz_nv = {value_at(frequency, density, 1e4):.4g}"]

    points = sweep(outs["load_sweep"], "load_c", "phase_margin_deg", len(LOADS))
    lines.append(f"# run load_sweep: fast, 125 C, mid-supply, {len(points)} loads from "
                 f"{points[0][0] * 1e12:.3g} to {points[-1][0] * 1e12:.4g} pF with 10 kOhm")
    margins, crossings = margin_lines(points, MARGIN_LIMITS)
    lines += margins

    spans = figure_of_runs(outs["dc_mismatch"], "error_span_mv", SAMPLES)
    lines.append(f"# run dc_mismatch: typical, 27 C, {len(spans)} mismatch samples, error span from 0.2 V "
                 f"to vdd - 0.2 V")
    lines += span_lines(spans, DC_SPAN_LIMIT)
    return lines, points, crossings, spans


def main():
    outs = {}
    for name, (bench, lines, replacements) in CURVE_DECKS.items():
        write_deck(name, bench, lines, replacements)
    for name, (deck, options) in CURVE_RUNS.items():
        outs[name] = run(name, deck, options)

    try:
        lines, points, crossings, spans = summary(outs)
        save(loop_picture(outs["loop_curve"]), "loop_gain")
        save(load_picture(points, crossings), "load_margin")
        save(steps_picture({name: outs[name] for name in ("step_normal_curve", "step_n_only_curve",
                                                          "step_p_only_curve")}), "steps")
        save(noise_picture(outs["noise_curve"], outs["noise_worst"]), "input_noise")
        save(sweep_picture(outs["dc_curve"], "dc_curve.txt", 1, "out - in (mV)"), "dc_error")
        save(mismatch_picture(outs["dc_mismatch"], spans), "dc_error_mismatch")
        save(sweep_picture(outs["iq_curve"], "iq_curve.txt", 1e6, "output quiescent current (uA)"),
             "quiescent_current")
    except CurveError as error:
        sys.exit(f"datasheet curves: {error}")
    SUMMARY.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
