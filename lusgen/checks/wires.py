"""Leg and rail wire resistance"""

import argparse
import json
import math
import re
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lusgen.spice import logical_lines, spice_number

SUBCKT = "r2r_dac8"
TERM = "pt"
RAILS = ("vrefh", "vrefl")
OUT = "out"
HEADER = ("Leg or rail", "Largest wire ohm", "Where", "ppm of 2R")

TRANSISTOR_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
UNIT_MODEL = re.compile(r"sky130_fd_pr__res_high_po_\w+$", re.IGNORECASE)
DATA_PORT = re.compile(r"d(\d+)$", re.IGNORECASE)
LEG_NET = re.compile(r"p(\d+|t)$")
WIRE = re.compile(r"rw\d+$", re.IGNORECASE)

# the sign-off tool's ties between ports and labels and its parking of floating nodes, which are no wire
NOT_WIRE = re.compile(r"r(tie|label|float)\d+$|rsubstrate$", re.IGNORECASE)


class WireError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def transistor(self):
        return bool(TRANSISTOR_MODEL.match(self.model))

    @property
    def ends(self):
        """The nodes that carry current: drain and source, or the two ends of a unit."""
        return self.nodes[0:3:2] if self.transistor else self.nodes[:2]


@dataclass
class Netlist:
    path: Path
    subckt: str
    ports: list
    devices: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    left_out: int = 0
    capacitors: int = 0
    spelling: dict = field(default_factory=dict)

    def show(self, node):
        return self.spelling.get(node, node)

    def bits(self):
        found = sorted(int(match.group(1)) for match in map(DATA_PORT.match, self.ports) if match)
        if not found or found != list(range(len(found))):
            raise WireError(f"{self.path}: subckt {self.subckt} needs data ports D0 to D(n-1), it has {self.ports}")
        return len(found)


@dataclass(frozen=True)
class Figure:
    name: str
    ohms: float
    where: str

    def ppm(self, two_r):
        return self.ohms / two_r * 1e6


def net_of(node):
    return node.split("__", 1)[0]


def leg_label(net):
    return "term" if net == TERM else f"bit {net[1:]}"


def number(text, where, what):
    try:
        value = spice_number(text)
    except ValueError as error:
        raise WireError(f"{where}: {what}: {error}") from None
    if not math.isfinite(value):
        raise WireError(f"{where}: {what} {text} is not a finite number")
    return value


def local(node, prefix):
    """A node's name inside the block, without the instance prefix of a view that holds the block."""
    node = node.lower()
    return node[len(prefix):] if prefix and node.startswith(prefix) else node


def read_device(tokens, where, prefix=""):
    name = tokens[0]
    model_at = 5 if len(tokens) > 5 and TRANSISTOR_MODEL.match(tokens[5]) else 4
    if len(tokens) <= model_at:
        raise WireError(f"{where}: a device line needs its nodes and a model")
    model = tokens[model_at]
    if model_at == 4 and not UNIT_MODEL.match(model):
        raise WireError(f"{where}: '{model}' is neither a kit transistor nor a res_high_po unit")

    # check each parameter
    for token in tokens[model_at + 1:]:
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise WireError(f"{where}: parameter '{token}' is not key=value")
        number(value, where, f"parameter {key}")
    return Device(name, model, tuple(local(node, prefix) for node in tokens[1:model_at]))


def read_resistor(tokens, where, prefix=""):
    if len(tokens) != 4:
        raise WireError(f"{where}: a resistor needs two nodes and a value")
    ohms = number(tokens[3], where, "value")
    if not ohms > 0:
        raise WireError(f"{where}: {tokens[3]} ohm is not a resistance")
    return local(tokens[1], prefix), local(tokens[2], prefix), ohms


def read_netlist(path, subckt=SUBCKT, instance=None):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"netlist {path} does not exist")
    lines = logical_lines(path.read_text(errors="replace"))
    netlist = None
    inside = None
    prefix = f"{instance.lower()}_" if instance else ""

    for line_number, line in lines:
        where = f"{path}:{line_number}: '{line[:80]}'"
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        if not tokens or line.startswith("*"):
            continue
        head = tokens[0].lower()

        # walk the file outside the wanted subckt
        if inside is None:
            if head == ".subckt" and len(tokens) >= 2:
                inside = tokens[1].lower()
                if inside == subckt.lower():
                    if netlist is not None:
                        raise WireError(f"{where}: a second subckt {subckt}")
                    netlist = Netlist(path, tokens[1], tokens[2:])
            elif head not in (".global", ".end"):
                raise WireError(f"{where}: line not understood outside a subckt")
            continue
        if head == ".ends":
            inside = None
            continue
        if inside != subckt.lower():
            continue

        # read the wanted subckt
        if head.startswith("x"):
            device = read_device(tokens, where, prefix)
            netlist.devices.append(device)
            spelled = tokens[1:1 + len(device.nodes)]
        elif WIRE.match(head):
            netlist.wires.append(read_resistor(tokens, where, prefix))
            spelled = tokens[1:3]
        elif NOT_WIRE.match(head):
            read_resistor(tokens, where)
            netlist.left_out += 1
            spelled = []
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise WireError(f"{where}: a capacitor needs two nodes and a value")
            number(tokens[3], where, "value")
            netlist.capacitors += 1
            spelled = []
        else:
            raise WireError(f"{where}: line not understood in subckt {subckt}")
        for node in spelled:
            netlist.spelling.setdefault(local(node, prefix), node)

    if netlist is None:
        raise WireError(f"{path} holds no subckt {subckt}")
    if inside is not None:
        raise WireError(f"{path}: subckt {inside} has no .ends")
    if not netlist.wires:
        raise WireError(f"{path}: subckt {subckt} holds no Rw wire resistor, so it is no RC extraction")
    return netlist


