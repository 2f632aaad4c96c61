"""Nodal recompute of the linearity figures"""

import argparse
import csv
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lusgen import kit
from lusgen.datasheet.corners import library_lines
from lusgen.datasheet.spec import DatasheetError
from lusgen.sizing.limits import SizingError
from lusgen.sizing.runs import read_points, run_decks
from lusgen.spice import logical_lines, spice_number

BITS = 8
CODES = 2 ** BITS
UNITS = 2 * BITS + (BITS - 1) + 2

# agreement with the bench, in LSB
VOLTAGE_LIMIT_LSB = 0.05
FIGURE_LIMIT_LSB = 0.03
CODE_LEAD_LSB = 0.01

# the figures of the bench's post script that are recomputed, with their worst codes
FIGURES = {"dnl_max_lsb": "dnl_worst_code", "inl_max_lsb": "inl_worst_code"}

# rows of the specification read from the sign-off's values, by bench
ROWS = {"linearity": ("dnl", "inl"), "linearity_rc": ("dnl_rc", "inl_rc")}
ROW_FIGURES = {"dnl": "dnl_max_lsb", "inl": "inl_max_lsb", "dnl_rc": "dnl_max_lsb", "inl_rc": "inl_max_lsb"}
CELLS = {"linearity": "r2r_dac8", "linearity_rc": "r2r_dac8_rc"}
PREFIXES = {"r2r_dac8": "", "r2r_dac8_rc": "xblock_"}

RESISTOR_PREFIX = "sky130_fd_pr__res_high_po_"
FETS = {kit.NFET_5V: "n", kit.PFET_5V: "p"}
REFERENCES = ("VREFH", "VREFL")
OUTPUT = "OUT"
SUPPLIES = ("VDD", "VSS")
LEGS = tuple(f"p{bit}" for bit in range(BITS))
TERMINATION = "pt"

# drain-source voltage of the one-device operating points
PROBE_VOLTS = 1e-3

# the testbench's instance of the block, as ngspice prints it
DUT = "xdut"


class RecomputeError(Exception):
    pass


# figures from equations 16.8 and 16.9

@dataclass
class Figure:
    value: float
    code: int
    lead: float


