"""Measurements of the bench decks, run on stand-in circuits whose figures are known."""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"

# start-up file as signoff writes it for the kit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
BOLTZMANN = 1.380649e-23


# stand-ins

def stand_in(name, **values):
    """The stand-in's text with some of its .param defaults replaced."""
    text = (CASES / f"{name}.spice").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param {key}=)\S+$", rf"\g<1>{value}", text)
        assert count == 1, f"{name} stand-in has no parameter {key}"
    return text


def without_line(text, start):
    """The text less the one line that starts with the given words, for a stand-in with a part missing."""
    text, count = re.subn(rf"(?m)^{re.escape(start)}\b.*\n", "", text)
    assert count == 1, f"no line starts with {start}"
    return text


# runs

@dataclass
class Run:
    returncode: int
    log: str

    def figures(self, name):
        """Every value printed as 'name = value', nan where it is not a number."""
        found = []
        for line in self.log.split("\n"):
            match = FIGURE.match(line)
            if match and match[1].lower() == name and match[3].strip() != "bytes.":
                found.append(float(match[2]) if NUMBER.fullmatch(match[2]) else math.nan)
        return found

    def figure(self, name):
        found = self.figures(name)
        assert len(found) == 1, f"{name} printed {len(found)} times\n{self.tail()}"
        return found[0]

    def errors(self):
        return [line for line in self.log.split("\n") if re.match(r"\s*(Error|error:|ERROR|Fatal)", line)]

    def tail(self):
        return "\n".join(self.log.split("\n")[-40:])


def run_bench(folder, bench, cell, vdd=5.0, vdd_logic=1.8, input_side=None,
              include="cells/courail.spice"):
    """Run a bench deck with the cell's text in place of its include, as signoff would with the real cell."""
    deck = (BENCHES / f"{bench}.sp").read_text()
    card = f".include {include}"
    assert re.search(rf"(?m)^{re.escape(card)}\s*$", deck), f"{bench} no longer includes {include}"
    deck = re.sub(rf"(?m)^{re.escape(card)}\s*$", lambda _: cell, deck)

    title, body = deck.split("\n", 1)
    settings = [f".param vdd={vdd} vdd_logic={vdd_logic}", ".temp 27"]
    if input_side is not None:
        settings.append(f".param input_side={input_side}")
    (folder / "bench.sp").write_text("\n".join([title, *settings, body]))
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=120)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    return Run(done.returncode, done.stdout + done.stderr)


def limits(figure):
    """(min, max) of the project's rows on a figure, None where a side is open."""
    rows = []
    for name in ("courail.limits.toml", "courail.toml"):
        path = ROOT / "signoff" / name
        if path.exists():
            rows += tomllib.loads(path.read_text()).get("spec", [])
    rows = [row for row in rows if row.get("figure") == figure and not row.get("stretch")]
    assert rows, f"no row judges {figure}"
    lows = [row["min"] for row in rows if "min" in row]
    highs = [row["max"] for row in rows if "max" in row]
    return (max(lows) if lows else None, min(highs) if highs else None)


def fails_row(figure, value):
    low, high = limits(figure)
    if math.isnan(value):
        return True
    return (low is not None and value < low) or (high is not None and value > high)
