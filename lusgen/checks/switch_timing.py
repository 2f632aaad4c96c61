"""Switch timing check"""

import argparse
import json
import math
import re
import shutil
import sys
import tempfile
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lusgen import kit
from lusgen.spice import logical_lines, run_batch

PORTS = ("D", "VREFH", "VREFL", "LEG", "VDD", "VSS")
GATES = ("NH", "PH", "NL", "PL")
BITS = 8
MSB_CELL = f"sw_bit{BITS - 1}"

# stimulus in s
EDGE_TIME = 0.2e-9
RISE_AT = 1e-9
FALL_AT = 6e-9
STOP = 11e-9
STEP = 5e-12
SETTLED_BEFORE = 0.05e-9

# Thresholds of the switch gates. vtn is the gate voltage of a diode-connected
# unit switch nfet (source and body at VSS) carrying REFERENCE_CURRENT_DENSITY
# x W/L, and vsp the gate voltage of a diode-connected unit switch pfet (source
# and body at VDD) at the same density, both measured in every run at its
# corner, supply and temperature. An NMOS gate is off below vtn and a PMOS
# gate above vsp. With the sources at the rails these are the earliest
# turn-on points, so they are the worst case for a short from VREFH to VREFL.
#
# In each D edge the off-going gate is off at the later of its NMOS gate
# falling through vtn for the last time and its PMOS gate rising through vsp
# for the last time. The on-coming gate starts at the earlier of its NMOS gate
# first rising through vtn and its PMOS gate first falling through vsp. The
# gap is the start minus the off time.
REFERENCE_CURRENT_DENSITY = 0.1e-6
EDGES = {
    "rising": {"d": "rise", "off": ("NL", "PL"), "on": ("NH", "PH")},
    "falling": {"d": "fall", "off": ("NH", "PH"), "on": ("NL", "PL")},
}
GATE_QUANTITIES = ("d", "offn", "offp", "onn", "onp", "halfn", "halfp")
MOS_MODELS = (kit.NFET_5V, kit.PFET_5V)
MERGE_PARAMETERS = {"w", "l", "nf", "ad", "as", "pd", "ps", "nrd", "nrs"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}
VALUE = re.compile(r"\s*(\w+)\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$")


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float

    def describe(self):
        return f"{self.corner} {self.vdd:.1f} V {self.temp:g} C"


TYPICAL = Point("tt", 3.3, 27.0)
SLOW = Point("ss", 3.0, 125.0)
FAST = Point("ff", 3.6, -40.0)
POINTS = (TYPICAL, SLOW, FAST)
SKEW_TARGET = 100e-12


class CheckError(RuntimeError):
    pass


class SimulationError(CheckError):
    pass


@dataclass(frozen=True)
class Unit:
    nfet_w: float
    pfet_w: float
    l: float
    leg_ohm: float


@dataclass(frozen=True)
class Cell:
    """A switch cell in a deck: its netlist and how it is measured."""

    label: str
    path: Path
    subckt: str
    merge: bool = True
    through: bool = True


@dataclass(frozen=True)
class Prepared:
    label: str
    text: str
    subckt: str
    ports: tuple
    high_devices: tuple
    low_devices: tuple
    devices: int
    instances: int
    through: bool


@dataclass(frozen=True)
class EdgeTiming:
    cell: str
    point: Point
    edge: str
    gap: float
    delay: float
    gate_delay: float
    through: float = math.nan
    vrefh_peak: float = math.nan
    leg_current: float = math.nan

    def describe(self):
        return f"{self.cell} {self.point.describe()} {self.edge} edge"


# measurement shared with the driver test

def reference_lines(nfet_w, pfet_w, length, vdd="VDD", vss="VSS"):
    """Diode-connected unit devices whose gate voltages are vtn and vsp."""
    n_current = REFERENCE_CURRENT_DENSITY * nfet_w / length
    p_current = REFERENCE_CURRENT_DENSITY * pfet_w / length
    return [
        "* threshold references",
        f"xref_n vtn vtn {vss} {vss} {kit.NFET_5V} w={nfet_w:g} l={length:g} nf=1",
        f"iref_n {vdd} vtn {n_current:g}",
        f"xref_p vsp vsp {vdd} {vdd} {kit.PFET_5V} w={pfet_w:g} l={length:g} nf=1",
        f"iref_p vsp {vss} {p_current:g}",
    ]


