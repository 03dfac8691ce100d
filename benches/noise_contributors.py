"""Largest noise contributors of one run of the noise bench, grouped by device (run by signoff after the deck)."""

import math
import os
import re
import sys
from pathlib import Path

FILES = {"10 Hz": "noise_10hz.txt", "10 kHz": "noise_10khz.txt"}
SHOWN = 12
# the finite contributions must give the printed total to this share of its power
SUM_TOLERANCE = 0.01

NUMBER = r"-?(?:[0-9.]+(?:e[-+]?[0-9]+)?|nan|inf)"
LINE = re.compile(rf"^(\S+) = ({NUMBER})$", re.IGNORECASE)
# a kit MOS device: onoise.m.PATH.mMODEL, its parts .1overf, .id and so on
MOS_TOTAL = re.compile(r"^onoise\.m\.(.+)\.m(sky130_fd_pr__\w+)$")
MOS_PART = re.compile(r"^onoise\.m\.(.+)\.m(sky130_fd_pr__\w+)\.(\w+)$")
# any other element: onoise_X.PATH inside a subcircuit, onoise_NAME at the top level, its parts _thermal and so on
ELEMENT = re.compile(r"^onoise_(\w)\.(\S+)$|^onoise_(\w+)$")
PARTS = ("thermal", "1overf", "id", "rs", "rd")


class NoiseError(Exception):
    pass


def read_noise(path):
    """{name: value} of one file that ngspice's 'print all' wrote."""
    if not path.is_file():
        raise NoiseError(f"no file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseError(f"{path.name}:{number}: unreadable line: {line!r}")
        values[match.group(1).lower()] = float(match.group(2))
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise NoiseError(f"{path.name}: no positive {name}")
    return values


def elements(values):
    """[(element path, total V/rtHz, flicker V/rtHz)] of every noise element, each once."""
    found = {}

    def entry(key):
        return found.setdefault(key, [None, 0.0])

    names = set(values)
    for name, value in values.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        if match := MOS_TOTAL.match(name):
            entry("m." + match.group(1))[0] = value
        elif match := MOS_PART.match(name):
            if match.group(3) == "1overf":
                entry("m." + match.group(1))[1] = value
        elif match := ELEMENT.match(name):
            head, _, suffix = name.rpartition("_")
            part = suffix in PARTS and head in names
            if part:
                name = head
                match = ELEMENT.match(name)
                if not match:
                    raise NoiseError(f"unknown contribution {name}_{suffix}")
            if match.group(1):
                key = f"{match.group(1)}.{match.group(2)}"
            else:
                key = f"bench.{match.group(3)}"
            if not part:
                entry(key)[0] = value
            elif suffix == "1overf":
                entry(key)[1] = value
        else:
            raise NoiseError(f"unknown contribution {name}")
    missing = [key for key, (total, _) in found.items() if total is None]
    if missing:
        raise NoiseError(f"parts with no total: {', '.join(sorted(missing)[:5])}")
    return [(key, total, flicker) for key, (total, flicker) in found.items()]


def read_netlist(text):
    """{subcircuit: {instance: (nets, model)}} and the top level's instances, from SPICE text."""
    cells, top, current = {}, {}, None
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        # parameters, quoted or braced expressions included, are not nets
        raw = re.sub(r"\S+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", raw)
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt":
            current = cells.setdefault(words[1].lower(), {})
        elif card == ".ends":
            current = None
        elif card.startswith("x"):
            nets = [word.lower() for word in words[1:]]
            if not nets:
                continue
            (top if current is None else current)[card] = (nets[:-1], nets[-1])
    return cells, top


def family(model):
    """The kit's device name without a drawn resistor's width suffix."""
    return re.sub(r"_[0-9]+p[0-9]+$", "", model)


def device_key(nets, model):
    """What the parts of one device share: its model and nets, drain and source in either order.

    Extraction writes each finger of a drawn device as a device of its own, with the same nets."""
    name = family(model)
    if "res" in name:
        return (name, tuple(sorted(nets[:2])), tuple(nets[2:]))
    if len(nets) == 4:
        return (name, tuple(sorted((nets[0], nets[2]))), (nets[1], nets[3]))
    return (name, tuple(nets), ())


class Design:
    def __init__(self, run_dir, netlist_dir):
        cells, top = {}, {}
        for name in ("cells.spice", "run.sp"):
            path = run_dir / name
            if not path.is_file():
                raise NoiseError(f"no file {path}")
            more_cells, more_top = read_netlist(path.read_text())
            cells.update(more_cells)
            top.update(more_top)
        self.cells, self.top = cells, top
        # the schematic names of each leaf's devices, by what they share
        self.names = {}
        for cell in cells:
            path = netlist_dir / f"{cell}.spice"
            if not path.is_file():
                continue
            text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text())
            schematic, _ = read_netlist(text)
            for instance, (nets, model) in schematic.get(cell, {}).items():
                if model.startswith("sky130_fd_pr__"):
                    self.names.setdefault((cell, device_key(nets, model)), []).append(instance)

    def device(self, element):
        """(group key, label, instance path) of the kit device that holds one element, or of the bench element itself."""
        if element.startswith("bench."):
            return element, element, element
        parts = element.split(".")[1:]
        instances, level = [], self.top
        for position, part in enumerate(parts):
            if part not in level:
                if position == len(parts) - 1 and position > 0:
                    # a plain element of a block, a device of its own
                    label = ".".join(parts[1:])
                    return element, label, element
                raise NoiseError(f"element {element}: no instance {part}")
            nets, model = level[part]
            instances.append(part)
            if model.startswith("sky130_fd_pr__"):
                cell = self.cell_of(instances[:-1])
                key = (cell, device_key(nets, model))
                where = ".".join(instances[1:-1])
                names = self.names.get(key)
                if names:
                    label = f"{where}.{'+'.join(sorted(names))}" if where else "+".join(sorted(names))
                else:
                    # drain and source (or a resistor's ends) in either order, then the rest
                    kind, ends, rest = key[1]
                    label = f"{where} {kind.removeprefix('sky130_fd_pr__')} {'/'.join(ends)} {' '.join(rest)}"
                    label = label.strip()
                return (tuple(instances[:-1]), key), label, ".".join(instances)
            if model not in self.cells:
                raise NoiseError(f"element {element}: no subcircuit {model}")
            level = self.cells[model]
        raise NoiseError(f"element {element} is in no device")

    def cell_of(self, instances):
        level, cell = self.top, None
        for part in instances:
            cell = level[part][1]
            level = self.cells[cell]
        return cell


