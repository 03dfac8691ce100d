"""Offset of each input pair, measured in that pair's test mode."""

import math
import numbers
from dataclasses import dataclass

from .register import N_OFF, NORMAL, P_OFF, set_mode

# Beyond this the output is not following the input (a dead pair, an open contact or an instrument
# overload), so the reading is refused rather than reported as an offset.
OFFSET_RANGE_MV = 50.0


@dataclass(frozen=True)
class Pair:
    name: str
    mode: int
    input_volts: float


# each pair alone, where it works by itself
PAIRS = {
    "nmos": Pair("nmos", P_OFF, 3.5),
    "pmos": Pair("pmos", N_OFF, 1.5),
}


class ReadingError(ValueError):
    """An output reading that is missing or can't be an offset."""


def output_volts(reading, input_volts):
    """The instrument's reading as a float, refused unless it is a finite number near the input."""
    if reading is None:
        raise ReadingError("no output reading")
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
        raise ReadingError(f"output reading {reading!r} is not a number")

    volts = float(reading)
    if not math.isfinite(volts):
        raise ReadingError(f"output reading {volts} is not finite")
    if abs(volts - input_volts) * 1e3 > OFFSET_RANGE_MV:
        raise ReadingError(f"output reading {volts} V is more than {OFFSET_RANGE_MV} mV from the input "
                           f"at {input_volts} V")
    return volts


def measure_offsets(link, instrument, order=("nmos", "pmos")):
    """Offset of each pair in mV (out - in), then the part back in normal mode."""
    if sorted(order) != sorted(PAIRS):
        raise ValueError(f"order {order!r} must name each of {sorted(PAIRS)} once")

    offsets = {}
    for name in order:
        pair = PAIRS[name]
        set_mode(link, pair.mode)
        instrument.set_input(pair.input_volts)
        volts = output_volts(instrument.read_output(), pair.input_volts)
        offsets[name] = (volts - pair.input_volts) * 1e3

    set_mode(link, NORMAL)
    return offsets
