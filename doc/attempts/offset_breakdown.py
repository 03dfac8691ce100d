"""A bench figure's mismatch sigma by device: the kit's sigma of each device times the figure's sensitivity to it."""

import argparse
import concurrent.futures
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

# the model bench's runner and reader: the kit's start-up file, ngspice in a folder, figures from its log
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from bench import SimulationError, prepare, simulate as run_deck  # noqa: E402
from measure import NUMBER, MeasurementError, figures  # noqa: E402

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RESISTOR = "sky130_fd_pr__res_high_po"
DRAWN = re.compile(r"^sky130_fd_pr__res_high_po_(\d+)p(\d+)$")
BODY = "sw_mm_sky130_fd_pr__res_high_po"
HEAD = "sw_mm_sky130_fd_pr__res_generic_po_head"
DRAW = r"\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\("

TOKEN = re.compile(r"(?:[^\s'{]+|'[^']*'|\{[^}]*\})+")
# lines that the model bench's own check lets through but that leave a run unfinished here
ERROR = re.compile(r"^\s*(fatal\b)|simulation\(s\) aborted|no such command|"
                   r"^undefined parameter|unable to open|too (few|many) parameters for subcircuit", re.I | re.M)
SHOWN = 15


class BreakdownError(Exception):
    pass


@dataclass
class Device:
    path: tuple
    parent: tuple
    cell: str
    name: str
    model: str
    w: float
    l: float
    mult: float

    @property
    def varies(self):
        return "Vt" if MOS.match(self.model) else "R"

    @property
    def spice(self):
        return ".".join(self.path)

    def probes(self):
        if self.varies == "Vt":
            return [f"@m.{self.spice}.m{self.model}[delvto]"]
        return [f"@r.{self.spice}.rbody[resistance]", f"@r.{self.spice}.rhead[resistance]"]


# reading the deck

def include_target(card, folder):
    words = card.split(None, 1)
    if len(words) < 2:
        raise BreakdownError(f"include with no file: {card}")
    return (folder / os.path.expandvars(words[1].strip().strip("\"'"))).resolve()


def cards(path, kit_files, title=True):
    """The cards of a deck and of the files it includes, outside .control, continuation lines joined."""
    if not path.is_file():
        raise BreakdownError(f"no file {path}")
    text = re.sub(r"\n\s*\+", " ", path.read_text(errors="replace"))
    control = False
    for line in text.splitlines()[1 if title else 0:]:
        card = line.strip()
        low = card.lower()
        if not card or card.startswith("*"):
            continue
        if low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif control:
            continue
        elif low == ".end":
            break
        elif low.startswith(".include") or low.startswith(".inc "):
            target = include_target(card, path.parent)
            # The kit's model files are read only for their constants and formulas.
            if "libs.tech" in target.parts:
                kit_files[target.name] = target
            else:
                yield from cards(target, kit_files, title=False)
        else:
            yield card


def read_deck(path):
    """(top-level cards, {subcircuit: cards}, {kit file name: path}, top-level .param values)."""
    top, subckts, kit_files, params = [], {}, {}, {}
    current = None
    for card in cards(path, kit_files):
        words = TOKEN.findall(re.sub(r"\s*=\s*", "=", card))
        head = words[0].lower()
        if head == ".subckt":
            current = subckts.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif head == ".param" and current is None:
            for word in words[1:]:
                key, _, value = word.partition("=")
                params[key.lower()] = value
        elif current is not None:
            current.append(words)
        else:
            top.append(words)
    return top, subckts, kit_files, params


def number(device, key, values, default=1.0):
    text = values.get(key, str(default)).strip("'{}")
    if not re.fullmatch(NUMBER, text):
        raise BreakdownError(f"{device}: {key}={text} is not a number")
    return float(text)


def name(instance):
    """The schematic's name of a device, without the X that xschem puts before a kit device."""
    return instance[1:] if instance[1:2].isalpha() else instance


def find_devices(cards_, subckts, path=(), cell="top", found=None, skipped=None):
    """Every kit MOS and res_high_po below the top level, and the kit devices of other kinds, which are not varied."""
    found = [] if found is None else found
    skipped = [] if skipped is None else skipped
    for words in cards_:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise BreakdownError(f"instance {words[0]} names no subcircuit")
        model = positional[-1].lower()
        values = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
        instance = path + (words[0].lower(),)
        if model in subckts:
            find_devices(subckts[model], subckts, instance, model, found, skipped)
        elif MOS.match(model) or model == RESISTOR:
            where = ".".join(instance)
            found.append(Device(instance, path, cell, name(words[0]), model, number(where, "w", values),
                                number(where, "l", values), number(where, "mult", values)))
        elif match := DRAWN.match(model):
            # An extracted resistor of a drawn width is the kit's res_high_po placed inside as x0.
            where = ".".join(instance)
            found.append(Device(instance + ("x0",), path, cell, name(words[0]), RESISTOR,
                                float(f"{match[1]}.{match[2]}"), number(where, "l", values),
                                number(where, "mult", values)))
        elif model.startswith("sky130_"):
            skipped.append((".".join(instance), model))
    return found, skipped


