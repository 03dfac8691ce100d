#!/usr/bin/env python3
"""Model bench: block simulations set the courail Verilog-A model, whose loop is compared with the transistors'."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasurementError, capacitance, columns, figures, interpolate, noise_fit, share,
                     transconductance, transition, unity_crossing, zero_crossing)

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "courail.osdi"
ESTIMATED_TOP = ROOT / "build" / "netlist" / "courail_estimated.spice"
LOAD_CAPACITANCE = 20e-12
LOAD_RESISTANCE = 10e3

# start-up file as signoff writes it for the kit, plus the compiled model
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# sweep of the input level, differential step for Gm, offset levels of the offset benches
LEVEL_STEP = 0.05
GM_STEP = 1e-3
OFFSET_LEVEL = {"n": 3.5, "p": 1.5}


ERROR_LINE = re.compile(r"\s*(error\b|warning from checkvalid|.*singular matrix|.*timestep too small|.*no such vector)",
                        re.IGNORECASE)


class SimulationError(Exception):
    pass


def simulate(folder, name, deck):
    """Run one ngspice deck in FOLDER and return its log. A non-zero exit or an error line fails."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    bad = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()}")
    return log


def prepare(folder, osdi=True):
    text = SPICEINIT + (f"osdi {OSDI}\n" if osdi else "")
    (folder / ".spiceinit").write_text(text)


# Decks

# supplies, reference and test inputs of the loop bench, normal mode
BENCH_SUPPLIES = """vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
dref_clamp iref ref_supply clamp
.model clamp d(n=0.05 xti=0 eg=0)
rn_off n_off 0 1k
rp_off p_off 0 1k
rbias_monitor bias_monitor 0 1k
rbias_out ibias_out ref_supply 100k
"""


def amplifier_op_deck(header, netlist):
    return f"""courail operating point, buffer at mid-supply
.include {header}
.include {netlist}
.include {ROOT}/build/netlist/courail_estimated.spice
{BENCH_SUPPLIES}vin in_source 0 {{vdd/2}}
rin in_source inp 50
xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail
vmid mid 0 {{vdd/2}}
cload out mid 20p
rload out mid 10k
.control
op
let out_v = v(out)
let gate_p_v = v(xdut.gate_p)
let gate_n_v = v(xdut.gate_n)
let fold_top_a_v = v(xdut.fold_top_a)
let fold_top_b_v = v(xdut.fold_top_b)
let fold_bot_a_v = v(xdut.fold_bot_a)
let fold_bot_b_v = v(xdut.fold_bot_b)
echo "out_v = $&out_v"
echo "gate_p_v = $&gate_p_v"
echo "gate_n_v = $&gate_n_v"
echo "fold_top_a_v = $&fold_top_a_v"
echo "fold_top_b_v = $&fold_top_b_v"
echo "fold_bot_a_v = $&fold_bot_a_v"
echo "fold_bot_b_v = $&fold_bot_b_v"
.endc
.end
"""


def pair_deck(kind, header, netlist, fold_a, fold_b, vdd):
    """One input pair with its folding nodes held at the amplifier's operating point."""
    if kind == "n":
        cell = "xdut 0 inp inn itail_n fold_a fold_b input_n"
        tail = "itail vdd itail_n 10u"
    else:
        cell = "xdut vdd inp inn itail_p fold_a fold_b 0 input_p"
        tail = "itail itail_p 0 10u"
    half = GM_STEP/4
    return f"""courail input_{kind} over the input level, folding nodes at the amplifier's operating point
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
{tail}
vfold_a fold_a 0 {fold_a}
vfold_b fold_b 0 {fold_b}
vlevel level 0 {{vdd/2}}
vdiff_p inp level dc 0 ac 0.5
vdiff_n level inn dc 0 ac 0.5
{cell}
* output current ib - ia, as a voltage for .noise
hsense_b sense sense_mid vfold_b -1
hsense_a sense_mid 0 vfold_a 1
.control
* Gm at mid-supply
ac lin 1 1 1
let gm_mid = real(v(sense)/(v(inp) - v(inn)))
echo "gm_mid = $&gm_mid"

* Gm over the input level
alter vdiff_p dc = {half}
alter vdiff_n dc = {half}
dc vlevel 0 {vdd} {LEVEL_STEP}
wrdata {kind}_level_plus.txt v(sense)
alter vdiff_p dc = {-half}
alter vdiff_n dc = {-half}
dc vlevel 0 {vdd} {LEVEL_STEP}
wrdata {kind}_level_minus.txt v(sense)

* largest output current either way
alter vdiff_p dc = 0.5
alter vdiff_n dc = 0.5
op
let sat_plus = v(sense)
echo "sat_plus = $&sat_plus"
alter vdiff_p dc = -0.5
alter vdiff_n dc = -0.5
op
let sat_minus = v(sense)
echo "sat_minus = $&sat_minus"

* offset at the offset bench's input level
alter vlevel dc = {OFFSET_LEVEL[kind]}
alter vdiff_n dc = 0
dc vdiff_p -0.01 0.01 0.0002
wrdata {kind}_offset.txt v(sense)

* input-referred noise at mid-supply, the drive on one side only
alter vlevel dc = {vdd/2}
alter vdiff_p dc = 0
alter vdiff_p acmag = 1
alter vdiff_n acmag = 0
noise v(sense) vdiff_p dec 10 1 1meg
setplot previous
wrdata {kind}_noise.txt inoise_spectrum
.endc
.end
"""