def largest(errors):
    """Largest magnitude, its code (lowest code on a tie) and its lead over the next code."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    code = int(np.argmax(magnitude))
    rest = np.delete(magnitude, code)
    lead = float(magnitude[code] - rest.max()) if rest.size else math.inf
    return Figure(float(magnitude[code]), code, lead)


def transfer_figures(volts):
    """DNL and end-point INL of a transfer curve in LSB, with V_LSB = V_PS / (2^n - 1)."""
    try:
        volts = np.asarray(volts, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecomputeError(f"the output voltages are not numbers: {error}") from None
    count = volts.size
    if volts.ndim != 1 or count < 4 or count & (count - 1):
        raise RecomputeError(f"need 2^n output voltages with n >= 2, got shape {volts.shape}")
    if not np.all(np.isfinite(volts)):
        raise RecomputeError("an output voltage is not finite")
    span = volts[-1] - volts[0]
    if not span > 0:
        raise RecomputeError(f"the full-scale span V(last) - V(0) is {span:g} V, not positive")

    # V_LSB (16.8), then DL of every step (16.9)
    step = span / (count - 1)
    differential = (np.diff(volts) - step) / step
    integral = (volts - volts[0] - np.arange(count) * step) / step
    return {"lsb": step, "dnl": largest(differential), "inl": largest(integral)}


# extracted netlist

@dataclass
class Unit:
    name: str
    ends: tuple
    width: float
    length: float


@dataclass
class Finger:
    name: str
    ends: tuple
    leg: str
    reference: str
    device: tuple


@dataclass
class Network:
    cell: str
    units: list
    wires: list
    fingers: list
    nodes: list = field(default_factory=list)


def stem(net, prefix):
    base = net.split("__")[0]
    if prefix and base.startswith(prefix):
        base = base[len(prefix):]
    return base


def parameters(words, where):
    values = {}
    for word in words:
        key, _, text = word.partition("=")
        try:
            values[key.lower()] = spice_number(text)
        except ValueError:
            raise RecomputeError(f"{where}: parameter {word!r} is not a number") from None
    return values


def resistor_width(model, where):
    code = model[len(RESISTOR_PREFIX):]
    try:
        width = float(code.replace("p", "."))
    except ValueError:
        raise RecomputeError(f"{where}: resistor {model} has no width in its name") from None
    if width not in kit.RESISTOR_WIDTHS:
        raise RecomputeError(f"{where}: resistor {model} is not of a kit width {kit.RESISTOR_WIDTHS}")
    return width


def subckt_lines(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RecomputeError(f"extracted netlist {path} is missing (run `make extract`)")
    inside = False
    body = []
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            return body
        if inside:
            body.append((number, line))
    raise RecomputeError(f"{path} holds no whole .subckt {cell}")


def read_network(path, cell, prefix=None):
    """Units, wires and switch fingers of the ladder's DC path in an extracted netlist."""
    prefix = PREFIXES.get(cell, "") if prefix is None else prefix
    units, wires, fingers = [], [], []
    legs = set(LEGS) | {TERMINATION}
    ladder_nets = []
    for number, line in subckt_lines(path, cell):
        where = f"{path}, line {number}"
        words = line.split()
        if not words or line.startswith("*"):
            continue
        kind = words[0][0].lower()

        # sort each element
        if kind == "c":
            continue
        if kind == "r":
            if len(words) < 4:
                raise RecomputeError(f"{where}: resistor line {line!r} has no value")
            try:
                ohms = spice_number(words[3])
            except ValueError:
                raise RecomputeError(f"{where}: resistor value {words[3]!r} is not a number") from None
            if not ohms > 0 or not math.isfinite(ohms):
                raise RecomputeError(f"{where}: resistor {words[0]} has {ohms} ohm")
            wires.append((words[0], (words[1], words[2]), ohms))
            continue
        if kind != "x":
            raise RecomputeError(f"{where}: element {words[0]} is of no kind that the recompute reads")
        positional = [word for word in words if "=" not in word]
        values = parameters([word for word in words if "=" in word], where)
        model, nets = positional[-1], positional[1:-1]
        if model.startswith(RESISTOR_PREFIX):
            if len(nets) != 3 or "l" not in values:
                raise RecomputeError(f"{where}: resistor {words[0]} needs three nets and l")
            units.append(Unit(words[0].lower(), (nets[0], nets[1]), resistor_width(model, where), values["l"]))
            continue
        if model not in FETS:
            raise RecomputeError(f"{where}: subcircuit {model} is not a unit resistor or a thick-oxide transistor")
        if len(nets) != 4 or "w" not in values or "l" not in values:
            raise RecomputeError(f"{where}: transistor {words[0]} needs four nets, w and l")

        # keep the transistors between a leg and a reference
        drain, source = nets[0], nets[2]
        stems = {stem(drain, prefix), stem(source, prefix)}
        leg = stems & legs
        reference = stems & set(REFERENCES)
        if leg and reference:
            ends = (drain, source) if stem(drain, prefix) in legs else (source, drain)
            device = (model, round(values["w"], 4), round(values["l"], 4))
            fingers.append(Finger(words[0].lower(), ends, leg.pop(), reference.pop(), device))
        elif leg or stems & {OUTPUT}:
            ladder_nets.append(f"{words[0]} on {drain} and {source}")
    if ladder_nets:
        raise RecomputeError(f"{path}: transistor {ladder_nets[0]} touches the ladder but joins no reference")
    return connected(Network(cell, units, wires, fingers), path, prefix)