# the kit's mismatch

def subckt_text(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    return match[0] if match else ""


def kit_constants(kit_files, params, devices):
    """{constant: value} of the kit's matching constants that the devices use, each formula checked against the kit's."""
    files = {}
    for name in ("models_global.spice", "models_fet.spice", "models_resistors.spice"):
        if name in kit_files:
            files[name] = kit_files[name].read_text(errors="replace")
    if "models_global.spice" not in files:
        raise BreakdownError("the deck includes no models_global.spice of the kit")
    table = {key.lower(): float(value) for key, value in
             re.findall(rf"(?im)^\+?\s*(sw_mm_\w+)\s*=\s*({NUMBER})", files["models_global.spice"])}
    factor = params.get("mismatch_factor", "1")
    if not re.fullmatch(NUMBER, factor):
        raise BreakdownError(f"mismatch_factor={factor} is not a number")
    constants = {"mismatch_factor": float(factor)}
    for model in sorted({device.model for device in devices}):
        if MOS.match(model):
            key = f"sw_mm_vth0_{model}"
            body = subckt_text(files.get("models_fet.spice", ""), model)
            if not re.search(rf"(?i)delvto\s*=.*{key}{DRAW}(l\*w|w\*l)\*mult\)", body):
                raise BreakdownError(f"the kit's delvto of {model} is not drawn as {key}/sqrt(l*w*mult)")
            keys = [key]
        else:
            body = subckt_text(files.get("models_resistors.spice", ""), model)
            if not (re.search(rf"(?i){BODY}{DRAW}w\*l\*mult\)", body) and re.search(rf"(?i){HEAD}{DRAW}w\*mult\)", body)
                    and re.search(r"(?im)^rhead\s", body) and re.search(r"(?im)^rbody\s", body)):
                raise BreakdownError(f"the kit's {model} is not a body and a head drawn as this script reads them")
            keys = [BODY, HEAD]
        for key in keys:
            if key not in table:
                raise BreakdownError(f"models_global.spice gives no {key}")
            constants[key] = table[key]
    return constants


def sigma(device, constants, nominal):
    """The device's mismatch sigma: V of threshold, or a fraction of its resistance."""
    factor = constants["mismatch_factor"]
    if device.varies == "Vt":
        return constants[f"sw_mm_vth0_{device.model}"] * factor / math.sqrt(device.w * device.l * device.mult)
    body, head = (nominal[probe] for probe in device.probes())
    body_sigma = constants[BODY] * factor / math.sqrt(device.w * device.l * device.mult)
    head_sigma = constants[HEAD] * factor / math.sqrt(device.w * device.mult)
    return math.hypot(body * body_sigma, head * head_sigma) / (body + head)


# the runs

def prepared(path):
    """The deck's text with its includes made whole paths and the kit's mismatch switched off."""
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if re.match(r"(?i)\s*\.inc(lude)?\s", line):
            line = f".include {include_target(line.strip(), path.parent)}"
        lines.append(line)
    text = re.sub(r"(?i)(\bMC_MM_SWITCH\s*=\s*)\S+", r"\g<1>0", "\n".join(lines) + "\n")
    if not re.search(r"(?im)^\s*\.control\s*$", text):
        raise BreakdownError(f"{path} has no .control section")
    return text


def simulate(text, work, label, lines):
    """Run the deck with lines ahead of its control section's own: the log's text."""
    deck = re.sub(r"(?im)^(\s*\.control\s*)$", lambda match: match[1] + "\n" + "\n".join(lines), text, count=1)
    try:
        log = run_deck(work, label, deck)
    except SimulationError as error:
        raise BreakdownError(f"ngspice failed in {work / label}.sp: {error}")
    found = ERROR.search(log)
    if found:
        raise BreakdownError(f"ngspice failed in {work / label}.sp: {found[0].strip()}")
    return log


def value(log, name, label):
    try:
        return figures(log, [name])[name]
    except MeasurementError as error:
        raise BreakdownError(f"run {label}: {error}")


def breakdown(deck, figures, work, jobs=2, shift=1.0):
    """(nominal {figure: value}, [(device, sigma, {figure: sensitivity})], kit devices not varied)."""
    top, subckts, kit_files, params = read_deck(deck)
    devices, skipped = find_devices(top, subckts)
    if not devices:
        raise BreakdownError(f"{deck} holds no kit MOS or res_high_po")
    constants = kit_constants(kit_files, params, devices)
    text = prepared(deck)
    work.mkdir(parents=True, exist_ok=True)
    prepare(work, osdi=False)

    # nominal run, with every varied parameter printed
    probes = [probe for device in devices for probe in device.probes()]
    log = simulate(text, work, "nominal", [f"print {probe}" for probe in probes])
    nominal = {probe: value(log, probe, "nominal") for probe in probes}
    centre = {figure: value(log, figure, "nominal") for figure in figures}
    sigmas = [sigma(device, constants, nominal) for device in devices]

    # one run a device and a side, each device moved by its own sigma
    def alters(device, step):
        if device.varies == "Vt":
            (probe,) = device.probes()
            return [f"alter {probe} = {nominal[probe] + step:.12e}"]
        return [f"alter {probe} = {nominal[probe] * (1 + step):.12e}" for probe in device.probes()]

    def one(index, sign):
        device = devices[index]
        label = f"{index:03d}_{'plus' if sign > 0 else 'minus'}"
        log = simulate(text, work, label, alters(device, sign * shift * sigmas[index]))
        return {figure: value(log, figure, label) for figure in figures}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        plus = [pool.submit(one, index, 1) for index in range(len(devices))]
        minus = [pool.submit(one, index, -1) for index in range(len(devices))]
        results = []
        for index, device in enumerate(devices):
            high, low = plus[index].result(), minus[index].result()
            # per mV of threshold, or per percent of resistance
            unit = 1e3 if device.varies == "Vt" else 1e2
            step = 2 * shift * sigmas[index] * unit
            results.append((device, sigmas[index], {figure: (high[figure] - low[figure]) / step for figure in figures}))
    return centre, results, skipped


# the tables

def labels(results):
    """A device's name and its block, the block's instance added where the block is placed more than once."""
    placed = {}
    for device, _, _ in results:
        placed.setdefault(device.cell, set()).add(device.parent)
    names = []
    for device, _, _ in results:
        block = device.cell
        if len(placed[block]) > 1:
            block += f" ({device.parent[-1]})"
        names.append((device.name, block))
    return names


def rows(results, figure):
    """[(device, block, varies, sigma, sensitivity, contribution mV, share)] of one figure, largest first."""
    table = []
    for (name, block), (device, spread, sensitivity) in zip(labels(results), results):
        spread *= 1e3 if device.varies == "Vt" else 1e2
        table.append([name, block, device.varies, spread, sensitivity[figure], spread * sensitivity[figure]])
    power = sum(row[5] ** 2 for row in table)
    for row in table:
        row.append(row[5] ** 2 / power if power else 0.0)
    table.sort(key=lambda row: -row[6])
    return table, math.sqrt(power)


def markdown(figure, centre, table, total, shown):
    unit = {"Vt": ("mV", "mV/mV"), "R": ("%", "mV/%")}
    lines = [f"{figure}: nominal {centre:.4f} mV, {len(table)} devices each moved by its own sigma either way", "",
             "| Device | Block | Varies | Sigma | Sensitivity | Contribution (mV) | Share |",
             "|---|---|---|---|---|---|---|"]
    for name, block, varies, spread, sensitivity, contribution, share in table[:shown]:
        lines.append(f"| {name} | {block} | {varies} | {spread:.3f} {unit[varies][0]} | "
                     f"{sensitivity:+.4f} {unit[varies][1]} | {contribution:+.4f} | {100 * share:.1f} % |")
    rest = table[shown:]
    if rest:
        power = sum(row[5] ** 2 for row in rest)
        lines.append(f"| {len(rest)} others | | | | | {math.sqrt(power):.4f} (RSS) | "
                     f"{100 * sum(row[6] for row in rest):.1f} % |")
    lines.append(f"| Root-sum-square | | | | | {total:.4f} | 100 % |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="a bench deck as signoff writes it (run.sp), with its cells.spice")
    parser.add_argument("figures", nargs="+", help="figures the deck prints as 'name = value', in mV")
    parser.add_argument("--work", type=Path, help="folder for the runs (default: a new one under /tmp)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--shift", type=float, default=1.0, help="each device's move, in its own sigmas")
    parser.add_argument("--shown", type=int, default=SHOWN, help="rows shown, the rest summed into one")
    parser.add_argument("--csv", type=Path, help="every device's row of every figure")
    args = parser.parse_args(argv)
    work = args.work or Path(tempfile.mkdtemp(prefix="offset-breakdown-"))
    try:
        centre, results, skipped = breakdown(args.deck, args.figures, work, args.jobs, args.shift)
    except BreakdownError as error:
        print(f"offset_breakdown: {error}", file=sys.stderr)
        return 1
    csv = ["figure,device,block,varies,sigma,sensitivity,contribution_mv,share"]
    for figure in args.figures:
        table, total = rows(results, figure)
        print(markdown(figure, centre[figure], table, total, args.shown), end="\n\n")
        csv += [",".join([figure, *row[:3], *(f"{number:.6g}" for number in row[3:])]) for row in table]
    if skipped:
        kinds = sorted({model for _, model in skipped})
        print(f"not varied: {len(skipped)} kit devices of kind {', '.join(kinds)}")
    print(f"runs in {work}")
    if args.csv:
        args.csv.write_text("\n".join(csv) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