def contributions(values, design):
    """({label: (power, flicker power, parts)}, gain, total power) of one file, input-referred."""
    # input-referred through the closed-loop gain of the same point
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    devices, labels, parts, finite = {}, {}, {}, 0.0
    for element, total, flicker in elements(values):
        key, label, instance = design.device(element)
        labels[key] = label
        parts.setdefault(key, set()).add(instance)
        power, flicker_power = devices.get(key, (0.0, 0.0))
        if math.isfinite(total):
            finite += total ** 2
            devices[key] = (power + (total / gain) ** 2, flicker_power + (flicker / gain) ** 2)
        else:
            devices[key] = (math.nan, flicker_power)
    total_power = values["onoise_spectrum"] ** 2
    if abs(finite - total_power) > SUM_TOLERANCE * total_power:
        raise NoiseError(f"the contributions give {math.sqrt(finite):.4g} V/rtHz, the total {math.sqrt(total_power):.4g}")
    result = {labels[key]: (*value, len(parts[key])) for key, value in devices.items()}
    return result, gain, values["inoise_spectrum"] ** 2


def table(run_dir, netlist_dir):
    design = Design(run_dir, netlist_dir)
    results = {band: contributions(read_noise(run_dir / name), design) for band, name in FILES.items()}
    bands = list(FILES)
    shown = set()
    for band in bands:
        devices, _, _ = results[band]
        finite = [label for label, value in devices.items() if math.isfinite(value[0])]
        shown.update(sorted(finite, key=lambda label: -devices[label][0])[:SHOWN])
    low = results[bands[0]][0]
    order = sorted(shown, key=lambda label: (-low.get(label, (0.0,))[0], label))
    lines = ["Largest noise contributors, grouped by device, input-referred (closed-loop gain "
             + ", ".join(f"{results[band][1]:.4f} at {band}" for band in bands) + "):"]
    lines.append(f"{'device':<44} {'parts':>5} " + " ".join(
        f"{band + ' nV/rtHz':>15} {'share':>6} {'flicker':>7}" for band in bands))
    for label in order:
        cells = []
        parts = 0
        for band in bands:
            devices, _, total = results[band]
            power, flicker, parts = devices.get(label, (0.0, 0.0, parts))
            cells.append(f"{math.sqrt(power) * 1e9:>15.3f} {100 * power / total:>5.1f}% "
                         f"{100 * flicker / power if power > 0 else 0:>6.1f}%")
        lines.append(f"{label:<44} {parts:>5} " + " ".join(cells))
    for band in bands:
        devices, _, total = results[band]
        listed = sum(devices[label][0] for label in order if label in devices)
        no_figure = sorted(label for label, value in devices.items() if not math.isfinite(value[0]))
        lines.append(f"At {band}: the devices above give {100 * listed / total:.1f}% of the noise power of "
                     f"{math.sqrt(total) * 1e9:.3f} nV/rtHz; {len(no_figure)} with no figure (nan), left out of "
                     f"the total by ngspice" + (f": {', '.join(no_figure)}" if no_figure else ""))
    return "\n".join(lines)


def main(argv):
    run_dir = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    netlist_dir = Path(argv[2]) if len(argv) > 2 else Path("build/netlist")
    if not str(run_dir) or not run_dir.is_dir():
        print("noise_contributors: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        print(table(run_dir, netlist_dir))
    except NoiseError as error:
        print(f"noise_contributors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