def threshold_lines(tag):
    return [f"let vtn_{tag} = v(vtn)[0]", f"let vsp_{tag} = v(vsp)[0]", f"print vtn_{tag} vsp_{tag}"]


def threshold_names(tag):
    return [f"vtn_{tag}", f"vsp_{tag}"]


def window(start, stop):
    return f"from={start * 1e9:g}n to={stop * 1e9:g}n"


def gate_lines(tag, edge, start, stop, half, nodes, d_node="D"):
    """Control lines that time one D edge on the four gates, within start to stop."""
    facts = EDGES[edge]
    off_n, off_p = (nodes[net] for net in facts["off"])
    on_n, on_p = (nodes[net] for net in facts["on"])
    span = window(start, stop)
    return [
        f"meas tran d_{edge}_{tag} when v({d_node})={half:g} {facts['d']}=1 {span}",
        f"meas tran offn_{edge}_{tag} when v({off_n})=$&vtn_{tag} fall=last {span}",
        f"meas tran offp_{edge}_{tag} when v({off_p})=$&vsp_{tag} rise=last {span}",
        f"meas tran onn_{edge}_{tag} when v({on_n})=$&vtn_{tag} rise=1 {span}",
        f"meas tran onp_{edge}_{tag} when v({on_p})=$&vsp_{tag} fall=1 {span}",
        f"meas tran halfn_{edge}_{tag} when v({on_n})={half:g} rise=1 {span}",
        f"meas tran halfp_{edge}_{tag} when v({on_p})={half:g} fall=1 {span}",
    ]


def gate_names(tag, edge):
    return [f"{quantity}_{edge}_{tag}" for quantity in GATE_QUANTITIES]


def gap(values, tag, edge):
    off = max(values[f"offn_{edge}_{tag}"], values[f"offp_{edge}_{tag}"])
    start = min(values[f"onn_{edge}_{tag}"], values[f"onp_{edge}_{tag}"])
    return start - off


def gate_delay(values, tag, edge):
    """D at vdd/2 to the later of the on-coming gates crossing vdd/2."""
    full = max(values[f"halfn_{edge}_{tag}"], values[f"halfp_{edge}_{tag}"])
    return full - values[f"d_{edge}_{tag}"]