def connected(network, path, prefix):
    """Keep what the output reaches through units, wires and fingers, and check its shape."""
    edges = {}
    for ends in ([unit.ends for unit in network.units] + [wire[1] for wire in network.wires]
                 + [finger.ends for finger in network.fingers]):
        a, b = ends
        edges.setdefault(a, set()).add(b)
        edges.setdefault(b, set()).add(a)
    if OUTPUT not in edges:
        raise RecomputeError(f"{path}: no unit, wire or switch touches {OUTPUT}")

    # walk from the output, stopping at the reference ports
    reached = {OUTPUT}
    waiting = [OUTPUT]
    while waiting:
        node = waiting.pop()
        if node in REFERENCES:
            continue
        for other in edges[node] - reached:
            reached.add(other)
            waiting.append(other)
    stray = sorted(node for node in reached if stem(node, prefix) in SUPPLIES)
    if stray:
        raise RecomputeError(f"{path}: the ladder's network reaches the supply net {stray[0]}")

    network.units = [unit for unit in network.units if set(unit.ends) & reached]
    network.wires = [wire for wire in network.wires if set(wire[1]) & reached]
    network.fingers = [finger for finger in network.fingers if set(finger.ends) & reached]
    if len(network.units) != UNITS:
        raise RecomputeError(f"{path}: the output reaches {len(network.units)} unit resistors, "
                             f"and an {BITS}-bit ladder has {UNITS}")
    for leg in LEGS:
        sides = {finger.reference for finger in network.fingers if finger.leg == leg}
        if sides != set(REFERENCES):
            raise RecomputeError(f"{path}: leg {leg} has switch fingers to {sorted(sides) or 'no reference'}, "
                                 f"not to both {REFERENCES}")
    ends = {finger.reference for finger in network.fingers if finger.leg == TERMINATION}
    if ends != {"VREFL"}:
        raise RecomputeError(f"{path}: the termination has switch fingers to {sorted(ends) or 'no reference'}, "
                             "not to VREFL alone")
    network.nodes = sorted(reached - set(REFERENCES))
    return network


# run folders

@dataclass
class Point:
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    seed: int
    mismatch: bool

    @property
    def corner(self):
        return (self.process, self.res, self.cap)


def deck_of(folder):
    if (folder / "run.sp").is_file():
        return folder / "run.sp"
    decks = sorted(folder.glob("*.spice")) + sorted(folder.glob("*.cir"))
    if len(decks) != 1:
        raise RecomputeError(f"{folder} holds no run.sp and {len(decks)} other decks, so its point is unknown")
    return decks[0]


def only(values, what, deck):
    if not values:
        raise RecomputeError(f"{deck} has no {what}")
    if len(set(values)) != 1:
        raise RecomputeError(f"{deck} has {what} {sorted(set(values))}, not one")
    return values[0]


def read_point(deck):
    text = deck.read_text()
    found = {
        "process": re.findall(r"parameters_fet_(\w+)\.spice", text),
        "res": re.findall(r"parameters_res_(\w+)\.spice", text),
        "cap": re.findall(r"parameters_cap_(\w+)\.spice", text),
        "temp": re.findall(r"^\.temp\s+(\S+)", text, re.MULTILINE),
        "vdd": re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE),
        "seed": re.findall(r"^\.option\b.*\bseed\s*=\s*(\d+)", text, re.MULTILINE | re.IGNORECASE),
        "switch": re.findall(r"\bMC_MM_SWITCH\s*=\s*(\d)", text, re.IGNORECASE),
    }
    values = {key: only(found[key], key, deck) for key in found}
    if values["res"] not in kit.HIGH_PO["sheet_corner"]:
        raise RecomputeError(f"{deck}: resistor corner {values['res']} is not one of the kit's")
    try:
        return Point(values["process"], values["res"], values["cap"], float(values["temp"]),
                     float(values["vdd"]), int(values["seed"]), values["switch"] == "1")
    except ValueError as error:
        raise RecomputeError(f"{deck}: {error}") from None


