"""Measurements of the bench decks, run on stand-in circuits whose figures are known."""

import ast
import cmath
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from blockbench import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"

# a d_cosim model's program, in the deck's sim_args
COSIM_PROGRAM = re.compile(r'(?im)^(\.model\b.*\bsim_args\s*=\s*\[\s*")([^"]+)(")')
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
BOLTZMANN = 1.380649e-23


# stand-ins

def stand_in(name, **values):
    """The stand-in's text with some of its .param defaults replaced."""
    text = (CASES / f"{name}.spice").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param {key}=)\S+$", rf"\g<1>{value}", text)
        assert count == 1, f"{name} stand-in has no parameter {key}"
    return text


def courail(**values):
    return stand_in("courail", **values)


def level_shifter(**values):
    return stand_in("level_shifter", **values)


# the benches that include another top than the estimated one
INCLUDES = {"level_shifter": "build/netlist/level_shifter.spice",
            "level_shifter_rest": "build/netlist/level_shifter.spice",
            "operating_point": "build/netlist/courail_output_sense.spice"}
OUTPUT_SENSE = INCLUDES["operating_point"]


def output_sensed(text):
    """The stand-in as courail_output_sense, the top with the output stage's supplies brought out as ports."""
    for pattern, replacement in ((r"(?m)^\.subckt courail (.*)$", r".subckt courail_output_sense \1 vdd_out vss_out"),
                                 (r"(?m)^xout out_p_gate out_n_gate vss probe_output$",
                                  "xout out_p_gate out_n_gate vdd_out vss_out vss sense_output"),
                                 (r"(?m)^\.ends courail$", ".ends courail_output_sense")):
        text, count = re.subn(pattern, replacement, text)
        assert count == 1, f"stand-in has no {pattern}"
    return text


def without_line(text, start):
    """The text less the one card that starts with the given word, for a stand-in with a part missing."""
    text, count = re.subn(rf"(?m)^{re.escape(start)}\b.*\n(?:\+.*\n)*", "", text)
    assert count == 1, f"no card starts with {start}"
    return text


# runs

@dataclass
class Run:
    returncode: int
    log: str

    def figures(self, name):
        """Every value printed as 'name = value', nan where it is not a number."""
        found = []
        for line in self.log.split("\n"):
            match = FIGURE.match(line)
            if match and match[1].lower() == name and match[3].strip() != "bytes.":
                found.append(float(match[2]) if NUMBER.fullmatch(match[2]) else math.nan)
        return found

    def figure(self, name):
        found = self.figures(name)
        assert len(found) == 1, f"{name} printed {len(found)} times\n{self.tail()}"
        return found[0]

    def errors(self):
        return [line for line in self.log.split("\n") if re.match(r"\s*(Error|error:|ERROR|Fatal)", line)]

    def tail(self):
        return "\n".join(self.log.split("\n")[-40:])


def local_programs(deck, folder):
    """The deck with each d_cosim program copied into the run folder and named there by a relative, lower-case
    path, as signoff puts the program in its run folder. ngspice lowers the case of the whole deck, sim_args
    too, so a path with capitals would name no file, and the register would never load its mode."""
    count = 0

    def copy(match):
        nonlocal count
        program = Path(match[2])
        if not program.is_absolute():
            return match[0]
        assert program.is_file(), f"{program} is missing (make logic builds the benches' programs)"
        place = folder / f"cosim{count}.vvp"
        count += 1
        shutil.copyfile(program, place)
        return f"{match[1]}./{place.name}{match[3]}"

    return COSIM_PROGRAM.sub(copy, deck)


def run_bench(folder, bench, cell, vdd=5.0, vdd_logic=1.8, input_side=None,
              include="build/netlist/courail_estimated.spice", edits=()):
    """Run a bench deck with the cell's text in place of its include, as signoff would with the real cell,
    and $ROOT as the project's root. The run folder's path may have capitals."""
    deck = (BENCHES / f"{bench}.sp").read_text()
    for old, new in edits:
        assert old in deck, f"{bench} has no {old}"
        deck = deck.replace(old, new)
    deck = deck.replace("$ROOT", str(ROOT))
    card = f".include {include}"
    assert re.search(rf"(?m)^{re.escape(card)}\s*$", deck), f"{bench} no longer includes {include}"
    deck = re.sub(rf"(?m)^{re.escape(card)}\s*$", lambda _: cell, deck)

    folder.mkdir(parents=True, exist_ok=True)
    deck = local_programs(deck, folder)
    title, body = deck.split("\n", 1)
    settings = [f".param vdd={vdd} vdd_logic={vdd_logic}", ".temp 27"]
    if input_side is not None:
        settings.append(f".param input_side={input_side}")
    (folder / "bench.sp").write_text("\n".join([title, *settings, body]))
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=120)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    return Run(done.returncode, done.stdout + done.stderr)


def limits(figure):
    """(min, max) of the project's rows on a figure, None where a side is open."""
    rows = []
    for name in ("courail.limits.toml", "courail.toml"):
        path = ROOT / "signoff" / name
        if path.exists():
            rows += tomllib.loads(path.read_text()).get("spec", [])
    rows = [row for row in rows if row.get("figure") == figure]
    assert rows, f"no row judges {figure}"
    lows = [row["min"] for row in rows if "min" in row]
    highs = [row["max"] for row in rows if "max" in row]
    return (max(lows) if lows else None, min(highs) if highs else None)


def fails_row(figure, value):
    low, high = limits(figure)
    if math.isnan(value):
        return True
    return (low is not None and value < low) or (high is not None and value > high)


# every bench

FIGURES = {
    "bias_monitor": ["ibias_on_ua", "ibias_off_na"],
    "dc_sweep": ["error_span_mv"],
    "follow": ["error_mv"],
    "level_shifter": ["rise_delay_ns", "fall_delay_ns", "out_rest_v", "out_low_v", "outb_low_v"],
    "level_shifter_rest": ["out_rest_v", "outb_rest_v"],
    "loop": ["ugbw_mhz", "phase_margin_deg", "phase_1hz_deg", "gain_margin_db"],
    "mode_check": ["disabled_tail_pct", "working_tail_change_pct", "mode_error_mv"],
    "noise": ["noise_10khz_nv", "noise_10hz_nv"],
    "offset_n": ["offset_mv"],
    "offset_p": ["offset_mv"],
    "operating_point": ["cascode_p_vds_mv", "cascode_n_vds_mv", "iout_p_mid_ua", "iout_n_mid_ua",
                        "iout_p_high_ua", "iout_n_high_ua", "iq_deviation_pct", "iq_test_mode_deviation_pct"],
    "overload": ["top_error_mv", "bottom_error_mv", "error_mv"],
    "startup": ["settle_us"],
    "step_n_only": ["settle_us", "overshoot_pct"],
    "step_normal": ["settle_us", "overshoot_pct", "settle_low_us", "overshoot_low_pct", "settle_high_us",
                    "overshoot_high_pct"],
    "step_p_only": ["settle_us", "overshoot_pct"],
    "supply_current": ["idd_ua"],
    "swing": ["rail_gap_mv"],
}


def test_every_bench_is_covered():
    """Each deck under benches/ has a place in these tests, or in another test file's DECKS."""
    own = set()
    for path in Path(__file__).parent.glob("test_*.py"):
        for node in ast.parse(path.read_text()).body:
            if isinstance(node, ast.Assign) and [target.id for target in node.targets] == ["DECKS"]:
                own |= set(ast.literal_eval(node.value))
    assert sorted(path.stem for path in BENCHES.glob("*.sp") if path.stem not in own) == sorted(FIGURES)


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_cell_stops_the_bench(tmp_path, bench):
    """With no cell to include, ngspice exits non-zero and prints none of the bench's figures."""
    include = INCLUDES.get(bench, "build/netlist/courail_estimated.spice")
    run = run_bench(tmp_path, bench, "* no cell", input_side=0, include=include)
    assert run.returncode != 0
    for name in FIGURES[bench]:
        assert run.figures(name) == [], name