def parse(output, names):
    """Measured values by name; every expected one must be there as a finite number."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice result not parsed: {len(missing)} measurements missing, "
                              f"first {', '.join(missing[:4])}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise SimulationError(f"ngspice result not parsed: {', '.join(bad[:4])} is not a number")
    return values


def verdict(results):
    """Failures, one line for each edge whose gap is not positive."""
    return [f"{result.describe()}: gap {result.gap * 1e12:.2f} ps is not positive"
            for result in results if not result.gap > 0]


def run_ngspice(text, folder, name="deck", executable="ngspice"):
    """Run one deck in its own folder on one thread and return its output."""
    if shutil.which(executable) is None:
        raise SimulationError(f"{executable} is not on PATH; the switch timing transients need it")
    return run_batch(text, folder, f"{name}.spice", executable, error=SimulationError)


# netlists

def read_unit(sizing_path):
    """Unit switch devices and the 2R leg from the sizing file."""
    path = Path(sizing_path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run make sizing first")
    try:
        sizing = json.loads(path.read_text())
        switch = sizing["switch"]
        return Unit(float(switch["nfet_w"]), float(switch["pfet_w"]), float(switch["l"]),
                    2 * float(sizing["resistor"]["unit_ohm_tt"]))
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: no switch unit and resistor in it ({error!r})") from None


def mos_device(tokens):
    """Nets, model and parameters of a kit transistor line, or None for any other line."""
    if len(tokens) < 6 or not tokens[0].lower().startswith("x"):
        return None
    if tokens[5].lower() not in MOS_MODELS or not all("=" in token for token in tokens[6:]):
        return None
    params = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        params[key.lower()] = value
    return tokens[1:5], tokens[5].lower(), params


def merge_key(nets, model, params):
    """The same key for fingers that are exactly alike, with drain and source either way round."""
    drain, gate, source, body = nets
    forward = (drain, source, tuple(sorted(params.items())))
    swapped = {SWAPPED.get(key, key): value for key, value in params.items()}
    backward = (source, drain, tuple(sorted(swapped.items())))
    first = min(forward, backward)
    return model, gate, body, first


def prepare(cell):
    """Check the cell's netlist and rewrite it with its own subcircuit names.

    Magic extracts one device per finger, and ngspice copies the kit's model
    cards into every instance of its transistor subcircuit, so the fingers
    that are exactly alike (nets, model and every parameter) are joined into
    one instance with m= to keep the runs short. The 992 transistors of
    sw_bit7 become 44 instances, and the circuit is unchanged.
    """
    path = Path(cell.path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run make extract to write the extracted netlists")
    lines = [line for _, line in logical_lines(path.read_text())]

    # find the subcircuits and the cell's own
    defined = [line.split()[1] for line in lines if line.lower().startswith(".subckt ")
               and len(line.split()) > 1]
    if cell.subckt not in defined:
        raise CheckError(f"{path}: no subcircuit {cell.subckt} in it")
    renamed = {name: f"{cell.label}__{name}" for name in defined}
    top = next(line for line in lines if line.lower().startswith(".subckt ")
               and line.split()[1] == cell.subckt)
    ports = tuple(token for token in top.split()[2:] if "=" not in token)
    upper = [port.upper() for port in ports]
    missing = [port for port in PORTS if port not in upper]
    extra = [port for port in ports if port.upper() not in PORTS]
    if missing or extra:
        raise CheckError(f"{path}: subcircuit {cell.subckt} has ports {' '.join(ports)}; "
                         f"missing {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'}")

    # rewrite, joining the fingers of the top subcircuit
    output = []
    inside = False
    nets = set()
    groups = Counter()
    devices = 0
    for line in lines:
        tokens = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt "):
            inside = tokens[1] == cell.subckt
            tokens[1] = renamed[tokens[1]]
            output.append(" ".join(tokens))
            continue
        if lowered.startswith(".ends"):
            if inside:
                for number, (key, count) in enumerate(groups.items()):
                    output.append(merged_line(number, key, count))
                groups.clear()
            inside = False
            output.append(".ends")
            continue
        if not tokens or tokens[0].startswith("*"):
            continue
        if inside and tokens[0][0].lower() in "xmcrld":
            nets.update(token.lower() for token in tokens[1:] if "=" not in token)
        device = mos_device(tokens) if inside else None
        if device:
            devices += 1
        if device and cell.merge and set(device[2]) <= MERGE_PARAMETERS:
            groups[merge_key(*device)] += 1
            continue
        if tokens[0].lower().startswith("x"):
            names = [index for index, token in enumerate(tokens) if "=" not in token]
            last = names[-1]
            tokens[last] = renamed.get(tokens[last], tokens[last])
        output.append(" ".join(tokens))

    # check the gate nets
    absent = [net for net in GATES if net.lower() not in nets]
    if absent:
        raise CheckError(f"{path}: net {', '.join(absent)} is not in subcircuit {cell.subckt}")

    # find the switch devices between LEG and each reference
    text = "\n".join(output) + "\n"
    high, low, instances = switch_devices(text, renamed[cell.subckt], ports)
    if cell.through and not (high and low):
        raise CheckError(f"{path}: no transistor joins LEG to VREFH and to VREFL at the top of "
                         f"{cell.subckt}, so the through-current cannot be read")
    return Prepared(cell.label, text, renamed[cell.subckt], ports, high, low, devices, instances,
                    cell.through)


def merged_line(number, key, count):
    model, gate, body, (drain, source, params) = key
    fields = " ".join(f"{name}={value}" for name, value in params)
    multiplier = f" m={count}" if count > 1 else ""
    return f"XJ{number} {drain} {gate} {source} {body} {model} {fields}{multiplier}"


def switch_devices(text, subckt, ports):
    """Names and models of the transistors that join LEG to VREFH and to VREFL."""
    port = {name.upper(): name.lower() for name in ports}
    leg, vrefh, vrefl = port["LEG"], port["VREFH"], port["VREFL"]
    high, low = [], []
    instances = 0
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        if line.lower().startswith(".subckt "):
            inside = tokens[1] == subckt
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        device = mos_device(tokens) if inside else None
        if not device:
            continue
        instances += 1
        nets, model, _ = device
        ends = {nets[0].lower(), nets[2].lower()}
        if ends == {leg, vrefh}:
            high.append((tokens[0].lower(), model))
        elif ends == {leg, vrefl}:
            low.append((tokens[0].lower(), model))
    return tuple(high), tuple(low), instances


# decks

def side_current(label, devices, source, drain):
    """Channel current of parallel devices from node source to node drain, an expression.

    The kit wraps each transistor in a subcircuit whose device is named M
    followed by the model name, so the channel current is read there. ngspice
    gives it as a magnitude in the device's own conducting direction, so the
    sum takes its sign from the voltage across the devices, which they share.
    """
    total = " + ".join(f"abs(@m.x{label}.{name}.m{model}[id])" for name, model in devices)
    across = f"v({source}) - v({drain})"
    return f"({total}) * ({across}) / (abs({across}) + 1e-9)"


def cell_lines(cell, unit):
    label = cell.label
    nodes = {"D": "D", "VREFH": f"vrefh_{label}", "VREFL": f"vrefl_{label}", "LEG": f"leg_{label}",
             "VDD": "VDD", "VSS": "VSS"}
    connections = " ".join(nodes[port.upper()] for port in cell.ports)
    return [
        f"* {label}",
        f"vrefh_{label} vrefh_{label} 0 {{vsupply}}",
        f"vrefl_{label} vrefl_{label} 0 0",
        f"rleg_{label} leg_{label} MID {unit.leg_ohm:.6g}",
        f"x{label} {connections} {cell.subckt}",
    ]


def saves(cells):
    vectors = []
    for cell in cells:
        if cell.through:
            vectors += [f"@m.x{cell.label}.{name}.m{model}[id]"
                        for name, model in cell.high_devices + cell.low_devices]
    return [f"save all {' '.join(vectors)}"] if vectors else []


def measure_lines(cell, point):
    label = cell.label
    half = point.vdd / 2
    gates = {net: f"x{label}.{net.lower()}" for net in GATES}
    leg = f"v(leg_{label})"
    lines = threshold_lines(label)
    lines += [
        f"meas tran low_{label} find {leg} at={(RISE_AT - SETTLED_BEFORE) * 1e9:g}n",
        f"meas tran high_{label} find {leg} at={(FALL_AT - SETTLED_BEFORE) * 1e9:g}n",
        f"let mid_{label} = (low_{label} + high_{label}) / 2",
        f"let vrefh_current_{label} = -i(vrefh_{label})",
    ]
    if cell.through:
        high = f"high_side_{label}"
        low = f"low_side_{label}"
        smaller = f"smaller_side_{label}"
        lines += [
            f"let {high} = {side_current(label, cell.high_devices, f'vrefh_{label}', f'leg_{label}')}",
            f"let {low} = {side_current(label, cell.low_devices, f'leg_{label}', f'vrefl_{label}')}",
            f"let {smaller} = ({high} + {low} - abs({high} - {low})) / 2",
            f"let through_{label} = ({smaller} + abs({smaller})) / 2",
        ]
    for edge, start, stop in edge_windows():
        span = window(start, stop)
        direction = EDGES[edge]["d"]
        lines += gate_lines(label, edge, start, stop, half, gates)
        lines += [
            f"meas tran leg_{edge}_{label} when {leg}=$&mid_{label} {direction}=1 {span}",
            f"meas tran vrefh_{edge}_{label} max vrefh_current_{label} {span}",
        ]
        if cell.through:
            lines.append(f"meas tran through_{edge}_{label} max through_{label} {span}")
    return lines


def edge_windows():
    return (("rising", RISE_AT, FALL_AT), ("falling", FALL_AT, STOP))


def expected_names(cell):
    label = cell.label
    names = threshold_names(label) + [f"low_{label}", f"high_{label}"]
    for edge, _, _ in edge_windows():
        names += gate_names(label, edge) + [f"leg_{edge}_{label}", f"vrefh_{edge}_{label}"]
        if cell.through:
            names.append(f"through_{edge}_{label}")
    return names


def deck(cells, point, unit):
    """One transient at one point for several cells, each with its own VREFH, VREFL and leg."""
    period = 2 * STOP * 1e9
    lines = [
        f"* switch timing, {point.describe()}",
        f".lib {kit.spice_library()} {point.corner}",
        ".option wnflag=1",
        f".temp {point.temp:g}",
        f".param vsupply={point.vdd:g}",
    ]
    lines += [cell.text.strip() for cell in cells]
    lines += [
        "vvdd VDD 0 {vsupply}",
        "vvss VSS 0 0",
        "vmid MID 0 {vsupply/2}",
        f"vd D 0 pulse(0 {{vsupply}} {RISE_AT * 1e9:g}n {EDGE_TIME * 1e9:g}n {EDGE_TIME * 1e9:g}n "
        f"{(FALL_AT - RISE_AT - EDGE_TIME) * 1e9:g}n {period:g}n)",
    ]
    for cell in cells:
        lines += cell_lines(cell, unit)
    lines += reference_lines(unit.nfet_w, unit.pfet_w, unit.l)
    lines.append(".control")
    lines += saves(cells)
    lines.append(f"tran {STEP * 1e12:g}p {STOP * 1e9:g}n")
    for cell in cells:
        lines += measure_lines(cell, point)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def results(values, cells, point, unit):
    found = []
    for cell in cells:
        label = cell.label
        low, high = values[f"low_{label}"], values[f"high_{label}"]
        for edge, _, _ in edge_windows():
            settled = high if edge == "rising" else low
            through = values[f"through_{edge}_{label}"] if cell.through else math.nan
            found.append(EdgeTiming(
                label, point, edge, gap(values, label, edge),
                values[f"leg_{edge}_{label}"] - values[f"d_{edge}_{label}"],
                gate_delay(values, label, edge), through, values[f"vrefh_{edge}_{label}"],
                abs(settled - point.vdd / 2) / unit.leg_ohm))
    return found


def simulate(cells, point, unit, folder, executable="ngspice"):
    """Run one deck and return the timing of every cell's two edges."""
    names = [name for cell in cells for name in expected_names(cell)]
    output = run_ngspice(deck(cells, point, unit), folder, point.corner, executable)
    try:
        values = parse(output, names)
    except SimulationError as error:
        log = Path(folder) / f"{point.corner}.log"
        raise SimulationError(f"{point.describe()}: {error} (log {log})") from None
    return results(values, cells, point, unit)


