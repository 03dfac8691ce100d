"""Running a block's own bench on a stand-in, as signoff runs it on the block."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# start-up file as signoff writes it for the kit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def stand_in(name, drop=None, **values):
    """The stand-in tests/cases/NAME.spice with some .param defaults replaced and one card left out."""
    text = (CASES / f"{name}.spice").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param {key}=)\S+$", rf"\g<1>{value}", text)
        assert count == 1, f"stand-in has no parameter {key}"
    if drop:
        text, count = re.subn(rf"(?m)^{drop}\b.*\n", "", text)
        assert count == 1, f"stand-in has no card {drop}"
    return text


def run(folder, bench, cell, figures, lines=(), timeout=60):
    """Run benches/BENCH.sp at 5 V and 27 C with the cell after its title: (exit code, {figure: [values]})."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    header = [title, *lines, ".param vdd=5.0 vdd_logic=1.8", ".temp 27", cell]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text("\n".join(header + [body]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    values = {}
    for name in figures:
        found = re.findall(rf"(?m)^{name} = (\S+)$", log)
        if found:
            values[name] = [float(value) for value in found]
    return done.returncode, values


def row(config, figure):
    """(min, max) of the one row on a figure in signoff/CONFIG.toml, None where a side is open."""
    rows = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())["spec"]
    (found,) = [row for row in rows if row["figure"] == figure]
    return found.get("min"), found.get("max")
