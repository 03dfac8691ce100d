"""The model bench's readers on signals whose answer is known, and on missing or garbled simulator output."""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench
from measure import (MeasurementError, capacitance, columns, figures, noise_fit, share, transconductance,
                     transition, unity_crossing, zero_crossing)


def decades(start, stop, per_decade=50):
    count = int(round(math.log10(stop/start)*per_decade))
    return [start*10**(index/per_decade) for index in range(count + 1)]


def write_columns(path, scale, *vectors):
    lines = []
    for index, point in enumerate(scale):
        lines.append(" ".join(f"{point:.10e} {vector[index]:.10e}" for vector in vectors))
    path.write_text("\n".join(lines) + "\n")


# figures and data files

def test_figures_read_the_last_value():
    log = "gm_mid = 1e-3\nnoise\ngm_mid = 3.0e-4\nsat_plus = -2.5\n"
    assert figures(log, ["gm_mid", "sat_plus"]) == {"gm_mid": 3.0e-4, "sat_plus": -2.5}


def test_missing_figure_fails():
    with pytest.raises(MeasurementError):
        figures("gm_mid = 3e-4\n", ["gm_mid", "gm_out"])


@pytest.mark.parametrize("value", ["nan", "inf", "3.0e-4x", "-", "1,5"])
def test_garbled_figure_fails(value):
    with pytest.raises(MeasurementError):
        figures(f"gm_mid = {value}\n", ["gm_mid"])


def test_columns_read_every_vector(tmp_path):
    path = tmp_path / "sweep.txt"
    write_columns(path, [0.0, 0.5, 1.0], [1.0, 2.0, 3.0], [-1.0, -2.0, -3.0])
    scale, (first, second) = columns(path, 2)
    assert scale == [0.0, 0.5, 1.0]
    assert first == [1.0, 2.0, 3.0]
    assert second == [-1.0, -2.0, -3.0]


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        columns(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("text", [
    "0 1\n0.5 nan\n1 3\n",          # not a number
    "0 1\n0.5\n1 3\n",              # short line
    "0 1 0 2\n0.5 1 0.5 2\n",       # two vectors where one is expected
    "0 1\n",                        # one point
    "",                             # empty
])
def test_garbled_data_file_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        columns(path, 1)


# transconductance and the pairs' shares

def test_known_transconductance_from_slope():
    step = 1e-3
    gm = 300e-6
    plus = [gm*step/2 + bias for bias in (0.0, 1e-6, 5e-5)]
    minus = [-gm*step/2 + bias for bias in (0.0, 1e-6, 5e-5)]
    assert transconductance(plus, minus, step) == [pytest.approx(gm, rel=1e-9)]*3


def test_swapped_sweeps_give_negative_transconductance():
    step = 1e-3
    values = transconductance([-150e-9], [150e-9], step)
    assert values == [pytest.approx(-300e-6, rel=1e-9)]


def test_transconductance_needs_a_positive_step():
    with pytest.raises(MeasurementError):
        transconductance([1.0], [0.0], 0)


@pytest.mark.parametrize("rising, centre, width", [(True, 1.25, 0.3), (False, 3.3, 0.15)])
def test_known_transition(rising, centre, width):
    level = [index*0.01 for index in range(501)]
    gm = [300e-6*share(value, centre, width, rising) for value in level]
    found_centre, found_width = transition(level, gm, 300e-6, rising)
    assert found_centre == pytest.approx(centre, abs=1e-3)
    assert found_width == pytest.approx(width, rel=1e-2)


def test_transition_read_the_wrong_way_fails():
    level = [index*0.01 for index in range(501)]
    gm = [300e-6*share(value, 1.25, 0.3, True) for value in level]
    with pytest.raises(MeasurementError):
        transition(level, gm, 300e-6, rising=False)


def test_transition_needs_a_positive_reference():
    level = [0.0, 1.0, 2.0]
    with pytest.raises(MeasurementError):
        transition(level, [-1.0, -2.0, -3.0], -3.0, rising=True)


# offset

@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_known_offset(offset):
    step = [-0.01 + index*0.0002 for index in range(101)]
    current = [300e-6*(value + offset) for value in step]
    assert -zero_crossing(step, current) == pytest.approx(offset, abs=1e-9)


def test_no_zero_crossing_fails():
    step = [-0.01 + index*0.0002 for index in range(101)]
    with pytest.raises(MeasurementError):
        zero_crossing(step, [1e-6 + 1e-5*(value + 0.01) for value in step])


# unity-gain crossing

def test_one_pole_crossing():
    # A0 = 1e5 and a 10 Hz pole cross 1 at 10*sqrt(1e10 - 1) Hz, 90 degrees from -180
    frequency = decades(1, 1e9)
    gain = [1e5/(1 + 1j*value/10) for value in frequency]
    crossing, margin = unity_crossing(frequency, gain)
    assert crossing == pytest.approx(10*math.sqrt(1e10 - 1), rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_two_pole_crossing():
    # the second pole at the one-pole crossing puts the crossing at 0.786 of it, margin 51.8 degrees
    frequency = decades(1, 1e9)
    gain = [1e5/((1 + 1j*value/10)*(1 + 1j*value/1e6)) for value in frequency]
    crossing, margin = unity_crossing(frequency, gain)
    expected = 1e6*math.sqrt((math.sqrt(5) - 1)/2)
    assert crossing == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(expected/1e6)), abs=0.2)