def open_top():
    """The top with its estimated wiring as courail_open, with the two output gates brought out as ports."""
    text = ESTIMATED_TOP.read_text()
    text, count = re.subn(r"(?m)^\.subckt courail (.*)$", r".subckt courail_open \1 gate_p gate_n", text)
    if count != 1:
        raise SimulationError(f"{ESTIMATED_TOP} no longer holds one .subckt courail")
    return re.sub(r"(?m)^\.ends courail$", ".ends courail_open", text)


def first_stage_deck(header, netlist, point):
    """The amplifier with out held at its operating point, so its loop is open and its bias unchanged."""
    return f"""courail first stage, out held at the operating point
.include {header}
.include {netlist}
{open_top()}
{BENCH_SUPPLIES}vin in_source 0 dc {{vdd/2}} ac 1
rin in_source inp 50
vout out 0 {point['out_v']}
xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out gate_p gate_n courail_open
vmid mid 0 {{vdd/2}}
cload out mid 20p
rload out mid 10k
.control
save v(gate_p) v(gate_n) v(inp) v(out)

* gate swing per volt of differential input, far below the first stage's pole
ac lin 1 0.1 0.1
let gate_gain = real((v(gate_p) + v(gate_n))/2/(v(inp) - v(out)))
echo "gate_gain = $&gate_gain"
.endc
.end
"""


def output_stage_deck(header, netlist, point):
    return f"""courail output stage at the amplifier's operating point
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vgate_p gate_p 0 dc {point['gate_p_v']} ac 1
vgate_n gate_n 0 dc {point['gate_n_v']} ac 1
vfold_top fold_top_b 0 {point['fold_top_b_v']}
vfold_bot fold_bot_b 0 {point['fold_bot_b_v']}
vout out 0 dc {point['out_v']} ac 0
xdut vdd 0 gate_p gate_n out fold_top_b fold_bot_b output_stage
.control
save vgate_p#branch vgate_n#branch vfold_top#branch vfold_bot#branch vout#branch

* both gates driven together, as the class-AB control does, out held
ac lin 1 1e6 1e6
let gm_out = -real(vout#branch)
let gate_imag = -imag(vgate_p#branch + vgate_n#branch)
echo "gm_out = $&gm_out"
echo "gate_imag = $&gate_imag"

* out driven, gates held
alter vgate_p acmag = 0
alter vgate_n acmag = 0
alter vout acmag = 1
ac lin 1 1e6 1e6
let miller_imag = imag(vfold_top#branch + vfold_bot#branch)
let out_imag = -imag(vout#branch)
let out_real = -real(vout#branch)
echo "miller_imag = $&miller_imag"
echo "out_imag = $&out_imag"
echo "out_real = $&out_real"
.endc
.end
"""


def project_deck(bench, header, top, parameters=""):
    """benches/BENCH.sp around TOP (the transistors' top cell or the model's), with HEADER and PARAMETERS."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body, count = re.subn(r"(?m)^\.include build/netlist/courail_estimated\.spice$", lambda match: top, body)
    if count != 1:
        raise SimulationError(f"benches/{bench}.sp no longer includes build/netlist/courail_estimated.spice once")
    # signoff puts the project's root for $ROOT (the test-mode benches' register); a copy run here must too
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n{parameters}\n{body}"


def loop_deck(header, top):
    """benches/loop.sp at mid-supply, its loop gain written out."""
    deck = project_deck("loop", header, top, ".param input_side=0")
    deck, count = re.subn(r"(?m)^(let loop_gain = .*)$",
                          r"\1\nlet loop_real = real(loop_gain)\nlet loop_imag = imag(loop_gain)\n"
                          r"wrdata loop_gain.txt loop_real loop_imag", deck)
    if count != 1:
        raise SimulationError("benches/loop.sp no longer defines loop_gain once")
    return deck


def model_top(card):
    return f"""{card}