def adjacency(wires):
    links = {}
    for a, b, ohms in wires:
        links.setdefault(a, []).append((b, 1.0 / ohms))
        links.setdefault(b, []).append((a, 1.0 / ohms))
    return links


def reached(links, start):
    seen = {start}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        for other, _ in links.get(node, ()):
            if other not in seen:
                seen.add(other)
                queue.append(other)
    return seen


def effective_resistance(links, source, group, show=str):
    """Resistance from node source to the nodes of group joined into one node, through the wires."""
    group = set(group)
    if not group:
        raise WireError(f"no group of nodes to measure from {show(source)}")
    if source in group:
        raise WireError(f"{show(source)} is itself a node of the group, so no wire lies between them")
    if source not in links:
        raise WireError(f"{show(source)} has no wire resistor on it")

    # check that the wires reach every node of the group
    component = reached(links, source)
    lost = sorted(group - component)
    if lost:
        shown = ", ".join(show(node) for node in lost[:4])
        raise WireError(f"the wires from {show(source)} do not reach {len(lost)} node(s) of the group: {shown}")

    # join the group as node 0 and ground it
    free = sorted(component - group)
    index = {node: position + 1 for position, node in enumerate(free)}
    index.update({node: 0 for node in group})
    laplacian = np.zeros((len(free) + 1, len(free) + 1))
    for node in component:
        here = index[node]
        for other, conductance in links[node]:
            there = index[other]
            if here != there:
                laplacian[here, here] += conductance
                laplacian[here, there] -= conductance

    # force 1 A in at the source
    drive = np.zeros(len(free))
    drive[index[source] - 1] = 1.0
    try:
        volts = np.linalg.solve(laplacian[1:, 1:], drive)
    except np.linalg.LinAlgError as error:
        raise WireError(f"the network from {show(source)} cannot be solved: {error}") from None
    ohms = float(volts[index[source] - 1])
    if not math.isfinite(ohms) or not ohms > 0:
        raise WireError(f"the network from {show(source)} gives {ohms} ohm")
    return ohms


def ends_on(netlist, net, transistor):
    """(device, node) for each current-carrying end of a transistor or unit on the net."""
    return [(device, node) for device in netlist.devices if device.transistor == transistor
            for node in device.ends if net_of(node) == net]


def leg_figure(netlist, links, net):
    name = net.upper()
    units = ends_on(netlist, net, transistor=False)
    switches = {node for _, node in ends_on(netlist, net, transistor=True)}
    if not switches:
        raise WireError(f"leg {name} has no transistor terminal")
    if not units:
        raise WireError(f"leg {name} has no ladder unit terminal")

    # the largest from any unit terminal
    figures = []
    for device, node in units:
        try:
            ohms = effective_resistance(links, node, switches, netlist.show)
        except WireError as error:
            raise WireError(f"leg {name}: {error}") from None
        figures.append(Figure(name, ohms, f"{device.name} {netlist.show(node)}"))
    worst = max(figures, key=lambda figure: figure.ohms)
    print(f"{name}: {len(units)} ladder terminal(s), {len(switches)} transistor terminal(s), "
          f"{len(reached(links, units[0][1]))} nodes, {worst.ohms:.3f} ohm from {worst.where}")
    return worst


