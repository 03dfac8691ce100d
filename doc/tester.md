# Tester procedure

On the production tester we measure each input pair's offset with the other pair turned off, and then put
the part back in normal mode. The procedure is the Python package `tester/`. It drives the part through two
interfaces: a serial link, whose one call clocks an 8-bit frame out on test_sdi and returns the 8 bits
sampled on test_sdo, and an instrument that sets the input voltage and reads the output voltage. The buffer
has inn tied to out, so the offset is out - in.

```python
from tester import measure_offsets

offsets = measure_offsets(link, instrument)          # {"nmos": 1.3, "pmos": -0.7}, in mV
offsets = measure_offsets(link, instrument, ("pmos", "nmos"))
```

## Serial link

The frames, the readback byte and the edges of test_clk on which test_sdi and test_sdo are sampled are defined
in the register map of the courail datasheet. In short, test_clk runs continuously at 10 MHz, one call of the
link clocks one 8-bit frame, and at least one rising edge with test_select low separates two frames.

## Loading a mode

Every mode is loaded with the same four frames:

| Frame | Value | Use |
|---|---|---|
| 1 | 0xA5 | first key |
| 2 | 0x5A | second key |
| 3 | 0xC0 + mode | mode frame, bias_monitor, p_off and n_off in bits 2 to 0 |
| 4 | 0x00 | check frame, whose readback is judged |

Nothing may be sent between the keys and the mode frame, because the register takes whatever comes after the
second key as the mode frame. The readbacks of the first three frames are not judged. The check frame reads
the status after the mode frame, and it must be exactly 0xB0 + mode: the fixed marker, locked, not refused,
and the requested mode. Any other value is a failed attempt, and so is a missing readback. For NMOS-only
mode, for example, the mode frame is 0xC2 and the check frame must read 0xB2.

A failed attempt is retried once with all four frames, and a second failure raises `ModeError` with both
readbacks. The retry can start from the first key because the check frame always leaves the register locked
(in the unlocked state a 0x00 frame is refused). Two cases show how a failure reads back:

- A mode frame lost on the way makes the check frame the mode frame. It reads with the lock bit clear, and
  the register relocks and refuses it.
- A mode frame with a ninth clock is refused. The check frame reads 0xB8 (locked, refused, normal mode).

A mode with both pairs off is refused by the register, so the procedure raises `ValueError` for it before
sending anything.

## Offset measurement

| Pair | Mode | Mode frame | Check readback | Input |
|---|---|---|---|---|
| NMOS | p_off | 0xC2 | 0xB2 | 3.5 V |
| PMOS | n_off | 0xC1 | 0xB1 | 1.5 V |
| none (normal) | | 0xC0 | 0xB0 | |

For each pair the procedure loads its mode, sets the input, reads the output and takes (out - in) in mV.
The instrument must return the reading after the output has settled. The pairs can be measured in either
order with the same result. After the second pair the part is put back in normal mode, which is checked on
its own check frame like any other mode. The procedure reports the two offsets and applies no pass limit to
them.

## What the readings stand for

The NMOS-only reading is the NMOS pair's offset with the PMOS pair off. Near the top rail the PMOS pair is off
in normal mode too, so the reading stands for the normal-mode offset there, up to what the summing stage adds
at its normal-mode bias. The PMOS-only reading stands likewise for the normal-mode offset near the bottom
rail. In the middle of the range both pairs work, and the normal-mode offset is the two pairs' offsets added
with the weights of their shares of the Gm.

The normal-mode offsets at 0.5 V and vdd - 0.5 V are characterised by the project rows
offset_sigma_normal_low and offset_sigma_normal_high (bench `benches/offset_normal.sp`, sigma of 30 samples at
typical, at most 2.5 mV). On the same 30 samples the figures are:

| Input | Normal mode | Test mode | Sample-by-sample difference, sigma |
|---|---|---|---|
| 0.5 V | 2.02 mV | 1.62 mV (PMOS-only) | 0.76 mV |
| vdd - 0.5 V | 1.22 mV | 1.25 mV (NMOS-only) | 0.04 mV |

Near the top rail the NMOS-only reading stands for the normal-mode offset. Near the bottom rail the
PMOS-only reading understates it. In normal mode the NMOS tail's steering pair feeds its 50 uA a side into
the top folding nodes through its resistors, and the mismatch of the steering pair and of the top sources at
their full 110 uA adds to the PMOS pair's offset. In the PMOS-only mode the steering pair is off and the top
summing sources carry 60 uA. A tester screen on the PMOS-only reading therefore leaves about 0.8 mV of sigma
unscreened at the bottom of the range.

Runs: the whole `signoff run signoff/courail.toml` of commit c6fdee7 (run 5), core extracted and the other
blocks from their schematics, 2026-12-23; the sample-by-sample differences are taken from that run's logs.

## Failures

| Condition | Raised |
|---|---|
| check frame does not read 0xB0 + mode on both attempts | `ModeError` |
| output reading missing (None) | `ReadingError` |
| output reading not a real number (a string, a bool, a complex number) | `ReadingError` |
| output reading NaN or infinite | `ReadingError` |
| output reading more than 50 mV from the input | `ReadingError` |
| mode with both pairs off or with bits above bit 2, or an order that does not name each pair once | `ValueError` |

The 50 mV window is far wider than any offset a working pair can have (the offset sigma limit is 2.5 mV).
A reading outside it means the output is not following the input, for example a pair that does not
conduct at its test input, an open contact or an instrument overload. A failure can leave the part in a
test mode, so the tester must reset it (reset_n low) or power it down before it is handled as a reject.

## Tests

`tests/test_tester.py` runs the procedure on a Python model of the register and of the amplifier, with
offsets of +1.3 mV on the NMOS pair and -0.7 mV on the PMOS pair. It covers both pair orders, missing,
non-numeric, non-finite and out-of-range readings, lost frames, a mode frame with a ninth clock and every
bit of the readback garbled. The same procedure also runs against `logic/test_mode_register.sv` in Icarus.
The testbench `tests/cases/test_mode_register_tb.sv` replays every frame sent so far from reset at 10 MHz,
drives test_select and test_sdi on falling edges, samples test_sdo on rising edges, and returns the
readback bytes and the mode outputs to the procedure. A test without Icarus on the PATH fails.