.subckt courail vdd vss inp inn out iref vdd_logic n_off p_off bias_monitor ibias_out
nmodel vdd vss inp inn out iref vdd_logic n_off p_off bias_monitor ibias_out courail_model
.ends courail"""


def model_card(parameters):
    lines = [".model courail_model courail"]
    lines += [f"+ {name}={value:.6e}" for name, value in parameters.items()]
    return "\n".join(lines)


# Block simulations

def pair(folder, kind, header, netlist, point, vdd):
    folds = ("fold_top_a_v", "fold_top_b_v") if kind == "n" else ("fold_bot_a_v", "fold_bot_b_v")
    log = simulate(folder, f"input_{kind}", pair_deck(kind, header, netlist, point[folds[0]], point[folds[1]],
                                                          vdd))
    values = figures(log, ["gm_mid", "sat_plus", "sat_minus"])
    level, (plus,) = columns(folder / f"{kind}_level_plus.txt", 1)
    level_minus, (minus,) = columns(folder / f"{kind}_level_minus.txt", 1)
    if level_minus != level:
        raise MeasurementError(f"input_{kind}: the two level sweeps differ")
    gm = transconductance(plus, minus, GM_STEP)
    rising = kind == "n"
    centre, width = transition(level, gm, values["gm_mid"], rising)
    plateau = values["gm_mid"]/share(vdd/2, centre, width, rising)
    step, (current,) = columns(folder / f"{kind}_offset.txt", 1)
    offset = -zero_crossing(step, current)
    frequency, (density,) = columns(folder / f"{kind}_noise.txt", 1)
    white, flicker = noise_fit(frequency, density)
    if values["gm_mid"] <= 0 or values["sat_plus"] <= 0 or values["sat_minus"] >= 0:
        raise MeasurementError(f"input_{kind} has the wrong sign: Gm {values['gm_mid']}, "
                               f"currents {values['sat_plus']} and {values['sat_minus']}")
    return {
        "gm_mid": values["gm_mid"], "gm": plateau, "centre": centre, "width": width, "offset": offset,
        "isat": (values["sat_plus"] - values["sat_minus"])/2, "white": white, "flicker": flicker,
        "noise_10khz": math.sqrt(interpolate(frequency, [value*value for value in density], 1e4)),
    }


def output_stage(folder, header, netlist, point):
    log = simulate(folder, "output_stage", output_stage_deck(header, netlist, point))
    values = figures(log, ["gm_out", "gate_imag", "miller_imag", "out_imag", "out_real"])
    miller = capacitance(values["miller_imag"], 1e6)
    total = capacitance(values["out_imag"], 1e6)
    if values["gm_out"] <= 0 or miller <= 0 or values["out_real"] <= 0:
        raise MeasurementError(f"output stage has the wrong sign: gm {values['gm_out']}, Miller {miller}, "
                               f"conductance {values['out_real']}")
    return {"gm_out": values["gm_out"], "miller": miller, "c_out": total - miller, "g_out": values["out_real"],
            "c_gate": capacitance(values["gate_imag"], 1e6)}


def first_stage(folder, header, netlist, point, gm_total):
    gain = figures(simulate(folder, "first_stage", first_stage_deck(header, netlist, point)),
                   ["gate_gain"])["gate_gain"]
    if gain >= 0:
        raise MeasurementError(f"the gates rise with the input (gain {gain}), a wrong-sign first stage")
    return {"r_first": -gain/gm_total}


def characterise(folder, header, netlist, vdd):
    """Every block simulation at one corner: the model's parameters and the figures they came from."""
    prepare(folder, osdi=False)
    point = figures(simulate(folder, "operating_point", amplifier_op_deck(header, netlist)),
                    ["out_v", "gate_p_v", "gate_n_v", "fold_top_a_v", "fold_top_b_v", "fold_bot_a_v",
                     "fold_bot_b_v"])
    pairs = {kind: pair(folder, kind, header, netlist, point, vdd) for kind in ("n", "p")}
    stage = output_stage(folder, header, netlist, point)
    first = first_stage(folder, header, netlist, point, pairs["n"]["gm_mid"] + pairs["p"]["gm_mid"])
    parameters = {
        "gm_n": pairs["n"]["gm"], "gm_p": pairs["p"]["gm"],
        "on_n": pairs["n"]["centre"], "width_n": pairs["n"]["width"],
        "off_p": pairs["p"]["centre"], "width_p": pairs["p"]["width"],
        "offset_n": pairs["n"]["offset"], "offset_p": pairs["p"]["offset"],
        "isat_n": pairs["n"]["isat"], "isat_p": pairs["p"]["isat"],
        "r_first": first["r_first"],
        "c_first": stage["c_gate"], "c_miller": stage["miller"],
        "gm_out": stage["gm_out"], "g_out": stage["g_out"], "c_out": stage["c_out"],
        "white_n": pairs["n"]["white"], "flicker_n": pairs["n"]["flicker"],
        "white_p": pairs["p"]["white"], "flicker_p": pairs["p"]["flicker"],
    }
    return parameters, pairs, stage