# supply_current

def test_supply_current_reads_the_vdd_pin_alone(tmp_path):
    """A cell drawing 350 uA from vdd and 40 uA from vdd_logic reads 350 uA, as a positive number."""
    run = run_bench(tmp_path, "supply_current", courail(dut_idd="350u", dut_ilogic="40u"))
    assert run.figure("idd_ua") == pytest.approx(350, abs=0.5)


# dc_sweep

def test_dc_sweep_span_of_a_finite_gain(tmp_path):
    """A gain of 1000 leaves out - in = -in/1001, so 0.2 V to 4.8 V spans 4.6 V/1001."""
    run = run_bench(tmp_path, "dc_sweep", courail(dut_gain=1000))
    assert run.figure("error_span_mv") == pytest.approx(4600 / 1001, abs=0.02)


@pytest.mark.parametrize("low_pair, high_pair", [("0", "2.5m"), ("2.5m", "0")])
def test_dc_sweep_span_either_way(tmp_path, low_pair, high_pair):
    """The PMOS pair's offset at the bottom and the NMOS pair's at the top span 2.5 mV, whichever end is higher."""
    run = run_bench(tmp_path, "dc_sweep", courail(dut_vos_p=low_pair, dut_vos_n=high_pair))
    assert run.figure("error_span_mv") == pytest.approx(2.5, abs=0.02)


def test_dc_sweep_output_missing(tmp_path):
    """With the output open the load holds out at mid-supply, and the span fails its row."""
    run = run_bench(tmp_path, "dc_sweep", courail(dut_rout="1T"))
    span = run.figure("error_span_mv")
    assert span == pytest.approx(4600, abs=1)
    assert fails_row("dc_sweep.error_span_mv", span)


# follow

# 0 V to 5 V in 100 us, against a closed-loop time constant of 20 pF / 1 mS
RAMP_LAG_MV = 5 / 100e-6 * 20e-9 * 1000


@pytest.mark.parametrize("low_pair, high_pair", [("-1m", "3m"), ("-3m", "1m")])
def test_follow_worst_end(tmp_path, low_pair, high_pair):
    """The larger pair offset, at either end, plus the lag behind the ramp, is the tracking error."""
    run = run_bench(tmp_path, "follow", courail(dut_vos_p=low_pair, dut_vos_n=high_pair))
    assert run.figure("error_mv") == pytest.approx(3 + RAMP_LAG_MV, abs=0.1)


def test_follow_ignores_the_ends_outside_the_window(tmp_path):
    """An output clipped 150 mV from each rail stays out of the 0.2 V to vdd - 0.2 V window."""
    run = run_bench(tmp_path, "follow", courail(dut_gap_low="150m", dut_gap_high="150m"))
    assert run.figure("error_mv") == pytest.approx(RAMP_LAG_MV, abs=0.1)


def test_follow_sees_a_clip_inside_the_window(tmp_path):
    """An output clipped 300 mV below vdd is 100 mV short at the window's top edge."""
    run = run_bench(tmp_path, "follow", courail(dut_gap_high="300m"))
    assert run.figure("error_mv") == pytest.approx(100, abs=3)


def test_follow_output_missing(tmp_path):
    """With the output open the tracking error is about half the supply, and fails its row."""
    run = run_bench(tmp_path, "follow", courail(dut_rout="1T"))
    error = run.figure("error_mv")
    assert error > 2000
    assert fails_row("follow.error_mv", error)


# offset_n, offset_p

@pytest.mark.parametrize("nmos, pmos", [("1.7m", "-0.6m"), ("-0.6m", "1.7m")])
def test_offset_of_each_pair(tmp_path, nmos, pmos):
    """Each offset deck reads its own pair's offset, with its sign, in mV."""
    cell = courail(dut_vos_n=nmos, dut_vos_p=pmos)
    assert run_bench(tmp_path / "n", "offset_n", cell).figure("offset_mv") == pytest.approx(
        float(nmos[:-1]), abs=0.01)
    assert run_bench(tmp_path / "p", "offset_p", cell).figure("offset_mv") == pytest.approx(
        float(pmos[:-1]), abs=0.01)


@pytest.mark.parametrize("bench", ["offset_n", "offset_p"])
def test_offset_output_missing(tmp_path, bench):
    """An open output prints no offset. Its row is a sigma over samples, which the same wrong value in every
    sample would pass."""
    run = run_bench(tmp_path, bench, courail(dut_rout="1T"))
    assert run.figures("offset_mv") == []


# swing

@pytest.mark.parametrize("low, high", [(30, 12), (12, 41)])
def test_swing_worst_rail(tmp_path, low, high):
    """The larger of the two rail gaps is printed, whichever rail it is at."""
    run = run_bench(tmp_path, "swing", courail(dut_gap_low=f"{low}m", dut_gap_high=f"{high}m"))
    assert run.figure("rail_gap_mv") == pytest.approx(max(low, high), abs=0.1)


def test_swing_output_missing(tmp_path):
    """With the output open both outputs sit at mid-supply, 2.5 V from each rail."""
    run = run_bench(tmp_path, "swing", courail(dut_rout="1T"))
    gap = run.figure("rail_gap_mv")
    assert gap == pytest.approx(2500, abs=1)
    assert fails_row("swing.rail_gap_mv", gap)


# step_normal, step_n_only, step_p_only

def settle_after_ramp(tau, ramp=10e-9, step=1.0, band=1e-3):
    """Seconds from a ramp's midpoint until a first-order lag of time constant tau stays within the band."""
    lag = step * tau / ramp * (math.exp(ramp / tau) - 1)
    return tau * math.log(lag / band) - ramp / 2


STEP_BENCHES = ["step_normal", "step_n_only", "step_p_only"]

# rising and falling edge of each bench's step in us (the middle step of step_normal)
STEP_EDGES = {"step_normal": (10, 20), "step_n_only": (20, 30), "step_p_only": (20, 30)}


@pytest.mark.parametrize("bench", STEP_BENCHES)
@pytest.mark.parametrize("rise_tau, fall_tau", [(80e-9, 30e-9), (30e-9, 80e-9)])
def test_step_settle_each_edge(tmp_path, bench, rise_tau, fall_tau):
    """Each edge settles as a first-order lag to 1 mV, and settle_us is the slower edge."""
    cell = courail(dut_cint="20p", dut_gm_rise=20e-12 / rise_tau, dut_gm_fall=20e-12 / fall_tau)
    run = run_bench(tmp_path, bench, cell)
    rise, fall = settle_after_ramp(rise_tau) * 1e6, settle_after_ramp(fall_tau) * 1e6
    assert run.figure("settle_rise_us") == pytest.approx(rise, abs=0.01)
    assert run.figure("settle_fall_us") == pytest.approx(fall, abs=0.01)
    assert run.figure("settle_us") == pytest.approx(max(rise, fall), abs=0.01)


def ramp_overshoot_pct(gbw, pole2, ramp=10e-9):
    """Overshoot in percent of a unity-gain loop with an integrator of gain-bandwidth gbw and a second pole,
    driven by a 10 ns ramp: the second-order step response averaged over the ramp, at its first peak."""
    wn = 2 * math.pi * math.sqrt(gbw * pole2)
    zeta = 2 * math.pi * pole2 / (2 * wn)
    sigma, wd = zeta * wn, wn * math.sqrt(1 - zeta ** 2)
    pole = complex(-sigma, wd)

    def area(time):
        if time <= 0:
            return 0.0
        rest = (cmath.exp(pole * time) - 1) / pole
        return time - rest.real - sigma / wd * rest.imag

    def output(time):
        return (area(time) - area(time - ramp)) / ramp

    low, high = 0.5 * math.pi / wd, 1.5 * math.pi / wd + ramp
    for _ in range(200):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        low, high = (left, high) if output(left) < output(right) else (low, right)
    return 100 * (output(low) - 1)


