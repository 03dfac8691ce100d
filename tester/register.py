"""Loading a test mode through the test-mode register and reading it back."""

KEY_FIRST = 0xA5
KEY_SECOND = 0x5A
MODE_PREFIX = 0xC0
CHECK_FRAME = 0x00

# status byte: marker 101, locked, refused, then the mode
STATUS_MARKER = 0xA0
STATUS_LOCKED = 0x10

# mode bits
N_OFF = 0x01
P_OFF = 0x02
BIAS_MONITOR = 0x04
NORMAL = 0x00

ATTEMPTS = 2


class ModeError(RuntimeError):
    """The register did not read back the requested mode."""


def check_frames(mode):
    """The frames that load one mode: both keys, the mode frame and the frame that reads it back."""
    if mode & ~(BIAS_MONITOR | P_OFF | N_OFF):
        raise ValueError(f"mode 0x{mode:02X} has bits outside bias_monitor, p_off and n_off")
    if mode & (P_OFF | N_OFF) == P_OFF | N_OFF:
        raise ValueError("the register refuses both pairs off")
    return (KEY_FIRST, KEY_SECOND, MODE_PREFIX | mode, CHECK_FRAME)


def expected_readback(mode):
    """Status after an applied mode frame: locked, not refused, the mode."""
    return STATUS_MARKER | STATUS_LOCKED | mode


def set_mode(link, mode):
    """Load a mode and confirm it on the readback, with one retry of the whole sequence."""
    frames = check_frames(mode)
    expected = expected_readback(mode)
    readbacks = []

    # The readbacks of the key and mode frames are not judged. A frame sent between the keys and the mode
    # frame would itself be taken as the mode frame and relock the register.
    for _ in range(ATTEMPTS):
        for frame in frames[:-1]:
            link.frame(frame)
        readback = link.frame(frames[-1])
        if isinstance(readback, int) and readback == expected:
            return
        readbacks.append(readback)

    seen = ", ".join(f"0x{value:02X}" if isinstance(value, int) else repr(value) for value in readbacks)
    raise ModeError(f"mode 0x{mode:02X} not loaded after {ATTEMPTS} attempts: read {seen}, "
                    f"expected 0x{expected:02X}")