# figures

def worst_gap(found):
    return min(found, key=lambda result: result.gap)


def spread(found, edge):
    """Largest minus smallest delay of one edge, with the slowest and fastest cell."""
    chosen = [result for result in found if result.edge == edge]
    slow = max(chosen, key=lambda result: result.delay)
    fast = min(chosen, key=lambda result: result.delay)
    return slow.delay - fast.delay, slow, fast


def midscale_skew(found, msb=MSB_CELL):
    """Largest delay difference between the MSB and a lower bit switching the other way.

    From code 127 to 128 the MSB rises while every lower bit falls, and from
    128 to 127 the other way round, so these are the pairs that shape the
    mid-scale glitch.
    """
    by_key = {(result.cell, result.edge): result for result in found}
    worst = None
    for msb_edge, other_edge in (("rising", "falling"), ("falling", "rising")):
        top = by_key[(msb, msb_edge)]
        for result in found:
            if result.cell == msb or result.edge != other_edge:
                continue
            difference = top.delay - result.delay
            if worst is None or abs(difference) > abs(worst[0]):
                worst = (difference, top, result)
    if worst is None:
        raise CheckError(f"no bit below {msb} to compare with")
    return worst


def table(found):
    width = max(len("cell"), *(len(result.cell) for result in found))
    rows = [f"{'cell':{width}} {'corner':6} {'vdd':>4} {'temp':>5}  {'edge':8} {'gap ps':>7} "
            f"{'delay ns':>8} {'gate ns':>7} {'through nA':>10} {'VREFH peak mA':>13} {'leg uA':>6}"]
    for result in found:
        through = "-" if math.isnan(result.through) else f"{result.through * 1e9:.2f}"
        rows.append(f"{result.cell:{width}} {result.point.corner:6} {result.point.vdd:4.1f} "
                    f"{result.point.temp:5g}  {result.edge:8} {result.gap * 1e12:7.1f} "
                    f"{result.delay * 1e9:8.3f} {result.gate_delay * 1e9:7.3f} {through:>10} "
                    f"{result.vrefh_peak * 1e3:13.3f} {result.leg_current * 1e6:6.2f}")
    return "\n".join(rows)