# 2 MHz gain-bandwidth; a second pole at 2 MHz gives damping 0.5, at 2.88 MHz damping 0.6
OVERSHOOT_GBW = 2e6


@pytest.mark.parametrize("bench", STEP_BENCHES)
@pytest.mark.parametrize("rise_pole, fall_pole", [(2e6, 2.88e6), (2.88e6, 2e6)])
def test_step_overshoot_each_edge(tmp_path, bench, rise_pole, fall_pole):
    """About 16.3 % on one edge and 9.5 % on the other: each edge reads its own, and overshoot_pct the larger.
    The stand-in's second pole moves half-way between the step's edges (15 us in step_normal, 25 us in the others)."""
    rising, falling = STEP_EDGES[bench]
    cell = courail(dut_cint=1e-3 / (2 * math.pi * OVERSHOOT_GBW), dut_pole2=rise_pole, dut_pole2_late=fall_pole,
                   dut_late_after=f"{(rising + falling) / 2}u")
    run = run_bench(tmp_path, bench, cell)
    rise, fall = ramp_overshoot_pct(OVERSHOOT_GBW, rise_pole), ramp_overshoot_pct(OVERSHOOT_GBW, fall_pole)
    assert run.figure("overshoot_rise_pct") == pytest.approx(rise, abs=0.1)
    assert run.figure("overshoot_fall_pct") == pytest.approx(fall, abs=0.1)
    assert run.figure("overshoot_pct") == pytest.approx(max(rise, fall), abs=0.1)
    assert fails_row(f"{bench}.overshoot_pct", run.figure("overshoot_pct"))


@pytest.mark.parametrize("bench", STEP_BENCHES)
def test_step_overshoot_first_order(tmp_path, bench):
    """A first-order loop does not overshoot, and passes the overshoot row."""
    run = run_bench(tmp_path, bench, courail())
    assert run.figure("overshoot_pct") == pytest.approx(0, abs=0.01)
    assert not fails_row(f"{bench}.overshoot_pct", run.figure("overshoot_pct"))


MODE_FRAMES = {"step_n_only": "c2", "step_p_only": "c1"}


def mode_logic(folder, bench, mode):
    """The bench's register and tester compiled for another mode frame, as (deck text, replacement) edits. The
    folder may have capitals: run_bench copies the program into its run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{bench}_{mode}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), f"-Pstep_mode_tester.MODE=8'h{mode}",
                    str(BENCHES / "step_mode_tester.sv"), str(ROOT / "logic" / "test_mode_register.sv")],
                   check=True)
    return [(f"$ROOT/build/logic/{bench}.vvp", str(program))]


@pytest.mark.parametrize("bench", list(MODE_FRAMES))
def test_step_mode_loaded_through_the_register(tmp_path, bench):
    """The bench's own mode frame reaches the pins through the register."""
    run = run_bench(tmp_path, bench, courail(), edits=mode_logic(tmp_path, bench, MODE_FRAMES[bench]))
    assert run.figure("mode_loaded") == 1
    assert run.figure("settle_us") < 2


@pytest.mark.parametrize("bench", list(MODE_FRAMES))
@pytest.mark.parametrize("program", ["built", "compiled"])
def test_step_mode_from_paths_with_capitals(tmp_path, bench, program):
    """A clone or a temporary folder whose path has capitals still loads the mode: the program built by make logic
    (copied here under a folder with capitals, as in such a clone), or one compiled for the test, is copied into
    the run folder and named there by a relative path, which ngspice's lowering of the deck leaves intact."""
    folder = tmp_path / "Clone With Capitals"
    if program == "built":
        built = ROOT / "build" / "logic" / f"{bench}.vvp"
        assert built.is_file(), f"{built} is missing (make logic)"
        (folder / "Build").mkdir(parents=True)
        edits = [(f"$ROOT/build/logic/{bench}.vvp", str(shutil.copy(built, folder / "Build" / f"{bench}.vvp")))]
    else:
        edits = mode_logic(folder / "Logic", bench, MODE_FRAMES[bench].upper())
    run = run_bench(folder / "Run", bench, courail(), edits=edits)
    deck = (folder / "Run" / "bench.sp").read_text()
    assert 'sim_args=["./cosim0.vvp"]' in deck
    assert run.figure("mode_loaded") == 1, run.tail()
    assert run.figure("settle_us") < 2


@pytest.mark.parametrize("bench", list(MODE_FRAMES))
@pytest.mark.parametrize("mode", ["c3", "other", "c4", "d2"])
def test_step_mode_not_loaded(tmp_path, bench, mode):
    """The other pair's mode, a refused both-off frame, normal mode with the monitor on or a frame with a wrong
    prefix leave the step's mode unset, which fails both rows."""
    if mode == "other":
        mode = {"step_n_only": "c1", "step_p_only": "c2"}[bench]
    run = run_bench(tmp_path, bench, courail(), edits=mode_logic(tmp_path, bench, mode))
    assert run.figure("mode_loaded") == 0
    assert run.figure("settle_us") == 10
    assert run.figure("overshoot_pct") == 100
    assert fails_row(f"{bench}.settle_us", 10)
    assert fails_row(f"{bench}.overshoot_pct", 100)


@pytest.mark.parametrize("bench", STEP_BENCHES)
def test_step_output_missing(tmp_path, bench):
    """An output that never reaches its input takes the whole 10 us hold time and the whole step as overshoot,
    which fail their rows."""
    run = run_bench(tmp_path, bench, courail(dut_rout="1T"))
    assert run.figure("settle_us") == 10
    assert fails_row(f"{bench}.settle_us", 10)
    for name in ("overshoot_rise_pct", "overshoot_fall_pct", "overshoot_pct"):
        assert run.figure(name) == 100, name
    assert fails_row(f"{bench}.overshoot_pct", 100)
    if bench == "step_normal":
        for side in ("low", "high"):
            assert run.figure(f"settle_{side}_us") == 10, side
            assert run.figure(f"overshoot_{side}_pct") == 100, side
            assert fails_row(f"step_normal.settle_{side}_us", 10)
            assert fails_row(f"step_normal.overshoot_{side}_pct", 100)


# step_normal's three steps: the stand-in's low range (below 1.75 V) holds the low step, 0.5 V to 1.5 V, and its
# high range (above 3.25 V) the high step, 3.5 V to 4.5 V, while the middle step, 2 V to 3 V, lies between
STEP_RANGES = {"dut_low_below": 1.75, "dut_high_above": 3.25}
STEP_FIGURES = {"middle": ("settle_us", "overshoot_pct"), "low": ("settle_low_us", "overshoot_low_pct"),
                "high": ("settle_high_us", "overshoot_high_pct")}


@pytest.mark.parametrize("middle, low, high", [(60e-9, 150e-9, 400e-9), (150e-9, 400e-9, 60e-9)])
def test_step_normal_settle_of_each_step(tmp_path, middle, low, high):
    """A first-order lag of a different time constant in each input range: each step reads its own settling,
    both edges alike, and a step slower than 2 us fails its row."""
    cell = courail(**STEP_RANGES, dut_cint="20p", dut_gm_rise=20e-12 / middle, dut_gm_fall=20e-12 / middle,
                   dut_gm_scale_low=middle / low, dut_gm_scale_high=middle / high)
    run = run_bench(tmp_path, "step_normal", cell)
    middle_us = settle_after_ramp(middle) * 1e6
    assert run.figure("settle_rise_us") == pytest.approx(middle_us, abs=0.01)
    assert run.figure("settle_fall_us") == pytest.approx(middle_us, abs=0.01)
    for step, tau in (("middle", middle), ("low", low), ("high", high)):
        settle, overshoot = STEP_FIGURES[step]
        expected = settle_after_ramp(tau) * 1e6
        assert run.figure(settle) == pytest.approx(expected, abs=0.01), step
        assert fails_row(f"step_normal.{settle}", run.figure(settle)) == (expected > 2), step
        assert run.figure(overshoot) == pytest.approx(0, abs=0.01), step


