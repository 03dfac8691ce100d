"""Production test of courail: mode loading through the test-mode register and the pair offsets."""

from .offset import OFFSET_RANGE_MV, PAIRS, Pair, ReadingError, measure_offsets, output_volts
from .register import (
    BIAS_MONITOR,
    N_OFF,
    NORMAL,
    P_OFF,
    ModeError,
    check_frames,
    expected_readback,
    set_mode,
)

__all__ = [
    "BIAS_MONITOR",
    "N_OFF",
    "NORMAL",
    "OFFSET_RANGE_MV",
    "PAIRS",
    "P_OFF",
    "ModeError",
    "Pair",
    "ReadingError",
    "check_frames",
    "expected_readback",
    "measure_offsets",
    "output_volts",
    "set_mode",
]
