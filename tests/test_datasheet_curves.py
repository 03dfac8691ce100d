"""Readings of the datasheet's curves, on synthetic sweeps and run folders whose figures are known."""

import importlib.util
import math
import statistics
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("readings", ROOT / "doc" / "datasheet" / "readings.py")
readings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readings)

# 10 pF to 1 nF, ten points a decade, as curves.py sweeps them
LOADS = [10e-12 * 10 ** (k / 10) for k in range(21)]


def falling(top, slope):
    """A margin that falls by slope degrees a decade of load from top at 10 pF, straight on log load."""
    return [top - slope * math.log10(load / 10e-12) for load in LOADS]


def test_known_crossings():
    # 80 deg at 10 pF, 20 deg a decade: 55 deg at 10^1.25 and 45 deg at 10^1.75 times 10 pF
    lines, crossings = readings.margin_lines(list(zip(LOADS, falling(80, 20))), (55, 45))
    assert crossings[55] == pytest.approx(10e-12 * 10 ** 1.25, rel=1e-9)
    assert crossings[45] == pytest.approx(10e-12 * 10 ** 1.75, rel=1e-9)
    assert lines == ["load_c_pm55_pf = 178", "load_c_pm45_pf = 562"]


def test_crossing_between_points_of_a_bent_curve():
    loads = [10e-12, 100e-12, 1e-9]
    margins = [70, 60, 30]
    # 55 deg is a sixth of the way from 100 pF to 1 nF on log load
    assert readings.largest_load(loads, margins, 55) == pytest.approx(100e-12 * 10 ** (1 / 6), rel=1e-9)
    assert readings.largest_load(loads, margins, 65) == pytest.approx(10e-12 * 10 ** 0.5, rel=1e-9)


def test_margin_never_falls_to_45_within_the_sweep():
    lines, crossings = readings.margin_lines(list(zip(LOADS, falling(70, 10))), (55, 45))
    assert crossings[55] == pytest.approx(10e-12 * 10 ** 1.5, rel=1e-9)
    assert crossings[45] is None
    assert lines[1:] == ["# the phase margin stays at or above 45 deg up to 1000 pF, the end of the sweep",
                         "load_c_pm45_pf = none"]


def test_first_crossing_counts_where_the_margin_recovers():
    margins = [70, 50, 60, 70]
    loads = [10e-12, 100e-12, 1e-9, 10e-9]
    assert readings.largest_load(loads, margins, 55) == pytest.approx(10e-12 * 10 ** 0.75, rel=1e-9)


def test_descending_points():
    points = list(zip(LOADS, falling(80, 20)))[::-1]
    _, crossings = readings.margin_lines(points, (55, 45))
    assert crossings[55] == pytest.approx(10e-12 * 10 ** 1.25, rel=1e-9)
    assert crossings[45] == pytest.approx(10e-12 * 10 ** 1.75, rel=1e-9)


def test_margin_below_threshold_at_the_smallest_load():
    with pytest.raises(readings.CurveError, match="already below 55"):
        readings.largest_load(LOADS, falling(50, 10), 55)


def test_one_load_is_no_sweep():
    with pytest.raises(readings.CurveError, match="two or more"):
        readings.largest_load([20e-12], [65], 55)


def test_noise_density_read_between_points():
    # a 1/f density, 300 nV/rtHz at 10 Hz, on points that miss 10 Hz and 10 kHz
    frequency = [1, 3, 30, 3e3, 3e4, 1e6]
    density = [300 * math.sqrt(10 / f) for f in frequency]
    assert readings.value_at(frequency, density, 10) == pytest.approx(300, rel=1e-9)
    assert readings.value_at(frequency, density, 1e4) == pytest.approx(300 / math.sqrt(1000), rel=1e-9)
    with pytest.raises(readings.CurveError, match="outside"):
        readings.value_at(frequency, density, 2e6)


def test_sample_statistics():
    spans = [0.8, 0.9, 1.0, 3.2, 3.5, 1.1]
    figures = readings.sample_statistics(spans, 3)
    assert (figures["smallest"], figures["largest"], figures["over"]) == (0.8, 3.5, 2)
    assert figures["sigma"] == pytest.approx(statistics.stdev(spans))
    assert readings.span_lines(spans, 3)[-1] == "dc_span_over_3mv = 2"


def test_samples_that_are_all_the_same():
    with pytest.raises(readings.CurveError, match="mismatch acts"):
        readings.sample_statistics([0.86] * 30, 3)


def write_runs(out, margins):
    """Run folders as signoff sim leaves them, one a load."""
    for load, margin in zip(LOADS, margins):
        folder = out / "spec" / "load_curve" / f"fast_load_c_{load:.3g}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"title\n.param load_c={load:.3g}\ncload out mid {{load_c}}\n"
                                       f".param load_c=20p\n.param load_c={load:.3g}\n.end\n")
        (folder / "run.log").write_text(f"ugbw_mhz = 7.6\nphase_margin_deg = {margin}\n")


def test_sweep_from_run_folders(tmp_path):
    write_runs(tmp_path, falling(80, 20))
    points = readings.sweep(tmp_path, "load_c", "phase_margin_deg", len(LOADS))
    assert [load for load, _ in points] == pytest.approx(LOADS, rel=1e-2)
    assert points[3][1] == pytest.approx(80 - 20 * 0.3)


def test_missing_run_log(tmp_path):
    write_runs(tmp_path, falling(80, 20))
    next(tmp_path.rglob("run.log")).unlink()
    with pytest.raises(readings.CurveError, match="no run.log"):
        readings.sweep(tmp_path, "load_c", "phase_margin_deg", len(LOADS))


def test_missing_run(tmp_path):
    write_runs(tmp_path, falling(80, 20)[:-1])
    with pytest.raises(readings.CurveError, match="20 runs, not 21"):
        readings.sweep(tmp_path, "load_c", "phase_margin_deg", len(LOADS))


def test_garbled_figure(tmp_path):
    write_runs(tmp_path, falling(80, 20))
    log = sorted(tmp_path.rglob("run.log"))[5]
    log.write_text("phase_margin_deg = 6x.5\n")
    with pytest.raises(readings.CurveError, match="not a number"):
        readings.sweep(tmp_path, "load_c", "phase_margin_deg", len(LOADS))


def test_figure_not_printed(tmp_path):
    write_runs(tmp_path, falling(80, 20))
    sorted(tmp_path.rglob("run.log"))[0].write_text("Error: simulation interrupted\n")
    with pytest.raises(readings.CurveError, match="0 times"):
        readings.figure_of_runs(tmp_path, "phase_margin_deg", len(LOADS))


def test_garbled_curve(tmp_path):
    curve = tmp_path / "noise_curve.txt"
    curve.write_text(" 1.0 3e-7\n 1.26\n")
    with pytest.raises(readings.CurveError, match="pairs"):
        readings.columns(curve)
    curve.write_text(" 1.0 3e-7 1.0 nan\n")
    with pytest.raises(readings.CurveError, match="pairs"):
        readings.columns(curve)
    with pytest.raises(readings.CurveError, match="no file"):
        readings.columns(tmp_path / "none.txt")