@pytest.mark.parametrize("middle, low, high", [(2e6, 2.88e6, 4e6), (4e6, 2e6, 2.88e6)])
def test_step_normal_overshoot_of_each_step(tmp_path, middle, low, high):
    """A second pole of 2 MHz, 2.88 MHz or 4 MHz behind a 2 MHz gain-bandwidth, a different one in each input
    range: about 16.3 %, 9.5 % and 4.3 %, each step its own, and above 10 % fails the step's row."""
    cell = courail(**STEP_RANGES, dut_cint=1e-3 / (2 * math.pi * OVERSHOOT_GBW), dut_pole2=middle,
                   dut_pole2_low=low, dut_pole2_high=high)
    run = run_bench(tmp_path, "step_normal", cell)
    expected = ramp_overshoot_pct(OVERSHOOT_GBW, middle)
    assert run.figure("overshoot_rise_pct") == pytest.approx(expected, abs=0.1)
    assert run.figure("overshoot_fall_pct") == pytest.approx(expected, abs=0.1)
    for step, pole in (("middle", middle), ("low", low), ("high", high)):
        settle, overshoot = STEP_FIGURES[step]
        expected = ramp_overshoot_pct(OVERSHOOT_GBW, pole)
        assert run.figure(overshoot) == pytest.approx(expected, abs=0.1), step
        assert fails_row(f"step_normal.{overshoot}", run.figure(overshoot)) == (expected > 10), step
        assert run.figure(settle) < 2, step


@pytest.mark.parametrize("side", ["low", "high"])
def test_step_normal_step_never_reached(tmp_path, side):
    """An output clipped 1 V from one rail never reaches the lower input of the low step (0.5 V), or the upper
    input of the high step (4.5 V): that step reads the whole 10 us hold time and the whole step as overshoot,
    which fail its rows, while the middle step and the other one settle as usual."""
    run = run_bench(tmp_path, "step_normal", courail(**{f"dut_gap_{side}": 1}))
    settle, overshoot = STEP_FIGURES[side]
    assert run.figure(settle) == 10
    assert run.figure(overshoot) == 100
    assert fails_row(f"step_normal.{settle}", 10) and fails_row(f"step_normal.{overshoot}", 100)
    usual = settle_after_ramp(20e-9) * 1e6
    for step in {"middle", "low", "high"} - {side}:
        assert run.figure(STEP_FIGURES[step][0]) == pytest.approx(usual, abs=0.01), step
        assert run.figure(STEP_FIGURES[step][1]) == pytest.approx(0, abs=0.01), step


# loop

def loop_gain(frequency, gm=1e-3, cint=20e-12, gain=1e6, pole2=1e12, pole3=1e12, allpass=1e12, bump=0.0,
              bump_freq=20e6, bump_q=2.0, rout=1e-3, cin=0.0):
    """The stand-in's loop gain: integrator with finite gain, second and third poles, three all-pass sections,
    band-pass bump, then its output resistance into the bench's 20 pF || 10 kOhm and the capacitance on inn."""
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * bump_freq
    band_pass = (s / (bump_q * w0)) / (1 + s / (bump_q * w0) + (s / w0) ** 2)
    lag = ((1 - s / (2 * math.pi * allpass)) / (1 + s / (2 * math.pi * allpass))) ** 3
    load = 1 / (1 / 10e3 + s * (20e-12 + cin))
    return (gm / (gm / gain + s * cint) / (1 + s / (2 * math.pi * pole2)) / (1 + s / (2 * math.pi * pole3)) * lag
            * (1 + bump * band_pass) * load / (rout + load))


def loop_phases(grid, **model):
    """The loop gain on a grid of frequencies and its unwrapped phase in degrees."""
    gains = [loop_gain(frequency, **model) for frequency in grid]
    phases = [math.degrees(cmath.phase(gains[0]))]
    for before, after in zip(gains, gains[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))
    return gains, phases


def falling_crossings(**model):
    """(MHz, phase margin in degrees) at each fall of the loop gain through 0 dB, 1 Hz to 1 GHz."""
    grid = [10 ** (k / 1000) for k in range(9001)]
    gains, phases = loop_phases(grid, **model)
    phases = [math.radians(phase) for phase in phases]

    found = []
    for k in range(len(grid) - 1):
        if abs(gains[k]) >= 1 > abs(gains[k + 1]):
            low, high = grid[k], grid[k + 1]
            for _ in range(50):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if abs(loop_gain(middle, **model)) >= 1 else (low, middle)
            phase = phases[k] + cmath.phase(loop_gain(low, **model) / gains[k])
            found.append((low / 1e6, 180 + math.degrees(phase)))
    return found


def phase_crossings(**model):
    """(MHz, gain margin in dB) at each crossing of the phase through -180 degrees, wrapped, either way, from the
    UGBW up to 1 GHz."""
    falls = falling_crossings(**model)
    if not falls:
        return []
    ugbw = falls[0][0] * 1e6
    grid = [10 ** (k / 1000) for k in range(9001)]
    gains, phases = loop_phases(grid, **model)
    found = []
    for k in range(len(grid) - 1):
        # the odd multiple of 180 degrees between the two phases, if any
        target = 360 * math.floor((max(phases[k], phases[k + 1]) + 180) / 360) - 180
        if grid[k + 1] < ugbw or not min(phases[k], phases[k + 1]) <= target <= max(phases[k], phases[k + 1]):
            continue
        low, high, low_phase = grid[k], grid[k + 1], phases[k]
        for _ in range(50):
            middle = math.sqrt(low * high)
            phase = low_phase + math.degrees(cmath.phase(loop_gain(middle, **model) / loop_gain(low, **model)))
            if (phase - target) * (low_phase - target) > 0:
                low, low_phase = middle, phase
            else:
                high = middle
        if low >= ugbw:
            found.append((low / 1e6, -20 * math.log10(abs(loop_gain(low, **model)))))
    return found


def gain_margin(**model):
    """The smallest gain margin over the crossings, in dB, or the margin at 1 GHz without one, or 0 for a loop that
    never crosses 0 dB."""
    if not falling_crossings(**model):
        return 0.0
    crossings = phase_crossings(**model)
    if not crossings:
        return -20 * math.log10(abs(loop_gain(1e9, **model)))
    return min(margin for _, margin in crossings)


def loop_cell(model):
    """The stand-in set to a loop_gain model (cint, the poles, the all-pass sections and the bump)."""
    return courail(**{f"dut_{key}": value for key, value in model.items()})


@pytest.mark.parametrize("input_side", [0, 1])
def test_loop_two_poles(tmp_path, input_side):
    """5 MHz gain-bandwidth and a second pole at 20 MHz: 4.86 MHz and 76.3 degrees. The phase never reaches
    -180 degrees, so the gain margin is read at 1 GHz, about 80 dB."""
    model = {"cint": 1e-3 / (2 * math.pi * 5e6), "pole2": 20e6}
    (ugbw, margin), = falling_crossings(**model)
    assert phase_crossings(**model) == []
    run = run_bench(tmp_path, "loop", loop_cell(model), input_side=input_side)
    assert run.figure("ugbw_mhz") == pytest.approx(ugbw, rel=0.005)
    assert run.figure("phase_margin_deg") == pytest.approx(margin, abs=0.5)
    assert run.figure("gain_margin_db") == pytest.approx(-20 * math.log10(abs(loop_gain(1e9, **model))), abs=0.1)


