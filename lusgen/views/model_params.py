"""Parameters of the Verilog-A model"""

import argparse
import json
import math
import sys
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

from lusgen import kit
from lusgen.checks import recompute
from lusgen.checks.recompute import RecomputeError
from lusgen.datasheet.spec import DatasheetError, corner, read_limits
from lusgen.spice import spice_number

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted" / "r2r_dac8.spice"
LIMITS = ROOT / "signoff" / "r2r_dac8.limits.toml"
WORK = ROOT / "build" / "model" / "params"
CELL = "r2r_dac8"
BITS = recompute.BITS

# the points of the model comparison: corner, temperature, supply
POINTS = (("tt", 27.0, 3.3), ("ss_rlow", -40.0, 3.6), ("ff_rhigh", 125.0, 3.0))

LADDER_NODES = tuple(f"xladder_a{node}" for node in range(BITS - 1)) + ("OUT",)
LEG_NODES = tuple(f"p{bit}" for bit in range(BITS)) + ("pt",)


class ModelError(Exception):
    pass


def point_of(limits, name, temp, vdd):
    try:
        place = corner(limits, name)
    except DatasheetError as error:
        raise ModelError(str(error)) from None
    return recompute.Point(place["process"], place.get("res", "nom"), place.get("cap", "nom"), temp, vdd, 1, False)


def label(point_name, temp, vdd):
    return f"{point_name} {temp:g} C {vdd:g} V"


def unit_at_tnom(network, point):
    """The unit resistance that the model's temperature coefficients carry to the kit's value at the point."""
    values = recompute.unit_ohms(network, point)
    if max(values) - min(values) > 1e-9 * max(values):
        raise ModelError(f"the units of {network.cell} differ in size, so one unit resistance cannot stand for them")
    delta = point.temp - kit.HIGH_PO["tnom"]
    return values[0] / (1 + kit.HIGH_PO["tc1"] * delta + kit.HIGH_PO["tc2"] * delta * delta)


def switch_ohms(network, table, point):
    """Each bit's switch resistance to VREFH and to VREFL, and the termination's, fingers in parallel."""
    fingers = recompute.finger_ohms(network, table, point)
    conductance = defaultdict(float)
    for finger in network.fingers:
        high, low = fingers[finger.name]
        side = "h" if finger.reference == "VREFH" else "l"
        conductance[(finger.leg, side)] += 1 / (high if side == "h" else low)
    found = {}
    for bit in range(BITS):
        for side in ("h", "l"):
            if conductance[(f"p{bit}", side)] <= 0:
                raise ModelError(f"bit {bit} has no switch finger to VREF{side.upper()}")
            found[f"ron_{side}{bit}"] = 1 / conductance[(f"p{bit}", side)]
    if conductance[("pt", "l")] <= 0 or conductance[("pt", "h")] > 0:
        raise ModelError("the termination leg must have fingers to VREFL only")
    found["ron_t"] = 1 / conductance[("pt", "l")]
    return found


def wire_caps(path, cell=CELL):
    """Capacitance of each net of the extraction to every other net, summed, in F."""
    caps = defaultdict(float)
    for number, line in recompute.subckt_lines(path, cell):
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ModelError(f"{path}, line {number}: capacitor line {line!r} has no value")
        try:
            farads = spice_number(words[3])
        except ValueError:
            raise ModelError(f"{path}, line {number}: capacitance {words[3]!r} is not a number") from None
        for net in words[1:3]:
            caps[net] += farads
    return caps


def node_caps(path, network, point):
    """Mean capacitance of a ladder node and of a leg's switch end, lumped from the extraction.

    Each unit's poly-to-substrate capacitance goes half to each end, and the capacitance of a leg's
    midpoint half to each end of the leg.
    """
    caps = wire_caps(path)
    for unit in network.units:
        farads = kit.high_po_capacitance(unit.width, unit.length, point.process, point.cap)
        for end in unit.ends:
            caps[end] += farads / 2
    lumped = {node: caps[node] for node in LADDER_NODES + LEG_NODES}
    ends = {}
    for unit in network.units:
        for here, there in (unit.ends, unit.ends[::-1]):
            if here in lumped:
                ends.setdefault(there, set()).add(here)
    for middle, joined in ends.items():
        if middle in lumped:
            continue
        if len(joined) != 2:
            raise ModelError(f"leg midpoint {middle} joins {sorted(joined)}, not one ladder node and one leg end")
        for node in joined:
            lumped[node] += caps[middle] / 2
    return (sum(lumped[node] for node in LADDER_NODES) / len(LADDER_NODES),
            sum(lumped[node] for node in LEG_NODES) / len(LEG_NODES))


def measure(points, extracted=EXTRACTED, limits_path=LIMITS, work=WORK):
    """The model's parameters at each (corner, temperature, supply), from the extracted block."""
    extracted = Path(extracted)
    if not extracted.is_file():
        raise ModelError(f"{extracted} is missing; run make extract first")
    try:
        limits = read_limits(limits_path)
        network = recompute.read_network(extracted, CELL)
        located = [(name, temp, vdd, point_of(limits, name, temp, vdd)) for name, temp, vdd in points]
        table = recompute.finger_table([SimpleNamespace(point=point) for *_, point in located], [network], work)
        found = {}
        for name, temp, vdd, point in located:
            values = {"r_unit": unit_at_tnom(network, point), **switch_ohms(network, table, point)}
            values["c_node"], values["c_leg"] = node_caps(extracted, network, point)
            found[label(name, temp, vdd)] = values
    except (RecomputeError, DatasheetError, kit.KitError) as error:
        raise ModelError(str(error)) from None
    for where, values in found.items():
        for name, value in values.items():
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"parameter {name} at {where} is {value}")
    return found


def markdown(found):
    names = list(next(iter(found.values())))
    lines = ["| Parameter | " + " | ".join(found) + " |", "|---|" + "--:|" * len(found)]
    for name in names:
        scale, unit = (1e15, " fF") if name.startswith("c_") else (1, " ohm")
        lines.append(f"| {name} |" + "".join(f" {values[name] * scale:.6g}{unit} |" for values in found.values()))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the Verilog-A model's parameters at the comparison's points, "
                                                 "from the extracted r2r_dac8 and the kit")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--json", help="write the parameters here")
    parser.add_argument("--markdown", help="write the table here")
    args = parser.parse_args(argv)
    try:
        found = measure(POINTS, args.extracted)
    except ModelError as error:
        print(f"model parameters: error: {error}")
        return 1
    text = markdown(found)
    print(text, end="")
    if args.json:
        Path(args.json).write_text(json.dumps(found, indent=1) + "\n")
    if args.markdown:
        Path(args.markdown).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