def test_half_gain_halves_the_crossing():
    frequency = decades(1, 1e9)
    full, _ = unity_crossing(frequency, [1e5/(1 + 1j*value/10) for value in frequency])
    half, _ = unity_crossing(frequency, [0.5e5/(1 + 1j*value/10) for value in frequency])
    assert half/full == pytest.approx(0.5, rel=2e-3)


def test_wrong_sign_loop_has_no_margin():
    frequency = decades(1, 1e9)
    gain = [-1e5/(1 + 1j*value/10) for value in frequency]
    _, margin = unity_crossing(frequency, gain)
    assert margin == pytest.approx(-90, abs=0.1)


def test_loop_that_never_crosses_fails():
    frequency = decades(1, 1e5)
    with pytest.raises(MeasurementError):
        unity_crossing(frequency, [1e5/(1 + 1j*value/10) for value in frequency])


# noise and capacitance

def test_known_noise():
    frequency = decades(1, 1e6, 10)
    density = [math.sqrt(4e-16 + 1e-13/value) for value in frequency]
    white, flicker = noise_fit(frequency, density)
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert flicker == pytest.approx(1e-13, rel=1e-6)


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan")])
def test_bad_noise_density_fails(bad):
    frequency = decades(1, 1e6, 10)
    density = [math.sqrt(4e-16 + 1e-13/value) for value in frequency]
    density[5] = bad
    with pytest.raises(MeasurementError):
        noise_fit(frequency, density)


def test_known_capacitance():
    assert capacitance(2*math.pi*1e6*14.8e-12, 1e6) == pytest.approx(14.8e-12, rel=1e-9)


# ngspice runs and decks

@pytest.mark.parametrize("deck", [
    "missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n.end\n",
    "unknown model\nv1 a 0 1\nq1 a a 0 nomodel\n.control\nop\n.endc\n.end\n",
])
def test_failed_simulation_stops_the_bench(tmp_path, deck):
    bench.prepare(tmp_path, osdi=False)
    with pytest.raises(bench.SimulationError):
        bench.simulate(tmp_path, "broken", deck)


def test_simulation_log_is_returned(tmp_path):
    bench.prepare(tmp_path, osdi=False)
    log = bench.simulate(tmp_path, "divider", "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                         "let half = v(b)\necho \"half = $&half\"\n.endc\n.end\n")
    assert figures(log, ["half"]) == {"half": pytest.approx(1.0, rel=1e-9)}


def test_loop_deck_keeps_the_bench_and_writes_the_gain():
    deck = bench.loop_deck("header.spice", "* top cell")
    assert ".param input_side=0" in deck
    assert "* top cell" in deck and ".include build/netlist/courail_estimated.spice" not in deck
    assert "wrdata loop_gain.txt loop_real loop_imag" in deck
    assert "cload out mid 20p" in deck and "rload out mid 10k" in deck


def test_test_mode_deck_finds_the_register_from_the_root():
    deck = bench.project_deck("step_n_only", "header.spice", "* top cell", ".param input_side=0")
    assert "$ROOT" not in deck
    assert f'sim_args=["{bench.ROOT}/build/logic/step_n_only.vvp"]' in deck


def test_figure_named_error_is_no_error_line(tmp_path):
    bench.prepare(tmp_path, osdi=False)
    log = bench.simulate(tmp_path, "named", "named\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nlet error_span_mv = v(a)\n"
                         "echo \"error_span_mv = $&error_span_mv\"\n.endc\n.end\n")
    assert figures(log, ["error_span_mv"]) == {"error_span_mv": 2.0}


# a pair block and the output stage from known simulator output