@pytest.mark.parametrize("shape, model", [
    ("bump, second fall worse", {"pole2": 200e6, "bump": 10, "bump_freq": 40e6, "bump_q": 3}),
    ("notch, first fall worse", {"pole2": 40e6, "bump": -0.9, "bump_freq": 1.5e6, "bump_q": 1}),
])
def test_loop_worst_of_two_falls(tmp_path, shape, model):
    """With two falls through 0 dB the UGBW is the first and the margin the worse of the two."""
    model = {"cint": 1e-3 / (2 * math.pi * 5e6), **model}
    falls = falling_crossings(**model)
    assert len(falls) == 2, shape
    run = run_bench(tmp_path, "loop", loop_cell(model), input_side=0)
    assert run.figure("ugbw_mhz") == pytest.approx(falls[0][0], rel=0.005)
    assert run.figure("phase_margin_deg") == pytest.approx(min(margin for _, margin in falls), abs=1)


# Only the NMOS pair works, and only above 4 V, so input_side = 1 (vdd - 0.5 V) runs and -1 (0.5 V) is dead.
TOP_PAIR_ONLY = {"dut_pair_n_min": 4, "dut_pair_p_headroom": 6}


def test_loop_input_side(tmp_path):
    """input_side = 1 puts the input near vdd, where the only working pair is, and -1 near ground."""
    model = {"cint": 1e-3 / (2 * math.pi * 5e6), "pole2": 20e6}
    (ugbw, margin), = falling_crossings(**model)
    cell = courail(**TOP_PAIR_ONLY, dut_cint=model["cint"], dut_pole2=model["pole2"])
    top = run_bench(tmp_path / "top", "loop", cell, input_side=1)
    assert top.figure("ugbw_mhz") == pytest.approx(ugbw, rel=0.005)
    assert top.figure("phase_margin_deg") == pytest.approx(margin, abs=0.5)
    bottom = run_bench(tmp_path / "bottom", "loop", cell, input_side=-1)
    assert bottom.figure("ugbw_mhz") == 0
    assert bottom.figure("gain_margin_db") == 0


def test_loop_keeps_the_input_load(tmp_path):
    """With 1 kOhm of output resistance, 20 pF on inn forms a pole with the load. The bench reads the loop gain with
    that capacitance on out, about 12 degrees below what a break that drives inn from a source would read."""
    model = {"cint": 1e-3 / (2 * math.pi * 5e6), "pole2": 20e6, "rout": 1e3}
    (ugbw, margin), = falling_crossings(**model, cin=20e-12)
    (_, unloaded), = falling_crossings(**model)
    assert unloaded - margin > 10
    run = run_bench(tmp_path, "loop", loop_cell({**model, "cin": 20e-12}), input_side=0)
    assert run.figure("ugbw_mhz") == pytest.approx(ugbw, rel=0.005)
    assert run.figure("phase_margin_deg") == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("gain", [1e6, -8e4], ids=["right_sign", "rhp_pole"])
def test_loop_phase_at_1hz(tmp_path, gain):
    """An integrator with a DC gain of 1e6 lags about 7 degrees at 1 Hz and passes the sign row. A DC gain of -8e4
    puts a right-half-plane pole near 100 Hz, about -179.4 degrees at 1 Hz, which fails it, while the loop
    still closes stably at its crossing."""
    model = {"gain": gain}
    expected = math.degrees(cmath.phase(loop_gain(1.0, **model)))
    (ugbw, margin), = falling_crossings(**model)
    run = run_bench(tmp_path, "loop", loop_cell(model), input_side=0)
    phase = run.figure("phase_1hz_deg")
    assert phase == pytest.approx(expected, abs=0.05)
    assert fails_row("loop.phase_1hz_deg", phase) == (gain < 0)
    assert run.figure("ugbw_mhz") == pytest.approx(ugbw, rel=0.005)
    assert run.figure("phase_margin_deg") == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("garble", [{"dut_polarity": -1}, {"dut_rout": "1T"}], ids=["inverted", "output_missing"])
def test_loop_garbled(tmp_path, garble):
    """Positive feedback, or no output, prints 0 for the UGBW and both margins, which fails their rows."""
    run = run_bench(tmp_path, "loop", courail(**garble), input_side=0)
    assert run.figure("ugbw_mhz") == 0
    assert run.figure("phase_margin_deg") == 0
    assert run.figure("gain_margin_db") == 0
    assert fails_row("loop.ugbw_mhz", 0) and fails_row("loop.phase_margin_deg", 0)
    assert fails_row("loop.gain_margin_db", 0)


# An integrator with two more poles: the phase crosses -180 degrees once, at sqrt(pole2 pole3), where the gain is
# gbw / f / sqrt((1 + (f/pole2)^2) (1 + (f/pole3)^2)): 21.6 dB for 5 MHz, 20 MHz and 40 MHz (passes the 10 dB row),
# 8 dB for 8 MHz, 10 MHz and 10 MHz (fails it)
@pytest.mark.parametrize("gbw, pole2, pole3", [(5e6, 20e6, 40e6), (8e6, 10e6, 10e6)])
def test_loop_gain_margin_third_pole(tmp_path, gbw, pole2, pole3):
    """One crossing of -180 degrees: its gain margin, as a positive number of dB."""
    model = {"cint": 1e-3 / (2 * math.pi * gbw), "pole2": pole2, "pole3": pole3}
    crossing = math.sqrt(pole2 * pole3)
    expected = 20 * math.log10(crossing / gbw * math.sqrt((1 + crossing ** 2 / pole2 ** 2)
                                                          * (1 + crossing ** 2 / pole3 ** 2)))
    (_, margin), = phase_crossings(**model)
    assert margin == pytest.approx(expected, abs=0.05)
    run = run_bench(tmp_path, "loop", loop_cell(model), input_side=0)
    assert run.figure("gain_margin_db") == pytest.approx(margin, abs=0.1)
    assert fails_row("loop.gain_margin_db", run.figure("gain_margin_db")) == (margin < 10)


@pytest.mark.parametrize("shape, model", [
    # three all-pass sections behind the integrator: -180 degrees near 54 MHz and -540 near 750 MHz
    ("delay, first worse", {"allpass": 200e6}),
    # the same with a bump near the second crossing, 30 times up at 600 MHz
    ("delay and bump, second worse", {"allpass": 200e6, "bump": 30, "bump_freq": 600e6, "bump_q": 3}),
    # a notch behind a second pole dips the phase below -180 degrees and brings it back
    ("notch, down then up, first worse", {"pole2": 20e6, "bump": -0.9, "bump_freq": 40e6, "bump_q": 2}),
])
def test_loop_gain_margin_worst_crossing(tmp_path, shape, model):
    """With two crossings of -180 degrees at gain margins at least 5 dB apart, the smaller is printed, whichever
    crossing it is."""
    model = {"cint": 1e-3 / (2 * math.pi * 5e6), **model}
    crossings = phase_crossings(**model)
    assert len(crossings) == 2, shape
    (_, first), (_, second) = crossings
    assert abs(first - second) > 5 and (first < second) == ("first worse" in shape), shape
    run = run_bench(tmp_path, "loop", loop_cell(model), input_side=0)
    assert run.figure("gain_margin_db") == pytest.approx(min(first, second), abs=0.1)


# overload

# The input returns from vdd at 12 us to vdd - 0.5 V at 12.1 us (from 0 at 29 us to 0.5 V at 29.1 us), passing the
# stand-in's latch threshold 0.1 V inside the rail at 12.02 us (29.02 us), and the deck reads the output 5 us after
# the return, at 17.1 us (34.1 us).
LATCH_HELD_US = 17.1 - 12.02
# closed-loop time constant of the stand-in, 20 pF / 1 mS
LOOP_TAU = 20e-9