LEGEND = (
    "gap: on-coming gate start minus off-going gate off, thresholds vtn and vsp of the unit switch\n"
    "delay: D at vdd/2 to LEG at its midpoint; gate: D at vdd/2 to the on-coming gates at vdd/2\n"
    "through: peak of the smaller of the channel currents from VREFH to LEG and from LEG to VREFL\n"
    "VREFH peak: peak current of the VREFH source, which also charges the leg and the gate overlaps\n"
    "leg: the settled current of the 2R leg after the edge"
)


def skew_lines(typical):
    lines = []
    for edge in EDGES:
        value, slow, fast = spread(typical, edge)
        lines.append(f"skew of the {edge} edge: {value * 1e12:.1f} ps ({slow.cell} "
                     f"{slow.delay * 1e9:.3f} ns, {fast.cell} {fast.delay * 1e9:.3f} ns)")
    value, top, other = midscale_skew(typical)
    lines.append(f"mid-scale skew: {abs(value) * 1e12:.1f} ps ({top.cell} {top.edge} "
                 f"{top.delay * 1e9:.3f} ns, {other.cell} {other.edge} {other.delay * 1e9:.3f} ns)")
    largest = max(max(spread(typical, edge)[0] for edge in EDGES), abs(value))
    lines.append(f"largest delay difference between bits: {largest * 1e12:.1f} ps")
    return lines