def loop(folder, name, header, top):
    log = simulate(folder, name, loop_deck(header, top))
    printed = figures(log, ["ugbw_mhz"])["ugbw_mhz"]
    frequency, (real, imaginary) = columns(folder / "loop_gain.txt", 2)
    (folder / "loop_gain.txt").rename(folder / f"{name}_gain.txt")
    ugbw, margin = unity_crossing(frequency, [complex(a, b) for a, b in zip(real, imaginary)])
    if abs(ugbw/1e6 - printed) > 0.01*printed:
        raise MeasurementError(f"{name}: UGBW read {ugbw/1e6:.4f} MHz, loop bench printed {printed:.4f} MHz")
    return ugbw, margin


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing, run make model")

    parameters, pairs, stage = characterise(folder, header, netlist, vdd)
    transistor_ugbw, transistor_margin = loop(folder, "loop_transistors", header,
                                              f".include {netlist}\n.include {ROOT}/build/netlist/courail_estimated.spice")
    prepare(folder)
    model_ugbw, model_margin = loop(folder, "loop_model", header, model_top(model_card(parameters)))
    (folder / "courail_model.txt").write_text(model_card(parameters) + "\n")

    gm_total = pairs["n"]["gm_mid"] + pairs["p"]["gm_mid"]
    printed = {
        "gm_n_us": pairs["n"]["gm_mid"]*1e6, "gm_p_us": pairs["p"]["gm_mid"]*1e6,
        "gm_n_plateau_us": parameters["gm_n"]*1e6, "gm_p_plateau_us": parameters["gm_p"]*1e6,
        "n_on_v": parameters["on_n"], "n_width_v": parameters["width_n"],
        "p_off_v": parameters["off_p"], "p_width_v": parameters["width_p"],
        "offset_n_mv": parameters["offset_n"]*1e3, "offset_p_mv": parameters["offset_p"]*1e3,
        "isat_n_ua": parameters["isat_n"]*1e6, "isat_p_ua": parameters["isat_p"]*1e6,
        "slew_v_per_us": (parameters["isat_n"] + parameters["isat_p"])/parameters["c_miller"]*1e-6,
        "first_stage_mohm": parameters["r_first"]*1e-6,
        "dc_gain_db": 20*math.log10(gm_total*parameters["r_first"]*parameters["gm_out"]
                                    /(parameters["g_out"] + 1/LOAD_RESISTANCE)),
        "miller_pf": parameters["c_miller"]*1e12, "gm_out_ms": parameters["gm_out"]*1e3,
        "pole_mhz": parameters["gm_out"]/(2*math.pi*(LOAD_CAPACITANCE + parameters["c_out"]))/1e6,
        "gm_over_miller_mhz": gm_total/(2*math.pi*parameters["c_miller"])/1e6,
        "noise_n_10khz_nv": pairs["n"]["noise_10khz"]*1e9, "noise_p_10khz_nv": pairs["p"]["noise_10khz"]*1e9,
        "ugbw_transistor_mhz": transistor_ugbw/1e6, "ugbw_model_mhz": model_ugbw/1e6,
        "phase_margin_transistor_deg": transistor_margin, "phase_margin_model_deg": model_margin,
        "ugbw_error_pct": abs(model_ugbw/transistor_ugbw - 1)*100,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