def test_overload_recovers(tmp_path):
    """A buffer that leaves each rail without a trace reads about 0 on both rails, and passes the row."""
    run = run_bench(tmp_path, "overload", courail())
    assert run.returncode == 0, run.tail()
    for name in ("top_error_mv", "bottom_error_mv", "error_mv"):
        assert run.figure(name) == pytest.approx(0, abs=0.01), name
    assert not fails_row("overload.error_mv", run.figure("error_mv"))


@pytest.mark.parametrize("vdd", [4.5, 5.0, 5.5])
def test_overload_stuck_at_the_top(tmp_path, vdd):
    """An input offset of 1 V left by the top overload holds the output at its clip 10 mV below vdd, 490 mV above
    vdd - 0.5 V, at any supply, and fails the row. The same offset keeps the output from reaching 0.5 V before the
    bottom overload, so that rail counts the whole 0.5 V."""
    run = run_bench(tmp_path, "overload", courail(dut_latch_top=1), vdd=vdd)
    assert run.figure("top_error_mv") == pytest.approx(490, abs=0.5)
    assert run.figure("bottom_error_mv") == 500
    assert run.figure("error_mv") == 500
    assert fails_row("overload.error_mv", run.figure("error_mv"))


def test_overload_stuck_at_the_bottom(tmp_path):
    """An offset of 1 V down left by the bottom overload alone holds the output 10 mV above ground, 490 mV below
    0.5 V: the bottom error reads it and the top error does not."""
    run = run_bench(tmp_path, "overload", courail(dut_latch_bottom=1))
    assert run.figure("top_error_mv") == pytest.approx(0, abs=0.01)
    assert run.figure("bottom_error_mv") == pytest.approx(490, abs=0.5)
    assert run.figure("error_mv") == pytest.approx(490, abs=0.5)
    assert fails_row("overload.error_mv", run.figure("error_mv"))


@pytest.mark.parametrize("side", ["top", "bottom"])
@pytest.mark.parametrize("tau_us", [1, 2])
def test_overload_slow_recovery(tmp_path, side, tau_us):
    """A 500 mV offset that decays over tau once the input leaves the rail, followed by the loop, is 500 mV
    exp(-5.08 us / tau) / (1 - 20 ns / tau) at the reading: about 39.8 mV for 2 us and 3.2 mV for 1 us, each on
    its own rail."""
    run = run_bench(tmp_path, "overload", courail(**{f"dut_latch_{side}": 0.5, "dut_latch_tau": f"{tau_us}u"}))
    tau = tau_us * 1e-6
    expected = 500 * math.exp(-LATCH_HELD_US * 1e-6 / tau) / (1 - LOOP_TAU / tau)
    other = {"top": "bottom", "bottom": "top"}[side]
    assert run.figure(f"{side}_error_mv") == pytest.approx(expected, rel=0.01)
    assert run.figure(f"{other}_error_mv") < 0.05 * expected
    assert run.figure("error_mv") == pytest.approx(expected, rel=0.01)
    assert fails_row("overload.error_mv", run.figure("error_mv"))



def test_overload_output_missing(tmp_path):
    """An open output sits at mid-supply before and after each overload, so it never reaches its input there and
    each rail counts the whole 0.5 V."""
    run = run_bench(tmp_path, "overload", courail(dut_rout="1T"))
    assert run.figure("top_error_mv") == 500
    assert run.figure("bottom_error_mv") == 500
    assert fails_row("overload.error_mv", run.figure("error_mv"))

# noise

def thermal_nv(ohms, kelvin=300.15):
    return math.sqrt(4 * BOLTZMANN * kelvin * ohms) * 1e9


@pytest.mark.parametrize("input_side", [-1, 0, 1])
def test_noise_white_and_low_frequency(tmp_path, input_side):
    """24 kOhm in series with the input, and 2 MOhm behind a 100 Hz pole, referred to the input at 27 C."""
    cell = courail(dut_rnoise="24k", dut_rlow="2Meg", dut_low_corner=100)
    run = run_bench(tmp_path, "noise", cell, input_side=input_side)
    for name, frequency in (("noise_10hz_nv", 10), ("noise_10khz_nv", 1e4)):
        ohms = 24e3 + 2e6 / (1 + (frequency / 100) ** 2)
        assert run.figure(name) == pytest.approx(thermal_nv(ohms), rel=0.002), name


def test_noise_input_side(tmp_path):
    """With only the top pair working, input_side = 1 reads the series resistor's noise and -1 prints nothing."""
    cell = courail(**TOP_PAIR_ONLY, dut_rnoise="24k")
    top = run_bench(tmp_path / "top", "noise", cell, input_side=1)
    assert top.figure("noise_10khz_nv") == pytest.approx(thermal_nv(24e3), rel=0.002)
    bottom = run_bench(tmp_path / "bottom", "noise", cell, input_side=-1)
    assert bottom.figures("noise_10khz_nv") == []


@pytest.mark.parametrize("garble", [{"dut_polarity": -1}, {"dut_rout": "1T"}], ids=["inverted", "output_missing"])
def test_noise_garbled(tmp_path, garble):
    """A buffer that does not follow has no input-referred noise, so neither figure is printed."""
    run = run_bench(tmp_path, "noise", courail(dut_rnoise="24k", **garble), input_side=0)
    assert run.figures("noise_10khz_nv") == []
    assert run.figures("noise_10hz_nv") == []


# startup

START_DELAY = 2e-6


def sigmoid(value):
    return 1 / (1 + math.exp(-value))


def logic_lost_settle(input_side, vdd=5.0, vdd_logic=1.8, loss=30e-6, fall=1e-6, tau=20e-9):
    """Case e in us from the start of the vdd_logic fall. The stand-in's test mode lets go as its logic_ok falls,
    so the working weight is 1 - logic_ok times the mode input's own sigmoid, and the output closes on the input
    at that weight over tau, from 0 V until it is 10 mV short."""
    target = vdd / 2 + input_side * (vdd / 2 - 0.5)
    needed = tau * math.log(target / 0.01)
    step = 1e-11
    time, done = 0.0, 0.0
    while done < needed:
        logic = vdd_logic * max(1 - (time + step / 2) / fall, 0)
        done += (1 - sigmoid((logic - 1) / 0.02) * sigmoid(logic / 2 / 0.02)) * step
        time += step
    return time * 1e6


def startup_expected(needs_logic, input_side, vdd=5.0, vdd_logic=1.8):
    """Settling of cases a to e in us. For a to d: the last of vdd at 3 V, iref at 5 uA and (if needed) vdd_logic
    at 1 V, then the start-up delay, then a 20 ns lag from 10 mV up to the input. A cell that needs vdd_logic
    never recovers in case e."""
    vdd_at = 3 / vdd * 1e-6
    logic_at = 1 / vdd_logic * 1e-6
    iref_at = 10.05e-6
    target = vdd / 2 + input_side * (vdd / 2 - 0.5)
    tail = 20e-9 * math.log((target - 0.01) / 0.01)
    ready = {
        "a": max(vdd_at, 5e-6 + logic_at if needs_logic else 0),
        "b": 5e-6 + vdd_at,
        "c": math.inf if needs_logic else vdd_at,
        "d": max(vdd_at, iref_at),
    }
    result = {}
    for case, at in ready.items():
        if math.isinf(at):
            result[case] = 60.0
        else:
            result[case] = (at + START_DELAY + tail - (5e-6 if case == "b" else 0)) * 1e6
    result["e"] = 60.0 if needs_logic else logic_lost_settle(input_side, vdd, vdd_logic)
    return [result[case] for case in "abcde"]