def rail_groups(netlist, rail, bits):
    """The rail's transistor terminals, grouped by the leg that each transistor switches."""
    groups = {}
    for device in netlist.devices:
        if not device.transistor:
            continue
        drain, source = device.ends
        for here, there in ((drain, source), (source, drain)):
            if net_of(here) != rail:
                continue
            leg = net_of(there)
            if not LEG_NET.match(leg):
                raise WireError(f"{rail.upper()}: transistor {device.name} joins {netlist.show(here)} "
                                f"to {netlist.show(there)}, which is on no leg")
            groups.setdefault(leg, set()).add(here)
    missing = [f"bit {bit}" for bit in range(bits) if f"p{bit}" not in groups]
    if missing:
        raise WireError(f"{rail.upper()}: no transistor terminal of {', '.join(missing)}")
    extra = sorted(leg for leg in groups if leg != TERM and int(leg[1:]) >= bits)
    if extra:
        raise WireError(f"{rail.upper()}: transistors of leg(s) {', '.join(extra)} beyond the {bits} bits")
    return groups


def rail_figure(netlist, links, rail, bits):
    name = rail.upper()
    groups = rail_groups(netlist, rail, bits)
    figures = []
    for leg in sorted(groups, key=lambda leg: (leg == TERM, int(leg[1:]) if leg != TERM else 0)):
        try:
            ohms = effective_resistance(links, rail, groups[leg], netlist.show)
        except WireError as error:
            raise WireError(f"{name} to {leg_label(leg)}: {error}") from None
        figures.append(Figure(name, ohms, leg_label(leg)))
        print(f"{name}: {leg_label(leg)}, {len(groups[leg])} transistor terminal(s), {ohms:.3f} ohm")
    return max(figures, key=lambda figure: figure.ohms)


def out_figure(netlist, links):
    units = ends_on(netlist, OUT, transistor=False)
    if not units:
        raise WireError("OUT has no ladder unit terminal")
    figures = []
    for device, node in units:
        try:
            ohms = effective_resistance(links, OUT, {node}, netlist.show)
        except WireError as error:
            raise WireError(f"OUT: {error}") from None
        figures.append(Figure("OUT", ohms, f"{device.name} {netlist.show(node)}"))
        print(f"OUT: to {device.name} {netlist.show(node)}, {ohms:.3f} ohm")
    return max(figures, key=lambda figure: figure.ohms)


def read_two_r(path):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"sizing file {path} does not exist (run make sizing)")
    try:
        unit = json.loads(path.read_text())["resistor"]["unit_ohm_tt"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise WireError(f"sizing file {path} has no resistor.unit_ohm_tt ({error!r})") from None
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not math.isfinite(unit) or not unit > 0:
        raise WireError(f"sizing file {path}: resistor.unit_ohm_tt {unit!r} is not a resistance")
    return 2.0 * unit


def measure(path, subckt=SUBCKT, instance=None):
    print(f"reading {path}")
    netlist = read_netlist(path, subckt, instance)
    bits = netlist.bits()
    print(f"subckt {netlist.subckt}: {bits} bits, {len(netlist.devices)} devices, {len(netlist.wires)} Rw wires, "
          f"{netlist.left_out} other resistors left out, {netlist.capacitors} capacitors")
    links = adjacency(netlist.wires)

    figures = [leg_figure(netlist, links, f"p{bit}") for bit in range(bits)]
    figures.append(leg_figure(netlist, links, TERM))
    figures += [rail_figure(netlist, links, rail, bits) for rail in RAILS]
    figures.append(out_figure(netlist, links))
    return figures


def rows(figures, two_r):
    return [(figure.name, f"{figure.ohms:.3f}", figure.where, f"{figure.ppm(two_r):.1f}") for figure in figures]



def table(figures, two_r):
    body = rows(figures, two_r)
    widths = [max(len(row[column]) for row in [HEADER, *body]) for column in range(len(HEADER))]
    lines = []
    for row in [HEADER, *body]:
        cells = [row[0].ljust(widths[0]), row[1].rjust(widths[1]), row[2].ljust(widths[2]), row[3].rjust(widths[3])]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def markdown(figures, two_r, netlist):
    lines = [
        f"Wire resistance of the legs and rails in {Path(netlist).name}, against 2R = {two_r:.1f} ohm.",
        "",
        "| " + " | ".join(HEADER) + " |",
        "|---|--:|---|--:|",
    ]
    lines += ["| " + " | ".join(row) + " |" for row in rows(figures, two_r)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire resistance of each leg and rail of an RC extraction of r2r_dac8")
    parser.add_argument("netlist")
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--markdown")
    parser.add_argument("--subckt", default=SUBCKT)
    parser.add_argument("--instance", help="the instance of r2r_dac8 in a view that holds it, whose name "
                                           "prefixes the block's nets in the flat extraction")
    args = parser.parse_args(argv)
    try:
        two_r = read_two_r(args.sizing)
        print(f"2R = {two_r:.1f} ohm from {args.sizing}")
        figures = measure(args.netlist, args.subckt, args.instance)
    except WireError as error:
        print(f"wires: {error}")
        return 1
    print(table(figures, two_r))
    if args.markdown:
        Path(args.markdown).write_text(markdown(figures, two_r, args.netlist))
        print(f"wrote {args.markdown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
