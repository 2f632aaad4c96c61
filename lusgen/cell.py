"""Cell and its views"""

import os

from lusgen import kit
from lusgen.files import write_text


class Cell:
    """A layout cell with its ports, SPICE body and Magic drawing commands."""

    def __init__(self, name, ports, generator, kit_name=kit.NAME):
        kit.check_kit(kit_name)
        self.name = name
        self.ports = list(ports)
        self.generator = generator
        self.devices = []
        self.drawing = []
        self.subcells = []
        self.pins = {}
        self.taps = {}
        self.bounds = None
        self.spice_folder = "spice"
        self.netlist_children = True

    def subckt(self):
        """This cell's subcircuit, after those of the subcells that its devices use.

        A subcell that is drawn but not instanced, such as a row whose units stand flat in
        this cell's netlist, writes no subcircuit here.
        """
        lines = []
        used = {line.split()[-1] for line in self.devices if line.split()}
        for child in self.subcells:
            if child.devices and self.netlist_children and child.name in used:
                lines += child.subckt()
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines.extend(self.devices)
        lines.append(f".ends {self.name}")
        return lines

    def spice(self):
        lines = [f"* {self.name}, written by {self.generator}"] + self.subckt()
        return "\n".join(lines) + "\n"

    def magic_script(self):
        children = " ".join(child.name for child in self.subcells)
        lines = [
            f"# {self.name}, written by {self.generator}",
            "drc off",
            "snap internal",
            f"load {self.name} -silent",
            "box 0 0 0 0",
        ]
        lines.extend(self.drawing)
        lines += [
            "select top cell",
            "expand",
            f"save {self.name}",
            f"foreach child [cellname list children {self.name}] {{",
            f"    if {{[lsearch {{{children}}} $child] < 0}} {{ writeall force $child }}",
            "}",
            f"gds write ../gds/{self.name}.gds",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"

    def place(self, child, dx=0.0, dy=0.0, mirror=False):
        """Place child with its origin at (dx, dy) of this cell, mirrored left to right if asked.

        A mirrored child's point (x, y) lands at (dx - x, dy + y).
        """
        self.subcells.append(child)
        orientation = " h" if mirror else ""
        self.drawing += [f"getcell {child.name}{orientation} child 0 0 parent {um(dx)} {um(dy)}",
                         "select clear"]

    @staticmethod
    def placed_pin(pin, dx, dy, mirror=False):
        """A child's pin box (layer, x0, y0, x1, y1) as place() puts it in this cell."""
        layer, x0, y0, x1, y1 = pin
        if mirror:
            return layer, dx - x1, y0 + dy, dx - x0, y1 + dy
        return layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy

    def placements(self):
        """Origin in um of each drawn device or subcell, by the name it is identified with."""
        found = {}
        lines = self.magic_script().splitlines()
        for index, line in enumerate(lines):
            if line.startswith("identify "):
                tokens = lines[index - 1].split()
                found[line.split()[1]] = (float(tokens[-2].removesuffix("um")),
                                          float(tokens[-1].removesuffix("um")))
        return found

    def write_netlist(self, build="build"):
        """Write build/SPICE_FOLDER/NAME.spice alone, for a cell that has no layout yet."""
        os.makedirs(os.path.join(build, self.spice_folder), exist_ok=True)
        spice_path = os.path.join(build, self.spice_folder, f"{self.name}.spice")
        self.netlist_changed = write_text(spice_path, self.spice())
        return spice_path

    def write(self, build="build"):
        """Write build/SPICE_FOLDER/NAME.spice and build/mag/NAME.tcl, each only where it changed."""
        for folder in ("mag", "gds"):
            os.makedirs(os.path.join(build, folder), exist_ok=True)
        spice_path = self.write_netlist(build)
        tcl_path = os.path.join(build, "mag", f"{self.name}.tcl")
        self.script_changed = write_text(tcl_path, self.magic_script())
        return spice_path, tcl_path


def um(value):
    """Format a length for Magic in micrometres."""
    return f"{value:.3f}um"


def box(x0, y0, x1, y1):
    return f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def paint(layer, x0, y0, x1, y1):
    return [box(x0, y0, x1, y1), f"paint {layer}"]


def label(text, layer, x0, y0, x1, y1, port=None, direction="inout", use="signal"):
    """A label on a box, and with port its port number, direction (Magic's port class) and use."""
    lines = [box(x0, y0, x1, y1), f"label {text} FreeSans 0.5um 0 0 0 c {layer}"]
    if port is not None:
        lines += [f"port make {port}", f"port use {use}", f"port class {direction}"]
    return lines