@pytest.mark.parametrize("needs_logic, input_side", [(0, 1), (0, -1), (1, -1)])
def test_startup_each_case(tmp_path, needs_logic, input_side):
    """Case d (iref late) is slowest for a cell that needs vdd and iref. A cell that also needs vdd_logic is
    slow in case a, and never starts in case c or comes back in case e, which then read the whole 60 us run.
    Case e reads about 0.5 us near either rail."""
    cell = courail(dut_start_delay=START_DELAY, dut_needs_logic=needs_logic)
    run = run_bench(tmp_path, "startup", cell, input_side=input_side)
    expected = startup_expected(needs_logic, input_side)
    assert run.figures("settle_us") == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("input_side", [-1, 1])
def test_startup_mode_kept_without_logic(tmp_path, input_side):
    """A test mode that stays latched once vdd_logic is lost leaves case e off its input for the rest of the run,
    which fails the row. The other cases never assert a mode and are unchanged."""
    cell = courail(dut_start_delay=START_DELAY, dut_mode_hold=1)
    run = run_bench(tmp_path, "startup", cell, input_side=input_side)
    settle = run.figures("settle_us")
    assert settle[:4] == pytest.approx(startup_expected(0, input_side)[:4], abs=0.03)
    assert settle[4] == 60
    assert fails_row("startup.settle_us", settle[4])


def test_startup_mode_that_follows(tmp_path):
    """Where the mode's own pair still follows the input, the output is already within 10 mV when vdd_logic falls,
    and case e reads 0, not a negative time."""
    cell = courail(dut_start_delay=START_DELAY, dut_pair_n_min=0)
    run = run_bench(tmp_path, "startup", cell, input_side=-1)
    assert run.figures("settle_us")[4] == 0


def test_startup_output_missing(tmp_path):
    """An output that never reaches its input reads the whole run in every case."""
    run = run_bench(tmp_path, "startup", courail(dut_rout="1T"), input_side=1)
    assert run.figures("settle_us") == [60, 60, 60, 60, 60]
    assert fails_row("startup.settle_us", 60)


# mode_check

@pytest.mark.parametrize("worse", ["pmos_only", "nmos_only"])
def test_mode_check_worse_mode(tmp_path, worse):
    """Disabled tail 2 % against 0.5 %, working tail change 3 % against 1 %, error 4 mV against 1 mV: the worse
    mode is printed, whichever it is."""
    big, small = ("p", "n") if worse == "pmos_only" else ("n", "p")
    cell = courail(**{
        f"dut_off_share_{big}": 0.02, f"dut_off_share_{small}": 0.005,
        f"dut_tail_change_{big}": 0.03, f"dut_tail_change_{small}": 0.01,
        f"dut_vos_{big}": "-4m", f"dut_vos_{small}": "1m",
    })
    run = run_bench(tmp_path, "mode_check", cell)
    assert run.figure("disabled_tail_pct") == pytest.approx(2, abs=0.01)
    assert run.figure("working_tail_change_pct") == pytest.approx(3, abs=0.01)
    assert run.figure("mode_error_mv") == pytest.approx(4, abs=0.01)


def test_mode_check_tails_off(tmp_path):
    """With no tail current in any mode, the disabled tail reads 100 % of normal and fails its row."""
    run = run_bench(tmp_path, "mode_check", courail(dut_tail=0))
    share = run.figure("disabled_tail_pct")
    assert share == pytest.approx(100, abs=0.1)
    assert fails_row("mode_check.disabled_tail_pct", share)


@pytest.mark.parametrize("steer", [0.3, 0.6])
def test_mode_check_steering_pair_counts(tmp_path, steer):
    """A steering pair that carries part of the NMOS tail through resistors 3.5 times Rs adds its drops to the
    disabled share and the working change, at Rs's scale, so both read above the true 0.8 % and 2 %."""
    cell = courail(dut_steer_n=steer, dut_off_share_n=0.008, dut_tail_change_n=0.02)
    run = run_bench(tmp_path, "mode_check", cell)
    scale = (1 - steer + 3.5 * steer) / (1 - steer)
    assert run.figure("disabled_tail_pct") == pytest.approx(0.8 * scale, rel=1e-3)
    assert run.figure("working_tail_change_pct") == pytest.approx(2 * scale, rel=1e-3)


def test_mode_check_pmos_pair_missing(tmp_path):
    """Without the PMOS pair's labelled nets the tail figures are not numbers, and the mode error is still read."""
    run = run_bench(tmp_path, "mode_check", without_line(courail(), "xin_p"))
    assert any("xin_p" in line for line in run.errors())
    assert math.isnan(run.figure("disabled_tail_pct"))
    assert math.isnan(run.figure("working_tail_change_pct"))
    assert run.figure("mode_error_mv") == pytest.approx(0, abs=0.01)


# operating_point

IQ = 200e-6


def iq_at(volts, slope_p, slope_n, curve, vdd=5.0):
    shift = volts - vdd / 2
    return IQ * (1 + (slope_p + slope_n) / 2 * shift + curve * shift ** 2)


@pytest.mark.parametrize("order", ["mid_worse_n", "mid_worse_p"])
def test_operating_point_cascode_vds(tmp_path, order):
    """Each cascode's Vds is the lower of mid-supply and vdd - 0.5 V, whichever point that is, positive for both
    the PMOS (fold_top_b above gate_p) and the NMOS (gate_n above fold_bot_b)."""
    p_mid, p_high, n_mid, n_high = (0.35, 0.21, 0.16, 0.25) if order == "mid_worse_n" else (0.21, 0.35, 0.25, 0.16)
    cell = courail(dut_cas_p_mid=p_mid, dut_cas_p_high=p_high, dut_cas_n_mid=n_mid, dut_cas_n_high=n_high)
    run = run_bench(tmp_path, "operating_point", output_sensed(cell), include=OUTPUT_SENSE)
    assert run.figure("cascode_p_vds_mv") == pytest.approx(210, abs=0.1)
    assert run.figure("cascode_n_vds_mv") == pytest.approx(160, abs=0.1)


def test_operating_point_cascode_short_of_vdsat(tmp_path):
    """Cascodes left 120 mV and 100 mV, below the largest Vdsat plus 50 mV, fail their rows."""
    cell = courail(dut_cas_p_mid=0.12, dut_cas_p_high=0.3, dut_cas_n_mid=0.3, dut_cas_n_high=0.1)
    run = run_bench(tmp_path, "operating_point", output_sensed(cell), include=OUTPUT_SENSE)
    for name, volts in (("cascode_p_vds_mv", 120), ("cascode_n_vds_mv", 100)):
        assert run.figure(name) == pytest.approx(volts, abs=0.1), name
        assert fails_row(f"operating_point.{name}", run.figure(name)), name


@pytest.mark.parametrize("slope_p, slope_n", [(0.1, -0.05), (-0.1, 0.05)])
def test_operating_point_output_currents(tmp_path, slope_p, slope_n):
    """Output currents at mid-supply and at vdd - 0.5 V, and the worst quiescent deviation over the sweep,
    at the top end or the bottom end."""
    curve = 0.01
    cell = courail(dut_iq=IQ, dut_iq_slope_p=slope_p, dut_iq_slope_n=slope_n, dut_iq_curve=curve)
    run = run_bench(tmp_path, "operating_point", output_sensed(cell), include=OUTPUT_SENSE)
    assert run.figure("iout_p_mid_ua") == pytest.approx(200, abs=0.01)
    assert run.figure("iout_n_mid_ua") == pytest.approx(200, abs=0.01)
    assert run.figure("iout_p_high_ua") == pytest.approx(200 * (1 + 2 * slope_p + 4 * curve), abs=0.01)
    assert run.figure("iout_n_high_ua") == pytest.approx(200 * (1 + 2 * slope_n + 4 * curve), abs=0.01)

    sweep = [0.2 + 0.05 * k for k in range(93)]
    worst = max(abs(iq_at(volts, slope_p, slope_n, curve) - IQ) / IQ * 100 for volts in sweep)
    assert run.figure("iq_deviation_pct") == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("pmos_only, nmos_only", [(0.08, 0.03), (-0.03, -0.08)])