def log_of(folder, deck):
    for path in (folder / "run.log", folder / f"{deck.stem}.log"):
        if path.is_file():
            return path
    raise RecomputeError(f"{folder} holds no run log")


def read_shown(log):
    """Body and head of every unit from the tables of ngspice's show r : r, by instance."""
    shown = {}
    names = None
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
            continue
        if names is None or words[:1] != ["r"]:
            continue
        if len(words) - 1 != len(names):
            raise RecomputeError(f"{log}, line {number}: {len(words) - 1} values under {len(names)} resistors")
        for name, text in zip(names, words[1:]):
            try:
                shown[name] = float(text)
            except ValueError:
                raise RecomputeError(f"{log}, line {number}: value {text!r} of {name} is not a number") from None
        names = None

    units = {}
    for name, ohms in shown.items():
        match = re.fullmatch(rf"r\.{DUT}\.(\S+)\.x0\.(rbody|rhead)", name)
        if match:
            units.setdefault(match[1], {})[match[2]] = ohms
    if not units:
        raise RecomputeError(f"{log} holds no table of the unit resistors (show r : r)")
    return units


def read_figures(path):
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise RecomputeError(f"{path}, line {number}: {match[1]} = {match[2]!r} is not a number") from None
    missing = [name for pair in FIGURES.items() for name in pair if name not in figures]
    if missing:
        raise RecomputeError(f"{path} prints no {missing[0]}")
    return figures


def read_volts(path):
    if not path.is_file():
        raise RecomputeError(f"{path} is missing")
    try:
        table = np.array([[float(word) for word in line.split()] for line in path.read_text().splitlines()
                          if line.strip()])
    except ValueError as error:
        raise RecomputeError(f"{path} holds a value that is not a number ({error})") from None
    if table.ndim != 2 or table.shape[0] != CODES or table.shape[1] < 2:
        raise RecomputeError(f"{path} has {table.shape} values, not {CODES} rows of code and output")
    if np.any(np.abs(table[:, 0] - np.arange(CODES)) > 1e-6):
        raise RecomputeError(f"{path} does not step the codes 0 to {CODES - 1}")
    return table[:, 1]


@dataclass
class Run:
    bench: str
    label: str
    folder: Path
    point: Point
    volts: np.ndarray
    figures: dict
    shown: dict = None


