"""Figures of the datasheet's curves, read from the runs of make datasheet-curves (standard library only)."""

import math
import re
import statistics
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class CurveError(Exception):
    pass


def spice_number(word):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise CurveError(f"{word!r} is not a number")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1)
    if not math.isfinite(value):
        raise CurveError(f"{word!r} is not finite")
    return value


def columns(path):
    """wrdata's pairs of columns, as (x, [y1, y2, ...])."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(value) for value in line.split()]
        except ValueError:
            raise CurveError(f"{path}:{number}: not numbers: {line!r}") from None
        if len(row) % 2 or rows and len(row) != len(rows[0]) or not all(map(math.isfinite, row)):
            raise CurveError(f"{path}:{number}: not pairs of finite numbers: {line!r}")
        rows.append(row)
    if not rows:
        raise CurveError(f"{path} is empty")
    x = [row[0] for row in rows]
    return x, [[row[k] for row in rows] for k in range(1, len(rows[0]), 2)]


def printed(log, name):
    """The figure that a run printed as "name = number"."""
    log = Path(log)
    if not log.is_file():
        raise CurveError(f"no file {log}")
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log.read_text())
    if len(found) != 1:
        raise CurveError(f"{log} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise CurveError(f"{log}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise CurveError(f"{log}: {name} = {found[0]} is not finite")
    return value


def parameter(deck, name):
    """A parameter of a run's deck, from its last .param line, since signoff repeats its own after the deck's."""
    deck = Path(deck)
    if not deck.is_file():
        raise CurveError(f"no file {deck}")
    found = re.findall(rf"(?mi)^\.param\s+{re.escape(name)}\s*=\s*(\S+)", deck.read_text())
    if not found:
        raise CurveError(f"{deck} sets no {name}")
    return spice_number(found[-1])


def run_folders(out, count=None):
    """The folder of every run under a signoff sim --out folder, each with its deck and its log."""
    folders = sorted(deck.parent for deck in Path(out).rglob("run.sp"))
    for folder in folders:
        if not (folder / "run.log").is_file():
            raise CurveError(f"{folder} has no run.log")
    if not folders or count is not None and len(folders) != count:
        raise CurveError(f"{out} holds {len(folders)} runs, not {count or 'any'}")
    return folders


def figure_of_runs(out, name, count):
    """One printed figure of each of count runs."""
    return [printed(folder / "run.log", name) for folder in run_folders(out, count)]


def sweep(out, parameter_name, name, count):
    """[(parameter, figure)] of a sweep's count runs, in the order of the parameter."""
    points = [(parameter(folder / "run.sp", parameter_name), printed(folder / "run.log", name))
              for folder in run_folders(out, count)]
    return sorted(points)


def value_at(x, y, where):
    """y at x = where, interpolated on log scales, as for a noise density against frequency."""
    points = sorted(zip(x, y))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= where <= x1 and x0 < x1:
            if min(x0, y0, y1) <= 0:
                raise CurveError(f"a log-scale reading needs positive values, near {where:g}")
            share = math.log(where / x0) / math.log(x1 / x0)
            return math.exp(math.log(y0) + share * math.log(y1 / y0))
    raise CurveError(f"{where:g} is outside the curve ({points[0][0]:g} to {points[-1][0]:g})")


def largest_load(loads, margins, threshold):
    """The load at which the phase margin first falls below threshold, interpolated on log load.

    None means that the margin stays at or above threshold over the whole sweep. A margin already below
    threshold at the smallest load has no such figure, so it raises.
    """
    points = sorted(zip(loads, margins))
    if len(points) < 2 or len({load for load, _ in points}) != len(points):
        raise CurveError("a load sweep needs two or more distinct loads")
    if any(load <= 0 or not math.isfinite(load) or not math.isfinite(margin) for load, margin in points):
        raise CurveError("a load sweep needs positive loads and finite margins")
    if points[0][1] < threshold:
        raise CurveError(f"the phase margin is {points[0][1]:.3g} deg at the smallest load, {points[0][0]:.3g} F, "
                         f"already below {threshold:g} deg")
    for (load0, margin0), (load1, margin1) in zip(points, points[1:]):
        if margin1 < threshold:
            share = (margin0 - threshold) / (margin0 - margin1)
            return math.exp(math.log(load0) + share * math.log(load1 / load0))
    return None


def sample_statistics(values, limit):
    """Smallest, largest, mean and sigma of mismatch samples, and how many exceed limit."""
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise CurveError("the statistics need two or more finite samples")
    if len(set(values)) == 1:
        raise CurveError(f"all {len(values)} samples gave {values[0]:g}, so nothing shows that mismatch acts")
    return {"samples": len(values), "smallest": min(values), "largest": max(values),
            "mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "over": sum(value > limit for value in values)}


def margin_lines(points, thresholds):
    """Summary lines of a sweep [(load in F, phase margin in deg)], and the load found for each threshold."""
    loads, margins = zip(*points)
    crossings, lines = {}, []
    for threshold in thresholds:
        crossings[threshold] = load = largest_load(loads, margins, threshold)
        if load is None:
            lines.append(f"# the phase margin stays at or above {threshold:g} deg up to {max(loads) * 1e12:.4g} pF, "
                         f"the end of the sweep")
            lines.append(f"load_c_pm{threshold:g}_pf = none")
        else:
            lines.append(f"load_c_pm{threshold:g}_pf = {load * 1e12:.3g}")
    return lines, crossings


def span_lines(spans, limit):
    """Summary lines of the error spans of mismatch samples, in mV."""
    figures = sample_statistics(spans, limit)
    return [f"dc_span_samples = {figures['samples']}",
            f"dc_span_smallest_mv = {figures['smallest']:.3g}",
            f"dc_span_largest_mv = {figures['largest']:.3g}",
            f"dc_span_mean_mv = {figures['mean']:.3g}",
            f"dc_span_sigma_mv = {figures['sigma']:.3g}",
            f"dc_span_over_{limit:g}mv = {figures['over']}"]
