#!/usr/bin/env python3
"""Long records of the courail model at one corner, too long for CI: DC error, input noise, a step sequence."""

import math
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import ROOT, SimulationError, characterise, model_card, model_top, prepare, project_deck, simulate
from measure import MeasurementError, columns, figures

RECORDS = ROOT / "build" / "model" / "records"

# step sequence: (start in us, input in V, n_off, p_off), each held until the next
SEQUENCE = [
    (0, 2.0, 0, 0), (10, 3.0, 0, 0), (20, 2.0, 0, 0),
    (30, 3.0, 0, 1), (40, 4.0, 0, 1), (50, 3.0, 0, 1),
    (60, 1.0, 1, 0), (70, 2.0, 1, 0), (80, 1.0, 1, 0),
    (90, 2.5, 0, 0),
]
SEQUENCE_END = 100
EDGE = 10e-9
SETTLE_BAND = 1e-3

MODES = {(0, 0): "normal", (0, 1): "NMOS-only", (1, 0): "PMOS-only"}

# the project's own benches, run on the model and on the transistors side by side
SIDE_BY_SIDE = {
    "step_normal": ["settle_rise_us", "settle_fall_us", "overshoot_pct"],
    "step_n_only": ["settle_rise_us", "settle_fall_us", "overshoot_pct"],
    "step_p_only": ["settle_rise_us", "settle_fall_us", "overshoot_pct"],
    "dc_sweep": ["error_span_mv"],
    "noise": ["noise_10khz_nv", "noise_10hz_nv"],
}
# benches that load their mode through the register and print mode_loaded
LOADS_A_MODE = {"step_n_only", "step_p_only"}


def bench_lines():
    return """vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
rbias_monitor bias_monitor 0 1k
rbias_out ibias_out ref_supply 100k
xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k
"""


def dc_deck(header, top, vdd):
    return f"""courail model, DC error over the whole input range in 1 mV steps
.include {header}
{top}
{bench_lines()}rn_off n_off 0 1k
rp_off p_off 0 1k
vin inp 0 0
.control
dc vin 0 {vdd} 1m
let error = v(out) - v(inp)
wrdata dc_error.txt error
.endc
.end
"""


def noise_deck(header, top, vdd):
    return f"""courail model, input-referred noise at mid-supply
.include {header}
{top}
{bench_lines()}rn_off n_off 0 1k noisy=0
rp_off p_off 0 1k noisy=0
vin in_source 0 dc {vdd/2} ac 1
rin in_source inp 50 noisy=0
.control
noise v(out) vin dec 20 1 1meg
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def step_deck(header, top, vdd_logic):
    inputs, n_off, p_off = [(0, SEQUENCE[0][1])], [(0, 0)], [(0, 0)]
    for (start, level, n_state, p_state), previous in zip(SEQUENCE[1:], SEQUENCE):
        time = start*1e-6
        for points, old, new in ((inputs, previous[1], level), (n_off, previous[2]*vdd_logic, n_state*vdd_logic),
                                 (p_off, previous[3]*vdd_logic, p_state*vdd_logic)):
            points += [(time, old), (time + EDGE, new)]
    return f"""courail model, step sequence through the three modes
