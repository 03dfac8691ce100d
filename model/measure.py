"""Readers of the model bench's ngspice output."""

import cmath
import math
import re


class MeasurementError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log, names):
    """{name: value} of lines 'name = number' in an ngspice log, the last of each; every name must be there."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not found:
            raise MeasurementError(f"no figure {name} in the log")
        if not re.fullmatch(NUMBER, found[-1]):
            raise MeasurementError(f"figure {name} is not a number: {found[-1]}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite: {found[-1]}")
        values[name] = value
    return values


def columns(path, count):
    """The value columns of a wrdata file of COUNT real vectors: (scale, [vector, ...])."""
    scale, vectors = [], [[] for _ in range(count)]
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"no data file {path}: {error}")
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2*count or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise MeasurementError(f"{path} line {number} is garbled: {line!r}")
        values = [float(field) for field in fields]
        scale.append(values[0])
        for index in range(count):
            vectors[index].append(values[2*index + 1])
    if len(scale) < 2:
        raise MeasurementError(f"{path} holds fewer than two points")
    return scale, vectors


def transconductance(current_plus, current_minus, step):
    """Gm from the output currents at +step/2 and -step/2 of differential input, point by point."""
    if step <= 0:
        raise MeasurementError("the differential step must be positive")
    if len(current_plus) != len(current_minus):
        raise MeasurementError("the two sweeps differ in length")
    return [(plus - minus)/step for plus, minus in zip(current_plus, current_minus)]


def interpolate(x, y, at):
    """y at x = AT, linear between samples, x rising."""
    for index in range(len(x) - 1):
        if x[index] <= at <= x[index + 1]:
            share = (at - x[index])/(x[index + 1] - x[index])
            return y[index] + share*(y[index + 1] - y[index])
    raise MeasurementError(f"{at} lies outside the sweep")


def first_crossing(x, y, level, rising):
    """x where y first passes LEVEL going up (rising) or down, linear between samples."""
    for index in range(len(x) - 1):
        low, high = y[index], y[index + 1]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return x[index] + (level - low)/(high - low)*(x[index + 1] - x[index])
    raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def transition(level, gm, reference, rising):
    """Centre and width of 0.5*(1 + tanh((v - centre)/width)) (rising) or its mirror, from the 10, 50 and
    90 % points of GM against REFERENCE."""
    if reference <= 0:
        raise MeasurementError(f"the reference Gm {reference} is not positive")
    share = [value/reference for value in gm]
    if rising:
        points = [first_crossing(level, share, part, True) for part in (0.1, 0.5, 0.9)]
    else:
        last = len(level) - 1
        reverse = [level[last - index] for index in range(len(level))]
        shares = [share[last - index] for index in range(len(level))]
        points = [first_crossing(reverse, shares, part, True) for part in (0.1, 0.5, 0.9)]
    width = abs(points[2] - points[0])/(2*math.atanh(0.8))
    if width <= 0:
        raise MeasurementError("the transition has no width")
    return points[1], width


def share(level, centre, width, rising):
    value = 0.5*(1 + math.tanh((level - centre)/width))
    return value if rising else 1 - value


def zero_crossing(x, y):
    """x of the first sign change of y, linear between samples."""
    for index in range(len(x) - 1):
        if y[index] == 0:
            return x[index]
        if (y[index] < 0) != (y[index + 1] < 0):
            return x[index] - y[index]*(x[index + 1] - x[index])/(y[index + 1] - y[index])
    if y[-1] == 0:
        return x[-1]
    raise MeasurementError("the output current does not change sign over the sweep")


def unity_crossing(frequency, gain):
    """(UGBW in Hz, phase margin in degrees) at the first fall of |gain| through 1, log-interpolated."""
    magnitude = [abs(value) for value in gain]
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            high_db = 20*math.log10(magnitude[index])
            low_db = 20*math.log10(magnitude[index + 1]) if magnitude[index + 1] > 0 else -600
            part = high_db/(high_db - low_db)
            crossing = frequency[index]*(frequency[index + 1]/frequency[index])**part
            start = math.degrees(cmath.phase(gain[index]))
            end = start + math.degrees(cmath.phase(gain[index + 1]/gain[index]))
            phase = start + part*(end - start)
            phase -= 360*math.floor(phase/360) + 360
            return crossing, 180 + phase
    raise MeasurementError("the loop gain never falls through 1")


def noise_fit(frequency, density):
    """(white in V^2/Hz, flicker in V^2 at 1 Hz) of density^2 = white + flicker/f, least squares in relative
    error, so the decades of flicker and of white noise count alike."""
    if len(frequency) != len(density) or len(frequency) < 3:
        raise MeasurementError("too few noise points")
    if any(not value > 0 or not math.isfinite(value) for value in list(density) + list(frequency)):
        raise MeasurementError("noise density or frequency not positive and finite")
    sums = [0.0]*5
    for f, value in zip(frequency, density):
        y, x = value*value, 1/f
        weight = 1/(y*y)
        for index, term in enumerate((1, x, x*x, y, x*y)):
            sums[index] += weight*term
    ones, xs, xxs, ys, xys = sums
    determinant = ones*xxs - xs*xs
    white = (ys*xxs - xs*xys)/determinant
    flicker = (ones*xys - xs*ys)/determinant
    if white <= 0 or flicker < 0:
        raise MeasurementError(f"noise fit gave white {white} and flicker {flicker}")
    return white, flicker


def capacitance(imaginary_current, frequency):
    """C from the imaginary part of the current a 1 V AC source drives."""
    return imaginary_current/(2*math.pi*frequency)