def read_run(bench, folder, label=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise RecomputeError(f"run folder {folder} is missing")
    deck = deck_of(folder)
    point = read_point(deck)
    post = folder / "post.log"
    if not post.is_file():
        raise RecomputeError(f"{folder} holds no post.log with the bench's figures")
    run = Run(bench, label or folder.name, folder, point, read_volts(folder / "linearity.txt"), read_figures(post))
    if point.mismatch:
        run.shown = read_shown(log_of(folder, deck))
    return run


# sign-off results

def read_values(signoff):
    """The sign-off's judged value of each row at each point, from spec/values.csv."""
    path = Path(signoff) / "spec" / "values.csv"
    if not path.is_file():
        raise RecomputeError(f"{path} is missing, so the sign-off's figures cannot be read")
    values = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            if row.get("row") is None or row.get("value") is None or row.get("where") is None:
                raise RecomputeError(f"{path}, line {number}: a row without row, where or value")
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except ValueError:
                raise RecomputeError(f"{path}, line {number}: value {row['value']!r} is not a number") from None
    return values


def folder_name(where):
    """The run folder of a grid point such as 'tt temp=-40 vdd=3.0'."""
    words = where.split()
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(words) != 3 or set(settings) != {"temp", "vdd"}:
        raise RecomputeError(f"the sign-off's point {where!r} is not 'CORNER temp=T vdd=V'")
    return f"{words[0]}_temp_{settings['temp']}_vdd_{settings['vdd']}"


def sample_count(limits):
    """Mismatch runs of the linearity bench that the specification asks for."""
    path = Path(limits)
    if not path.is_file():
        raise RecomputeError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RecomputeError(f"limits file {path} is garbled: {error}") from None
    count = 0
    for row in data.get("spec", []):
        if str(row.get("figure", "")).startswith("linearity.") and row.get("samples"):
            corners = row.get("corners") or [corner["name"] for corner in data.get("corner", [])[:1]]
            count = max(count, int(row["samples"]) * len(corners))
    return count


def signoff_runs(signoff, limits):
    """Every linearity run of the sign-off that a dnl or inl row or a mismatch sample judged."""
    signoff = Path(signoff)
    if not (signoff / "report.json").is_file():
        raise RecomputeError(f"{signoff / 'report.json'} is missing, so the sign-off has not run")
    values = read_values(signoff)
    runs = []
    for bench, rows in ROWS.items():
        points = sorted({where for row, where in values if row in rows})
        if not points:
            raise RecomputeError(f"{signoff}/spec/values.csv holds no value of the rows {rows}")
        for where in points:
            run = read_run(bench, signoff / "spec" / bench / folder_name(where), f"{bench} {where}")

            # the bench's printed figure is the one the sign-off judged
            for row in rows:
                judged = values.get((row, where))
                printed = run.figures[ROW_FIGURES[row]]
                if judged is None:
                    raise RecomputeError(f"the sign-off has no value of row {row} at {where}")
                if abs(judged - printed) > 1e-5 * max(abs(judged), 1e-3):
                    raise RecomputeError(f"row {row} at {where}: the sign-off judged {judged:g} and "
                                         f"{run.folder}/post.log prints {printed:g}")
            runs.append(run)

    samples = sorted((signoff / "spec" / "linearity").glob("*_sample_*"))
    expected = sample_count(limits)
    if len(samples) != expected:
        raise RecomputeError(f"{signoff}/spec/linearity holds {len(samples)} mismatch runs, "
                             f"and the specification asks for {expected}")
    for folder in samples:
        run = read_run("linearity", folder, f"linearity {folder.name}")
        if not run.point.mismatch:
            raise RecomputeError(f"{folder}/run.sp does not switch mismatch on")
        runs.append(run)
    return runs


# switch fingers

def device_line(name, nets, device):
    model, width, length = device
    return f"{name} {' '.join(nets)} {model} w={width:g} l={length:g}"


def finger_deck(corner, devices, temps, vdds):
    """One operating point of every finger, on at each reference, at every temperature and supply."""
    process, res, cap = corner
    try:
        lines = library_lines({"process": process, "res": res, "cap": cap})
    except DatasheetError as error:
        raise RecomputeError(str(error)) from None
    lines = [f"* switch fingers at {process}, res {res}, cap {cap}", *lines, ".option wnflag=1",
             "vsup sup 0 3.3"]
    names = []
    for index, device in enumerate(devices):
        nfet = FETS[device[0]] == "n"
        gate, bulk = ("sup", "0") if nfet else ("0", "sup")

        # the drain sits one probe step inside the reference
        for side, reference, offset in (("h", "sup", -PROBE_VOLTS), ("l", "0", PROBE_VOLTS)):
            name = f"{side}{index}"
            lines.append(device_line(f"x{name}", (f"d{name}", gate, reference, bulk), device))
            lines.append(f"v{name} d{name} {reference} {offset:g}")
            names.append(f"i(v{name})")
    steps = ["op"] + ["print " + " ".join(names[first:first + 4]) for first in range(0, len(names), 4)]
    control = [".control", "foreach t " + " ".join(f"{temp:g}" for temp in temps), "option temp=$t",
               "foreach v " + " ".join(f"{vdd:g}" for vdd in vdds), "alter vsup dc=$v",
               'echo "point $t $v"', *steps, "destroy all", "end", "end", ".endc", ".end", ""]
    return "\n".join(lines + control), names


def finger_table(runs, networks, work):
    """On-resistance of every finger device at each reference, by corner, temperature and supply."""
    devices = sorted({finger.device for network in networks for finger in network.fingers})
    wanted = {}
    for run in runs:
        temps, vdds = wanted.setdefault(run.point.corner, (set(), set()))
        temps.add(run.point.temp)
        vdds.add(run.point.vdd)

    decks = {}
    for corner, (temps, vdds) in sorted(wanted.items()):
        label = "fingers_" + "_".join(corner)
        decks[label] = (corner, sorted(temps), sorted(vdds), *finger_deck(corner, devices, sorted(temps), sorted(vdds)))
    try:
        outputs = run_decks({label: entry[3] for label, entry in decks.items()}, work)
    except SizingError as error:
        raise RecomputeError(str(error)) from None

    table = {}
    for label, (corner, temps, vdds, _, names) in decks.items():
        try:
            points = read_points(label, outputs[label], temps, vdds, names)
        except SizingError as error:
            raise RecomputeError(str(error)) from None
        for (temp, vdd), values in points.items():
            for index, device in enumerate(devices):
                ohms = []
                for side in ("h", "l"):
                    current = abs(values[f"i(v{side}{index})"])
                    if not current > 0:
                        raise RecomputeError(f"{label}: finger {device} draws no current at {temp:g} C, {vdd:g} V")
                    ohms.append(PROBE_VOLTS / current)
                table[(corner, temp, vdd, device)] = tuple(ohms)
    return table


# nodal solve

def unit_ohms(network, point, shown=None):
    """Each unit's resistance at the point: the kit's model, or the run's own draw with mismatch."""
    corner = kit.ResistorCorner(process=point.process, res=point.res, temp=point.temp)
    delta = point.temp - kit.HIGH_PO["tnom"]
    heating = 1 + kit.HIGH_PO["tc1"] * delta + kit.HIGH_PO["tc2"] * delta * delta
    values = []
    for unit in network.units:
        if shown is None:
            values.append(kit.high_po_resistance(unit.width, unit.length, corner))
            continue

        # ngspice shows the body before its temperature coefficients
        parts = shown.get(unit.name)
        if parts is None or set(parts) != {"rbody", "rhead"}:
            raise RecomputeError(f"the run's resistor table has no body and head of unit {unit.name}")
        values.append(parts["rbody"] * heating + parts["rhead"])
    return values


# codes solved at once, to bound the memory of the stacked matrices
CODES_PER_SOLVE = 64


def solve(network, units, fingers, vrefh, vrefl):
    """Output voltage at every code, with each finger's on-resistance (h, l) given by name."""
    index = {node: number for number, node in enumerate(network.nodes)}
    fixed = {"VREFH": vrefh, "VREFL": vrefl}
    size = len(index)

    def stamp(matrix, drive, ends, ohms):
        g = 1.0 / ohms
        for here, there in (ends, ends[::-1]):
            if here in index:
                matrix[index[here], index[here]] += g
                if there in index:
                    matrix[index[here], index[there]] -= g
                elif there in fixed:
                    drive[index[here]] += g * fixed[there]
                else:
                    raise RecomputeError(f"node {there} is neither solved nor fixed")

    # stamp units, wires and the termination
    base = np.zeros((size, size))
    base_drive = np.zeros(size)
    for unit, ohms in zip(network.units, units):
        stamp(base, base_drive, unit.ends, ohms)
    for _, ends, ohms in network.wires:
        stamp(base, base_drive, ends, ohms)

    # stamp each bit's two sides apart
    sides = np.zeros((BITS, 2, size, size))
    side_drive = np.zeros((BITS, 2, size))
    for finger in network.fingers:
        high, low = fingers[finger.name]
        if finger.leg == TERMINATION:
            stamp(base, base_drive, finger.ends, low)
            continue
        bit = int(finger.leg[1:])
        on = 1 if finger.reference == "VREFH" else 0
        stamp(sides[bit, on], side_drive[bit, on], finger.ends, high if on else low)

    # add the side that each code switches on, and solve
    codes = np.arange(CODES)
    high = ((codes[:, None] >> np.arange(BITS)[None, :]) & 1).astype(float)
    volts = np.empty(CODES)
    output = index[OUTPUT]
    for first in range(0, CODES, CODES_PER_SOLVE):
        part = high[first:first + CODES_PER_SOLVE]
        matrix = (base + np.tensordot(part, sides[:, 1], axes=1)
                  + np.tensordot(1 - part, sides[:, 0], axes=1))
        drive = (base_drive + np.tensordot(part, side_drive[:, 1], axes=1)
                 + np.tensordot(1 - part, side_drive[:, 0], axes=1))
        try:
            volts[first:first + len(part)] = np.linalg.solve(matrix, drive[..., None])[:, output, 0]
        except np.linalg.LinAlgError as error:
            raise RecomputeError(f"{network.cell}: the network is singular ({error})") from None
    return volts


def finger_ohms(network, table, point):
    values = {}
    for finger in network.fingers:
        key = (point.corner, point.temp, point.vdd, finger.device)
        if key not in table:
            raise RecomputeError(f"no operating point of finger {finger.device} at {point}")
        values[finger.name] = table[key]
    return values


# comparison

@dataclass
class Result:
    run: Run
    volts_lsb: float
    differences: dict
    codes: dict
    problems: list
    mine: dict

    @property
    def passed(self):
        return not self.problems


def compare(run, volts):
    """Agreement of a recomputed curve with the bench's voltages and printed figures."""
    bench = transfer_figures(run.volts)
    mine = transfer_figures(volts)
    step = bench["lsb"]
    problems = []

    # every output voltage
    error = np.abs(volts - run.volts) / step
    worst_code = int(np.argmax(error))
    if error[worst_code] > VOLTAGE_LIMIT_LSB:
        problems.append(f"output at code {worst_code} differs by {error[worst_code]:.4f} LSB "
                        f"(limit {VOLTAGE_LIMIT_LSB})")

    # every figure and, where it leads, its code
    differences, codes = {}, {}
    for name, key in (("dnl_max_lsb", "dnl"), ("inl_max_lsb", "inl")):
        figure = mine[key]
        differences[name] = figure.value - run.figures[name]
        if abs(differences[name]) > FIGURE_LIMIT_LSB:
            problems.append(f"{name} recomputes to {figure.value:.4f} against the bench's "
                            f"{run.figures[name]:.4f} LSB (limit {FIGURE_LIMIT_LSB})")
        printed = int(run.figures[FIGURES[name]])
        codes[name] = (figure.code, printed, figure.lead > CODE_LEAD_LSB)
        if figure.lead > CODE_LEAD_LSB and figure.code != printed:
            problems.append(f"{FIGURES[name]} recomputes to {figure.code}, leading the next code by "
                            f"{figure.lead:.4f} LSB, against the bench's {printed}")
    return Result(run, float(error[worst_code]), differences, codes, problems, mine)


def simulated_cell(run, cell):
    """The netlist of the cell that a run simulated: its cells.spice, or a file that its deck includes."""
    deck = deck_of(run.folder)
    candidates = [run.folder / "cells.spice"]
    candidates += [Path(words[1]) if Path(words[1]).is_absolute() else run.folder / words[1]
                   for words in (line.split() for line in deck.read_text().splitlines())
                   if words[:1] == [".include"] and len(words) > 1]
    for path in candidates:
        if path.is_file() and re.search(rf"^\.subckt\s+{cell}\s", path.read_text(), re.MULTILINE):
            return path
    raise RecomputeError(f"{run.folder}: neither cells.spice nor a file included by {deck.name} holds {cell}")


def recompute(runs, work):
    """Recompute every run on the netlist that it simulated, and compare; results in the order of the runs."""
    networks, cells = {}, []
    for run in runs:
        cell = CELLS[run.bench]
        path = simulated_cell(run, cell)
        key = (cell, path.read_text())
        if key not in networks:
            networks[key] = read_network(path, cell)
            network = networks[key]
            print(f"recompute: {cell} of {path}: {len(network.units)} units, {len(network.wires)} wires and "
                  f"{len(network.fingers)} switch fingers on {len(network.nodes)} nodes", flush=True)
        cells.append(networks[key])
    table = finger_table(runs, networks.values(), work)

    results = []
    for run, network in zip(runs, cells):
        units = unit_ohms(network, run.point, run.shown)
        volts = solve(network, units, finger_ohms(network, table, run.point), run.point.vdd, 0.0)
        results.append(compare(run, volts))
    return results


def table_lines(results):
    lines = ["| Run | DNL bench | DNL recompute | Difference | INL bench | INL recompute | Difference "
             "| Largest output difference (LSB) | Verdict |",
             "|---|--:|--:|--:|--:|--:|--:|--:|---|"]
    for result in results:
        figures = result.run.figures
        lines.append(
            f"| {result.run.label} | {figures['dnl_max_lsb']:.5f} | {result.mine['dnl'].value:.5f} | "
            f"{result.differences['dnl_max_lsb']:+.5f} | {figures['inl_max_lsb']:.5f} | "
            f"{result.mine['inl'].value:.5f} | {result.differences['inl_max_lsb']:+.5f} | "
            f"{result.volts_lsb:.5f} | {'agrees' if result.passed else 'DIFFERS'} |")
    return lines


def summary_lines(results):
    lines = []
    for name in FIGURES:
        worst = max(results, key=lambda result: abs(result.differences[name]))
        lines.append(f"largest {name} difference: {worst.differences[name]:+.5f} LSB at {worst.run.label}")
    worst = max(results, key=lambda result: result.volts_lsb)
    lines.append(f"largest output difference: {worst.volts_lsb:.5f} LSB at {worst.run.label}")
    agreed = sum(result.passed for result in results)
    lines.append(f"{agreed} of {len(results)} runs agree")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="recompute the linearity figures with a nodal solve")
    parser.add_argument("--signoff", type=Path, help="the sign-off's folder, build/signoff/NAME")
    parser.add_argument("--limits", type=Path, default=Path("signoff/r2r_dac8.limits.toml"))
    parser.add_argument("--runs", type=Path, nargs="*", default=[],
                        help="further run folders of the linearity bench, such as build/mc400/seed_*")
    parser.add_argument("--work", type=Path, default=Path("build/recompute"))
    parser.add_argument("--markdown", type=Path)
    args = parser.parse_args(argv)
    start = time.monotonic()

    # any fault of the inputs is a failure, never a skip
    try:
        runs = signoff_runs(args.signoff, args.limits) if args.signoff else []
        runs += [read_run("linearity", folder) for folder in args.runs]
        if not runs:
            raise RecomputeError("no run to recompute: give --signoff or --runs")
        print(f"recompute: {len(runs)} runs of the linearity benches", flush=True)
        results = recompute(runs, args.work)
    except (RecomputeError, OSError) as error:
        print(f"recompute: {error}")
        print("FAIL")
        return 2

    lines = table_lines(results)
    for line in lines:
        print(line)
    for result in results:
        for problem in result.problems:
            print(f"{result.run.label}: {problem}")
    summary = summary_lines(results)
    for line in summary:
        print(line)
    print(f"recompute: {time.monotonic() - start:.1f} s")
    if args.markdown:
        args.markdown.parent.mkdir(parents=True, exist_ok=True)
        args.markdown.write_text("\n".join(lines + [""] + summary) + "\n")
    passed = all(result.passed for result in results)
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