.include {header}
{top}
{bench_lines()}vn_off n_source 0 pwl({pwl(n_off)})
rn_off n_source n_off 1k
vp_off p_source 0 pwl({pwl(p_off)})
rp_off p_source p_off 1k
vin in_source 0 pwl({pwl(inputs)})
rin in_source inp 50
.control
tran 2n {SEQUENCE_END}u 0 2n
linearize v(out) v(in_source)
wrdata steps.txt v(in_source) v(out)
.endc
.end
"""


def settling(time, output, start, stop, final):
    """Time from START to the last exit from the band around FINAL before STOP, and the overshoot in %."""
    last_outside = start
    peak = 0.0
    initial = None
    for moment, value in zip(time, output):
        if moment < start or moment >= stop:
            continue
        if initial is None:
            initial = value
        if abs(value - final) > SETTLE_BAND:
            last_outside = moment
        peak = max(peak, (value - final)*math.copysign(1, final - initial))
    if initial is None:
        raise MeasurementError(f"no samples between {start} and {stop}")
    return last_outside - start, peak/abs(final - initial)*100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vdd_logic = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_LOGIC"])
    parameters, _, _ = characterise(folder, header, netlist, vdd)
    card = model_card(parameters)
    top = model_top(card)
    prepare(folder)
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / "courail_model.txt").write_text(card + "\n")

    # DC error
    simulate(folder, "dc_error", dc_deck(header, top, vdd))
    level, (error,) = columns(folder / "dc_error.txt", 1)
    inner = [value for point, value in zip(level, error) if 0.2 <= point <= vdd - 0.2]
    with open(RECORDS / "dc_error.csv", "w") as table:
        table.write("input_v,error_mv\n")
        table.writelines(f"{point:.4f},{value*1e3:.6f}\n" for point, value in zip(level, error))
    print(f"dc_points = {len(level)}")
    print(f"dc_error_span_mv = {(max(inner) - min(inner))*1e3:.6g}")
    print(f"dc_error_at_0v_mv = {error[0]*1e3:.6g}")
    print(f"dc_error_at_vdd_mv = {error[-1]*1e3:.6g}")

    # input noise
    simulate(folder, "noise", noise_deck(header, top, vdd))
    frequency, (density,) = columns(folder / "noise.txt", 1)
    with open(RECORDS / "noise.csv", "w") as table:
        table.write("frequency_hz,input_noise_nv_per_rthz\n")
        table.writelines(f"{point:.6g},{value*1e9:.6f}\n" for point, value in zip(frequency, density))
    for target in (1, 10, 1e4, 1e6):
        nearest = min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index]/target)))
        print(f"noise_{target:g}hz_nv = {density[nearest]*1e9:.6g}")

    # step sequence
    simulate(folder, "steps", step_deck(header, top, vdd_logic))
    time, (source, output) = columns(folder / "steps.txt", 2)
    with open(RECORDS / "steps.csv", "w") as table:
        table.write("time_us,input_v,output_v\n")
        table.writelines(f"{moment*1e6:.4f},{a:.6f},{b:.6f}\n" for moment, a, b in zip(time[::25], source[::25],
                                                                                         output[::25]))
    with open(RECORDS / "steps_settling.csv", "w") as table:
        table.write("start_us,mode,from_v,to_v,settle_us,overshoot_pct\n")
        for index in range(1, len(SEQUENCE)):
            start, level_to, n_state, p_state = SEQUENCE[index]
            stop = SEQUENCE[index + 1][0] if index + 1 < len(SEQUENCE) else SEQUENCE_END
            level_from = SEQUENCE[index - 1][1]
            settle, overshoot = settling(time, output, start*1e-6, stop*1e-6, level_to)
            mode = MODES[(n_state, p_state)]
            table.write(f"{start},{mode},{level_from},{level_to},{settle*1e6:.4f},{overshoot:.3f}\n")
            print(f"step_{start}us_settle_us = {settle*1e6:.6g}")
            print(f"step_{start}us_overshoot_pct = {overshoot:.6g}")
    # project benches, model and transistors
    tops = {"model": top, "transistors": f".include {netlist}\n.include {ROOT}/build/netlist/courail_estimated.spice"}
    with open(RECORDS / "benches.csv", "w") as table:
        table.write("bench,figure,model,transistors\n")
        for name, wanted in SIDE_BY_SIDE.items():
            found = {}
            for side, cell in tops.items():
                prepare(folder, osdi=side == "model")
                log = simulate(folder, f"{name}_{side}", project_deck(name, header, cell, ".param input_side=0"))
                found[side] = figures(log, wanted)
                # a test-mode bench whose register never loaded the mode prints its fail values, not figures
                if name in LOADS_A_MODE and figures(log, ["mode_loaded"])["mode_loaded"] != 1:
                    raise MeasurementError(f"{name}, {side}: the mode never loaded")
            for figure in wanted:
                table.write(f"{name},{figure},{found['model'][figure]:.6g},{found['transistors'][figure]:.6g}\n")
                print(f"{name}_{figure}_model = {found['model'][figure]:.6g}")
                print(f"{name}_{figure}_transistors = {found['transistors'][figure]:.6g}")

    for name in ("dc_error.log", "noise.log", "steps.log"):
        shutil.copy(folder / name, RECORDS / name)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, KeyError, OSError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
