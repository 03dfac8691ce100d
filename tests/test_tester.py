"""The tester procedure on a simulated part whose pair offsets are known, and its frames on the register's RTL."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tester import (  # noqa: E402
    BIAS_MONITOR,
    N_OFF,
    NORMAL,
    P_OFF,
    ModeError,
    ReadingError,
    check_frames,
    expected_readback,
    measure_offsets,
    set_mode,
)

CASES = Path(__file__).resolve().parent / "cases"
RTL = ROOT / "logic" / "test_mode_register.sv"
TESTBENCH = CASES / "test_mode_register_tb.sv"

OFFSET_N_MV = 1.3
OFFSET_P_MV = -0.7
MICROVOLT_IN_MV = 1e-3

# every mode the register accepts
MODES = [NORMAL, N_OFF, P_OFF, BIAS_MONITOR, BIAS_MONITOR | N_OFF, BIAS_MONITOR | P_OFF]


def msb_first(byte):
    return [(byte >> (7 - position)) & 1 for position in range(8)]


def byte_of(bits):
    value = 0
    for bit in bits:
        value = (value << 1) | bit
    return value


# register models

class FakeRegister:
    """The register's protocol frame by frame: the readback is the status at the frame's start."""

    def __init__(self):
        self.state = "locked"
        self.refused = 0
        self.n_off = self.p_off = self.bias_monitor = 0

    def status(self):
        return (0xA0 | (self.state != "unlocked") << 4 | self.refused << 3 | self.bias_monitor << 2
                | self.p_off << 1 | self.n_off)

    def frame(self, bits):
        sdo = msb_first(self.status()) + [0] * max(0, len(bits) - 8)
        value = byte_of(bits) if len(bits) == 8 else None

        if self.state == "locked":
            if value == 0xA5:
                self.state = "key seen"
        elif self.state == "key seen":
            self.state = "unlocked" if value == 0x5A else "locked"
            self.refused |= value != 0x5A
        else:
            self.state = "locked"
            if value is not None and value & 0xF8 == 0xC0 and value & 0x03 != 0x03:
                self.refused = 0
                self.bias_monitor, self.p_off, self.n_off = (value >> 2) & 1, (value >> 1) & 1, value & 1
            else:
                self.refused = 1
        return sdo[:len(bits)]


LINE = re.compile(r"^([01]) ([01])$")
PINS = re.compile(r"^pins ([01]) ([01]) ([01])$")


class RtlRegister:
    """logic/test_mode_register.sv in Icarus, rerun from reset with every frame sent so far."""

    LEAD = 3

    def __init__(self, program, folder, gap=2):
        self.program = program
        self.folder = folder
        self.gap = gap
        self.frames = []
        self.n_off = self.p_off = self.bias_monitor = 0

    def frame(self, bits):
        # The procedure needs each readback before it picks its next frame, so every call replays the whole
        # history from reset instead of keeping one simulation open.
        self.frames.append(list(bits))
        vectors = [(0, 0)] * self.LEAD
        starts = []
        for frame in self.frames:
            starts.append(len(vectors))
            vectors += [(1, bit) for bit in frame] + [(0, 0)] * self.gap

        vector_file = self.folder / "vectors.hex"
        vector_file.write_text("".join(f"{select * 2 + bit:x}\n" for select, bit in vectors))
        result = subprocess.run(
            ["vvp", "-n", str(self.program), f"+vectors={vector_file}", f"+cycles={len(vectors)}"],
            capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        assert result.stderr == "", result.stderr

        lines = result.stdout.splitlines()
        assert len(lines) == len(vectors) + 2 and lines[-1] == "end", result.stdout
        pins = PINS.match(lines[-2])
        assert pins, f"unparsed line {lines[-2]!r}"
        self.n_off, self.p_off, self.bias_monitor = (int(pin) for pin in pins.groups())

        samples = []
        for line, (select, _) in zip(lines, vectors):
            sample = LINE.match(line)
            assert sample, f"unparsed line {line!r}"
            assert int(sample[1]) == select
            samples.append(int(sample[2]))
        return samples[starts[-1]:starts[-1] + len(bits)]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    program = tmp_path_factory.mktemp("icarus") / "test_mode_register_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(TESTBENCH), str(RTL)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and program.is_file(), result.stdout + result.stderr
    return program


# serial link with planted faults

class Link:
    """Clocks each frame into a register model. A plant may drop a frame or change its bits on the way in,
    and a garble may change the byte read back."""

    def __init__(self, register, plant=None, garble=None):
        self.register = register
        self.plant = plant or (lambda byte, bits: bits)
        self.garble = garble or (lambda byte, readback: readback)
        self.sent = []

    def frame(self, byte):
        self.sent.append(byte)
        bits = self.plant(byte, msb_first(byte))
        if bits is None:
            return None
        return self.garble(byte, byte_of(self.register.frame(bits)[:8]))


def lose(frame, times):
    """The first few frames of one value never reach the register."""
    left = [times]

    def plant(byte, bits):
        if byte == frame and left[0]:
            left[0] -= 1
            return None
        return bits
    return plant


def extra_clock(frame, times):
    """The first few frames of one value get a ninth clock."""
    left = [times]

    def plant(byte, bits):
        if byte == frame and left[0]:
            left[0] -= 1
            return bits + [0]
        return bits
    return plant


def flip(bit, times):
    """One readback bit of the first few check frames is inverted."""
    left = [times]

    def garble(byte, readback):
        if byte == 0x00 and left[0]:
            left[0] -= 1
            return readback ^ (1 << bit)
        return readback
    return garble


# amplifier

class Amplifier:
    """Buffer whose output is the input plus the offsets of the pairs that are on, averaged."""

    REST_VOLTS = 2.5

    def __init__(self, register, offset_n_mv=OFFSET_N_MV, offset_p_mv=OFFSET_P_MV, reading=None):
        self.register = register
        self.offsets_mv = {"nmos": offset_n_mv, "pmos": offset_p_mv}
        self.reading = reading
        self.input_volts = None
        self.reads = []

    def set_input(self, volts):
        self.input_volts = volts

    def read_output(self):
        on = [name for name, off in (("nmos", self.register.n_off), ("pmos", self.register.p_off)) if not off]
        self.reads.append((tuple(on), self.input_volts))
        if self.reading:
            return self.reading(self.input_volts)
        if not on:
            return self.REST_VOLTS
        return self.input_volts + sum(self.offsets_mv[name] for name in on) / len(on) * 1e-3


def part(plant=None, garble=None, **amplifier):
    register = FakeRegister()
    return Link(register, plant, garble), Amplifier(register, **amplifier)


# known offsets

@pytest.mark.parametrize("offset_n_mv, offset_p_mv", [(OFFSET_N_MV, OFFSET_P_MV), (OFFSET_P_MV, OFFSET_N_MV)])
def test_known_offsets(offset_n_mv, offset_p_mv):
    """Unequal offsets of either sign come back on their own pair within 1 uV."""
    link, amplifier = part(offset_n_mv=offset_n_mv, offset_p_mv=offset_p_mv)
    offsets = measure_offsets(link, amplifier)

    assert offsets == {"nmos": pytest.approx(offset_n_mv, abs=MICROVOLT_IN_MV),
                       "pmos": pytest.approx(offset_p_mv, abs=MICROVOLT_IN_MV)}
    assert amplifier.reads == [(("nmos",), 3.5), (("pmos",), 1.5)]
    assert link.sent == [*check_frames(P_OFF), *check_frames(N_OFF), *check_frames(NORMAL)]
    assert link.register.status() == expected_readback(NORMAL)


def test_both_orders_agree():
    results = []
    for order in (("nmos", "pmos"), ("pmos", "nmos")):
        link, amplifier = part()
        results.append(measure_offsets(link, amplifier, order))
        assert [pair for pair, _ in amplifier.reads] == [(name,) for name in order]
    assert results[0] == results[1]
    assert results[0]["nmos"] == pytest.approx(OFFSET_N_MV, abs=MICROVOLT_IN_MV)
    assert results[0]["pmos"] == pytest.approx(OFFSET_P_MV, abs=MICROVOLT_IN_MV)


@pytest.mark.parametrize("order", [("nmos",), ("nmos", "nmos"), ("nmos", "pmos", "pmos"), ("nmos", "bias")])
def test_order_names_each_pair_once(order):
    link, amplifier = part()
    with pytest.raises(ValueError):
        measure_offsets(link, amplifier, order)
    assert link.sent == []


def test_both_pairs_off_never_sent():
    link, _ = part()
    with pytest.raises(ValueError):
        set_mode(link, N_OFF | P_OFF)
    assert link.sent == []


# readings

def test_missing_reading_fails():
    link, amplifier = part(reading=lambda volts: None)
    with pytest.raises(ReadingError):
        measure_offsets(link, amplifier)


@pytest.mark.parametrize("value", ["3.5013", b"3.5013", object(), True, [3.5013], 3.5013j])
def test_non_numeric_reading_fails(value):
    link, amplifier = part(reading=lambda volts: value)
    with pytest.raises(ReadingError):
        measure_offsets(link, amplifier)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_reading_fails(value):
    link, amplifier = part(reading=lambda volts: value)
    with pytest.raises(ReadingError):
        measure_offsets(link, amplifier)


@pytest.mark.parametrize("error_mv", [50.01, -50.01, 1000.0])
def test_out_of_range_reading_fails(error_mv):
    link, amplifier = part(reading=lambda volts: volts + error_mv * 1e-3)
    with pytest.raises(ReadingError):
        measure_offsets(link, amplifier)


def test_reading_at_range_edge_passes():
    link, amplifier = part(reading=lambda volts: volts + 0.0499)
    offsets = measure_offsets(link, amplifier)
    assert offsets == {"nmos": pytest.approx(49.9, abs=MICROVOLT_IN_MV),
                       "pmos": pytest.approx(49.9, abs=MICROVOLT_IN_MV)}


# mode loading

def test_dropped_mode_frame_is_retried():
    link, amplifier = part(plant=lose(0xC2, times=1))
    offsets = measure_offsets(link, amplifier)

    assert offsets["nmos"] == pytest.approx(OFFSET_N_MV, abs=MICROVOLT_IN_MV)
    assert offsets["pmos"] == pytest.approx(OFFSET_P_MV, abs=MICROVOLT_IN_MV)
    assert link.sent[:8] == [*check_frames(P_OFF)] * 2


@pytest.mark.parametrize("frame", [0xC2, 0xC1, 0xC0])
def test_mode_frame_dropped_twice_fails(frame):
    link, amplifier = part(plant=lose(frame, times=2))
    with pytest.raises(ModeError):
        measure_offsets(link, amplifier)


@pytest.mark.parametrize("frame", [0xA5, 0x5A, 0x00])
def test_other_dropped_frame_is_retried(frame):
    link, amplifier = part(plant=lose(frame, times=1))
    offsets = measure_offsets(link, amplifier)
    assert offsets["nmos"] == pytest.approx(OFFSET_N_MV, abs=MICROVOLT_IN_MV)
    assert offsets["pmos"] == pytest.approx(OFFSET_P_MV, abs=MICROVOLT_IN_MV)


def test_mode_frame_with_extra_clock_twice_fails():
    """A5, 5A, C2 with a ninth clock leaves the part in normal mode, where both pairs conduct."""
    link, amplifier = part(plant=extra_clock(0xC2, times=2))
    with pytest.raises(ModeError):
        measure_offsets(link, amplifier)
    assert amplifier.reads == []


@pytest.mark.parametrize("bit", range(8))
def test_garbled_readback_fails(bit):
    """Every bit of the status byte counts: marker, lock, refused and mode."""
    link, amplifier = part(garble=flip(bit, times=2))
    with pytest.raises(ModeError):
        measure_offsets(link, amplifier)
    assert amplifier.reads == []


@pytest.mark.parametrize("bit", range(8))
def test_garbled_readback_once_is_retried(bit):
    link, amplifier = part(garble=flip(bit, times=1))
    offsets = measure_offsets(link, amplifier)
    assert offsets["nmos"] == pytest.approx(OFFSET_N_MV, abs=MICROVOLT_IN_MV)


def test_missing_readback_fails():
    link, amplifier = part(garble=lambda byte, readback: None if byte == 0x00 else readback)
    with pytest.raises(ModeError):
        measure_offsets(link, amplifier)


def test_return_to_normal_mode_is_checked():
    """The last check frame is garbled on both attempts, after both offsets were read."""
    checks = [0]

    def garble(byte, readback):
        if byte == 0x00:
            checks[0] += 1
            if checks[0] > 2:
                return readback | 0x08
        return readback

    link, amplifier = part(garble=garble)
    with pytest.raises(ModeError):
        measure_offsets(link, amplifier)
    assert len(amplifier.reads) == 2


# the register's RTL

def rtl_part(testbench, folder, plant=None, gap=2):
    register = RtlRegister(testbench, folder, gap)
    return Link(register, plant), Amplifier(register)


@pytest.mark.parametrize("gap", [1, 3])
@pytest.mark.parametrize("mode", MODES)
def test_rtl_loads_each_mode(testbench, tmp_path, mode, gap):
    link, _ = rtl_part(testbench, tmp_path, gap=gap)
    set_mode(link, mode)
    register = link.register
    assert link.sent == list(check_frames(mode))
    assert (register.bias_monitor, register.p_off, register.n_off) == (mode >> 2 & 1, mode >> 1 & 1, mode & 1)


@pytest.mark.parametrize("order", [("nmos", "pmos"), ("pmos", "nmos")])
def test_rtl_known_offsets(testbench, tmp_path, order):
    link, amplifier = rtl_part(testbench, tmp_path)
    offsets = measure_offsets(link, amplifier, order)
    assert offsets == {"nmos": pytest.approx(OFFSET_N_MV, abs=MICROVOLT_IN_MV),
                       "pmos": pytest.approx(OFFSET_P_MV, abs=MICROVOLT_IN_MV)}
    assert (link.register.n_off, link.register.p_off, link.register.bias_monitor) == (0, 0, 0)


def test_rtl_refused_mode_frame_fails(testbench, tmp_path):
    """The mode frame gets a ninth clock on both attempts, so the register refuses it and stays in normal mode."""
    readbacks = []

    def garble(byte, readback):
        readbacks.append(readback)
        return readback

    register = RtlRegister(testbench, tmp_path)
    link = Link(register, extra_clock(0xC2, times=2), garble)
    with pytest.raises(ModeError):
        set_mode(link, P_OFF)
    assert readbacks[3] == readbacks[7] == 0xB8
    assert (register.n_off, register.p_off) == (0, 0)


def test_rtl_refused_mode_frame_once_is_retried(testbench, tmp_path):
    link, amplifier = rtl_part(testbench, tmp_path, extra_clock(0xC2, times=1))
    offsets = measure_offsets(link, amplifier)
    assert offsets["nmos"] == pytest.approx(OFFSET_N_MV, abs=MICROVOLT_IN_MV)
    assert link.sent[:8] == [*check_frames(P_OFF)] * 2


def test_fake_register_follows_rtl(testbench, tmp_path):
    """The fake reads back what the RTL does, also for the frames the procedure never sends."""
    frames = [
        [0xA5, 0x5A, 0xC1, 0x00],
        [0xA5, 0x5A, 0x00, 0x00],
        [0xA5, 0x5A, 0xC3, 0x00],
        [0x5A, 0xA5, 0xC2, 0x00],
        [0xA5, 0x00, 0x00],
        [0xA5, 0x5A, 0xC6, 0x00],
        [0xA5, 0x5A, 0xC4, 0x00],
    ]
    lengths = {7: 0xC5, 9: 0xC5, 16: 0xC5}
    sequence = [(byte, msb_first(byte)) for group in frames for byte in group]
    for clocks, byte in lengths.items():
        bits = (msb_first(byte) * 2)[:clocks]
        sequence += [(0xA5, msb_first(0xA5)), (0x5A, msb_first(0x5A)), (byte, bits), (0x00, msb_first(0x00))]

    fake = FakeRegister()
    rtl = RtlRegister(testbench, tmp_path)
    for byte, bits in sequence:
        assert rtl.frame(bits) == fake.frame(bits), f"frame 0x{byte:02X} of {len(bits)} clocks"
        assert (rtl.n_off, rtl.p_off, rtl.bias_monitor) == (fake.n_off, fake.p_off, fake.bias_monitor)


def test_rtl_tests_fail_without_icarus(tmp_path):
    """With iverilog and vvp off the PATH the RTL tests must fail, never skip."""
    environment = {"PATH": str(tmp_path), "PYTHONDONTWRITEBYTECODE": "1"}
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-k", "test_rtl_loads_each_mode",
         str(Path(__file__))],
        capture_output=True, text=True, cwd=ROOT, env=environment, timeout=120)
    summary = result.stdout.strip().splitlines()[-1]
    assert result.returncode == 1, result.stdout
    assert re.fullmatch(r"\d+ deselected, 12 errors in [\d.]+s", summary), summary
    assert "Icarus Verilog (iverilog, vvp) is not on PATH" in result.stdout