def test_operating_point_test_modes(tmp_path, pmos_only, nmos_only):
    """Quiescent current 8 % off in one test mode and 3 % in the other: 8 % is printed, either way round."""
    cell = courail(dut_iq_change_pmos_only=pmos_only, dut_iq_change_nmos_only=nmos_only)
    run = run_bench(tmp_path, "operating_point", output_sensed(cell), include=OUTPUT_SENSE)
    assert run.figure("iq_test_mode_deviation_pct") == pytest.approx(8, abs=0.01)


def test_operating_point_output_stage_off(tmp_path):
    """An output stage with no current fails the output current rows."""
    run = run_bench(tmp_path, "operating_point", output_sensed(courail(dut_iq=0)), include=OUTPUT_SENSE)
    for name in ("iout_p_mid_ua", "iout_n_mid_ua", "iout_p_high_ua", "iout_n_high_ua"):
        assert fails_row(f"operating_point.{name}", run.figure(name)), name


@pytest.mark.parametrize("missing, read", [("bcas_p", "cascode_n_vds_mv"), ("bcas_n", "cascode_p_vds_mv")])
def test_operating_point_cascode_net_missing(tmp_path, missing, read):
    """Without gate_p (or gate_n) that cascode's Vds is not a number and fails its row, while the other cascode
    and the currents are still read."""
    run = run_bench(tmp_path, "operating_point", output_sensed(without_line(courail(), missing)), include=OUTPUT_SENSE)
    lost = ({"cascode_p_vds_mv", "cascode_n_vds_mv"} - {read}).pop()
    assert math.isnan(run.figure(lost))
    assert fails_row(f"operating_point.{lost}", run.figure(lost))
    assert run.figure(read) == pytest.approx(300, abs=0.1)
    assert run.figure("iout_p_mid_ua") == pytest.approx(200, abs=0.01)


# bias_monitor

@pytest.mark.parametrize("low, absent", [("3n", "7n"), ("7n", "3n")])
def test_bias_monitor_current_and_leakage(tmp_path, low, absent):
    """9.3 uA sunk while asserted, and the larger leakage of the two off cases, as positive numbers."""
    cell = courail(dut_imon="9.3u", dut_leak_low=low, dut_leak_absent=absent)
    run = run_bench(tmp_path, "bias_monitor", cell)
    assert run.figure("ibias_on_ua") == pytest.approx(9.3, abs=0.01)
    assert run.figure("ibias_off_na") == pytest.approx(7, abs=0.01)


def test_bias_monitor_pin_open(tmp_path):
    """A monitor that sinks nothing fails the current row."""
    run = run_bench(tmp_path, "bias_monitor", without_line(courail(), "bmonitor"))
    current = run.figure("ibias_on_ua")
    assert current == pytest.approx(0, abs=0.01)
    assert fails_row("bias_monitor.ibias_on_ua", current)


def test_bias_monitor_sourcing(tmp_path):
    """A monitor that sources its 10 uA instead of sinking it reads -10 uA and fails the row."""
    run = run_bench(tmp_path, "bias_monitor", courail(dut_imon="-10u"))
    current = run.figure("ibias_on_ua")
    assert current == pytest.approx(-10, abs=0.01)
    assert fails_row("bias_monitor.ibias_on_ua", current)


# level_shifter

def run_shifter(folder, **values):
    return run_bench(folder, "level_shifter", level_shifter(**values), include="build/netlist/level_shifter.spice")


@pytest.mark.parametrize("rise_tau, fall_tau", [(30e-9, 12e-9), (12e-9, 30e-9)])
def test_level_shifter_delays(tmp_path, rise_tau, fall_tau):
    """A lag of 30 ns one way and 12 ns the other crosses half-way after tau ln 2, each edge on its own."""
    run = run_shifter(tmp_path, shift_rise_tau=rise_tau, shift_fall_tau=fall_tau)
    assert run.figure("rise_delay_ns") == pytest.approx(rise_tau * math.log(2) * 1e9, abs=0.3)
    assert run.figure("fall_delay_ns") == pytest.approx(fall_tau * math.log(2) * 1e9, abs=0.3)


def test_level_shifter_levels_and_currents(tmp_path):
    """Output levels in each phase, and supply currents with in high (test) and low (normal)."""
    run = run_shifter(tmp_path, shift_idd_high="2u", shift_idd_low="0.5u", shift_ilogic="0.1u")
    for name, volts in (("out_rest_v", 0), ("out_high_v", 5), ("outb_low_v", 0), ("out_low_v", 0),
                        ("outb_high_v", 5)):
        assert run.figure(name) == pytest.approx(volts, abs=0.001), name
    assert run.figure("idd_test_ua") == pytest.approx(2, abs=0.01)
    assert run.figure("idd_normal_ua") == pytest.approx(0.5, abs=0.01)
    assert run.figure("ilogic_test_ua") == pytest.approx(0.1, abs=0.001)
    assert run.figure("ilogic_normal_ua") == pytest.approx(0.1, abs=0.001)


def test_level_shifter_stuck_low(tmp_path):
    """A shifter that never flips reads 2000 ns each way, which fails both delay rows."""
    run = run_shifter(tmp_path, shift_stuck_low=1)
    for name in ("rise_delay_ns", "fall_delay_ns"):
        assert run.figure(name) == 2000
        assert fails_row(f"level_shifter.{name}", 2000)


def test_level_shifter_stuck_high(tmp_path):
    """A shifter that powers up high fails the rest-state row and the fall delay row."""
    run = run_shifter(tmp_path, shift_stuck_high=1)
    rest, fall = run.figure("out_rest_v"), run.figure("fall_delay_ns")
    assert rest == pytest.approx(5, abs=0.001)
    assert fall > 1900
    assert fails_row("level_shifter.out_rest_v", rest) and fails_row("level_shifter.fall_delay_ns", fall)


# level_shifter_rest

def run_rest(folder, cell):
    return run_bench(folder, "level_shifter_rest", cell, include="build/netlist/level_shifter.spice")


def test_level_shifter_rest_normal(tmp_path):
    """A latch that rests in the normal-mode state reads out low and out_b at vdd, and passes its row."""
    run = run_rest(tmp_path, level_shifter())
    rest = run.figure("out_rest_v")
    assert rest == pytest.approx(0, abs=1e-4)
    assert run.figure("outb_rest_v") == pytest.approx(5, abs=1e-4)
    assert not fails_row("level_shifter_rest.out_rest_v", rest)


def test_level_shifter_rest_high(tmp_path):
    """A latch that rests high, in the test-mode state, fails its row."""
    run = run_rest(tmp_path, level_shifter(shift_stuck_high=1))
    rest = run.figure("out_rest_v")
    assert rest == pytest.approx(5, abs=1e-4)
    assert run.figure("outb_rest_v") == pytest.approx(0, abs=1e-4)
    assert fails_row("level_shifter_rest.out_rest_v", rest)


def test_level_shifter_rest_output_missing(tmp_path):
    """An out that nothing drives is charged by the bench's 10 nA test current, about 2.5 V on average over the
    last microsecond, and fails its row."""
    run = run_rest(tmp_path, without_line(level_shifter(), "bout"))
    rest = run.figure("out_rest_v")
    assert rest == pytest.approx(2.5, abs=0.05)
    assert fails_row("level_shifter_rest.out_rest_v", rest)