def fake_pair_run(folder, kind, gm, centre, width, offset, gm_mid_scale=1.0, sat=100e-6):
    rising = kind == "n"
    level = [index*bench.LEVEL_STEP for index in range(101)]
    plus = [gm*share(value, centre, width, rising)*bench.GM_STEP/2 for value in level]
    write_columns(folder / f"{kind}_level_plus.txt", level, plus)
    write_columns(folder / f"{kind}_level_minus.txt", level, [-value for value in plus])
    step = [-0.01 + index*0.0002 for index in range(101)]
    write_columns(folder / f"{kind}_offset.txt", step, [gm*(value + offset) for value in step])
    frequency = decades(1, 1e6, 10)
    write_columns(folder / f"{kind}_noise.txt", frequency, [math.sqrt(4e-16 + 1e-13/value) for value in frequency])
    gm_mid = gm*share(2.5, centre, width, rising)*gm_mid_scale
    return f"gm_mid = {gm_mid:.10e}\nsat_plus = {sat:.6e}\nsat_minus = {-sat:.6e}\n"


@pytest.mark.parametrize("kind, centre", [("n", 1.2), ("p", 3.4)])
def test_pair_from_known_output(tmp_path, monkeypatch, kind, centre):
    log = fake_pair_run(tmp_path, kind, 300e-6, centre, 0.3, 1.5e-3)
    monkeypatch.setattr(bench, "simulate", lambda folder, name, deck: log)
    point = {"fold_top_a_v": 4.6, "fold_top_b_v": 4.6, "fold_bot_a_v": 0.45, "fold_bot_b_v": 0.45}
    found = bench.pair(tmp_path, kind, "header", "netlist", point, 5.0)
    assert found["gm"] == pytest.approx(300e-6, rel=2e-3)
    assert found["centre"] == pytest.approx(centre, abs=5e-3)
    assert found["width"] == pytest.approx(0.3, rel=3e-2)
    assert found["offset"] == pytest.approx(1.5e-3, abs=1e-7)
    assert found["isat"] == pytest.approx(100e-6)
    assert found["white"] == pytest.approx(4e-16, rel=1e-4)
    assert found["flicker"] == pytest.approx(1e-13, rel=1e-4)


def test_pair_with_swapped_outputs_fails(tmp_path, monkeypatch):
    log = fake_pair_run(tmp_path, "n", 300e-6, 1.2, 0.3, 0.0, gm_mid_scale=-1.0)
    monkeypatch.setattr(bench, "simulate", lambda folder, name, deck: log)
    point = {"fold_top_a_v": 4.6, "fold_top_b_v": 4.6}
    with pytest.raises(MeasurementError):
        bench.pair(tmp_path, "n", "header", "netlist", point, 5.0)


def test_pair_with_missing_noise_fails(tmp_path, monkeypatch):
    log = fake_pair_run(tmp_path, "p", 300e-6, 3.4, 0.3, 0.0)
    (tmp_path / "p_noise.txt").unlink()
    monkeypatch.setattr(bench, "simulate", lambda folder, name, deck: log)
    point = {"fold_bot_a_v": 0.45, "fold_bot_b_v": 0.45}
    with pytest.raises(MeasurementError):
        bench.pair(tmp_path, "p", "header", "netlist", point, 5.0)


POINT = {"out_v": 2.5, "gate_p_v": 4.2, "gate_n_v": 0.78, "fold_top_b_v": 4.56, "fold_bot_b_v": 0.47}


def stage_log(gm_out, miller_pf, out_pf, conductance):
    omega = 2*math.pi*1e6
    return (f"gm_out = {gm_out}\ngate_imag = {omega*0.3e-12}\nmiller_imag = {omega*miller_pf*1e-12}\n"
            f"out_imag = {omega*out_pf*1e-12}\nout_real = {conductance}\n")


def test_output_stage_from_known_output(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda folder, name, deck: stage_log(3.8e-3, 14.8, 15.0, 87e-6))
    found = bench.output_stage(tmp_path, "header", "netlist", POINT)
    assert found["miller"] == pytest.approx(14.8e-12, rel=1e-9)
    assert found["c_out"] == pytest.approx(0.2e-12, rel=1e-6)
    assert found["gm_out"] == pytest.approx(3.8e-3)
    assert found["c_gate"] == pytest.approx(0.3e-12, rel=1e-9)


@pytest.mark.parametrize("values", [(-3.8e-3, 14.8, 15.0, 87e-6), (3.8e-3, -14.8, 15.0, 87e-6),
                                    (3.8e-3, 14.8, 15.0, -87e-6)])
def test_output_stage_with_a_wrong_sign_fails(tmp_path, monkeypatch, values):
    monkeypatch.setattr(bench, "simulate", lambda folder, name, deck: stage_log(*values))
    with pytest.raises(MeasurementError):
        bench.output_stage(tmp_path, "header", "netlist", POINT)


def test_output_stage_with_a_missing_figure_fails(tmp_path, monkeypatch):
    log = stage_log(3.8e-3, 14.8, 15.0, 87e-6).replace("miller_imag", "miller")
    monkeypatch.setattr(bench, "simulate", lambda folder, name, deck: log)
    with pytest.raises(MeasurementError):
        bench.output_stage(tmp_path, "header", "netlist", POINT)