def midscale_lines(found):
    """The mid-scale skew at every point, against the target at tt."""
    lines = []
    for point in POINTS:
        chosen = [result for result in found if result.point == point]
        if not chosen:
            raise CheckError(f"no timing at {point.describe()}")
        value, top, other = midscale_skew(chosen)
        line = (f"mid-scale skew at {point.describe()}: {abs(value) * 1e12:.1f} ps "
                f"({top.cell} {top.edge} {top.delay * 1e9:.3f} ns, {other.cell} {other.edge} "
                f"{other.delay * 1e9:.3f} ns)")
        if point == TYPICAL:
            met = "meets" if abs(value) <= SKEW_TARGET else "misses"
            line += f", {met} the {SKEW_TARGET * 1e12:.0f} ps target"
        lines.append(line)
    return lines


def skew_verdict(found):
    """A failure line when the mid-scale skew at tt is past its target."""
    typical = [result for result in found if result.point == TYPICAL]
    if not typical:
        raise CheckError(f"no timing at {TYPICAL.describe()}")
    value, top, other = midscale_skew(typical)
    if abs(value) <= SKEW_TARGET:
        return []
    return [f"mid-scale skew at {TYPICAL.describe()}: {abs(value) * 1e12:.1f} ps ({top.cell} "
            f"{top.edge}, {other.cell} {other.edge}) is past the {SKEW_TARGET * 1e12:.0f} ps target"]


def check(extracted, sizing_path, run_dir=None, executable="ngspice", jobs=2):
    """Every bit at tt, ss and ff; returns the edge timings."""
    unit = read_unit(sizing_path)
    folder = Path(extracted)
    bits = []
    for bit in range(BITS):
        name = f"sw_bit{bit}"
        prepared = prepare(Cell(name, folder / f"{name}.spice", name))
        print(f"read {name}: {prepared.devices} transistors as {prepared.instances} instances")
        bits.append(prepared)
    if run_dir is None:
        run_dir = tempfile.mkdtemp(prefix="switch_timing_")
    runs = [(bits, point) for point in POINTS]
    print(f"leg: {unit.leg_ohm / 1e3:.1f} kohm to vdd/2 plus the cell's extracted capacitance")
    print(f"running {len(runs)} ngspice decks in {run_dir}, {jobs} at a time, one thread each")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, cells, point, unit, Path(run_dir) / point.corner, executable)
                   for cells, point in runs]
        found = []
        for (cells, point), future in zip(runs, futures):
            found += future.result()
            print(f"  {point.describe()}: {len(cells)} cells measured")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Break-before-make timing of the extracted switch cells")
    parser.add_argument("--extracted", required=True, help="folder of sw_bit0.spice .. sw_bit7.spice")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--run-dir")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        found = check(args.extracted, args.sizing, args.run_dir, args.ngspice, args.jobs)
        typical = [result for result in found if result.point == TYPICAL]
        skews = skew_lines(typical) + midscale_lines(found)
        failures = verdict(found) + skew_verdict(found)
    except (CheckError, kit.KitError) as error:
        print(f"switch_timing: {error}")
        print("FAIL")
        return 1
    print(LEGEND)
    print(table(found))
    print("\n".join(skews))
    for line in failures:
        print(line)
    print(f"finished in {time.monotonic() - began:.1f} s")
    print("FAIL" if failures else "PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
