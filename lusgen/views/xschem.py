"""xschem views of r2r_dac8 and opamp5v"""

import argparse
import json
import sys
from pathlib import Path

GENERATOR = "lusgen.views.xschem"
VERSION = "3.4.7"
BITS = 8
BLOCK = "r2r_dac8"
GRID = 20
BOX = 60

# port, direction and side of every symbol pin, in the port order of the subckt
LEGS = [f"P{bit}" for bit in range(BITS)] + ["PT"]
SUPPLIES = [("VDD", "inout", "right"), ("VSS", "inout", "right")]
SWITCH = [("D", "in", "left"), ("VREFH", "in", "left"), ("VREFL", "in", "left"),
          ("LEG", "inout", "right")] + SUPPLIES
TERMINATION = [("NL", "in", "left"), ("PL", "in", "left"), ("VREFL", "in", "left"),
               ("LEG", "inout", "right")] + SUPPLIES
CELLS = {
    "r2r_ladder8": [(leg, "inout", "left") for leg in LEGS] + [("OUT", "out", "right"), ("VSS", "inout", "right")],
    **{f"sw_bit{bit}": SWITCH for bit in range(BITS)},
    "sw_term": TERMINATION,
    BLOCK: [(f"D{bit}", "in", "left") for bit in range(BITS)]
    + [("VREFH", "in", "left"), ("VREFL", "in", "left"), ("OUT", "out", "right")] + SUPPLIES,
}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# the op-amp, its matched pairs, and the kit devices that it holds one by one
OPAMP = "opamp5v"
PAIR = [("A_D", "inout", "right"), ("A_G", "in", "left"), ("B_D", "inout", "right"), ("B_G", "in", "left"),
        ("S", "inout", "right")]
OPAMP_CELLS = {
    OPAMP: [("INP", "in", "left"), ("INN", "in", "left"), ("OUT", "out", "right"), ("IBIAS", "in", "left")]
    + SUPPLIES,
    f"{OPAMP}_pair": PAIR + [("VSS", "inout", "right")],
    f"{OPAMP}_mirror": PAIR + [("VDD", "inout", "right")],
}
# a kit device's symbol writes its model and parameters as the generator gives them
KIT_DEVICES = {
    "kit_mos": [("D", "inout", "right"), ("G", "in", "left"), ("S", "inout", "right"), ("B", "inout", "right")],
    "kit_res": [("R0", "inout", "left"), ("R1", "inout", "right"), ("SUB", "inout", "right")],
    "kit_cap": [("C0", "inout", "left"), ("C1", "inout", "right")],
}
KIT_FORMAT = "@name @pinlist @model @params"
# any other element of a deck: two or four nodes and the rest of its line as its value
ELEMENTS = {
    "element2": [("P", "inout", "left"), ("N", "inout", "right")],
    "element4": [("P", "inout", "left"), ("N", "inout", "right"), ("CP", "in", "left"), ("CN", "in", "right")],
}
ELEMENT_FORMAT = "@name @pinlist @value"
OPAMP_BENCHES = ("opamp_ac", "opamp_swing", "opamp_offset")

SUPPLY_SOURCES = [("vvdd", "VDD", "0", "{vdd}"), ("vvss", "VSS", "0", "0")]
REFERENCES = [("vrefh", "VREFH", "0", "{vdd}"), ("vrefl", "VREFL", "0", "0")]
CODE_SOURCE = ("vcode", "code", "0", "0")
LOAD = ("cload", "OUT", "0", "2p")


def escaped(text):
    """Text as it stands between the braces of an xschem record."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attribute(key, value):
    value = str(value)
    if value and not any(char in value for char in ' \t\n"\\='):
        return f"{key}={value}"
    return f'{key}="' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def attributes(**pairs):
    return "{" + escaped(" ".join(attribute(key, value) for key, value in pairs.items())) + "}"


def header(symbol_properties=""):
    return (f"v {{xschem version={VERSION} file_version=1.2\n* written by {GENERATOR}\n}}\n"
            f"G {{}}\nK {{{escaped(symbol_properties)}}}\nV {{}}\nS {{}}\nE {{}}")


def pins_of(cell):
    return (CELLS | OPAMP_CELLS | KIT_DEVICES | ELEMENTS)[cell]


def pin_places(cell):
    """Pin ends of a cell's symbol, with the left pins at x = -80 and the right pins at x = 80."""
    rows = {"left": 0, "right": 0}
    places = {}
    for port, _, side in pins_of(cell):
        places[port] = (-BOX - GRID if side == "left" else BOX + GRID, rows[side] * GRID, side)
        rows[side] += 1
    return places, max(rows.values())


def symbol(cell):
    places, rows = pin_places(cell)
    top, bottom = -GRID, rows * GRID - GRID // 2
    if cell in KIT_DEVICES:
        lines = [header(f'type=primitive\nformat="{KIT_FORMAT}"\ntemplate="name=x1 model=none params=none"')]
    elif cell in ELEMENTS:
        lines = [header(f'type=primitive\nformat="{ELEMENT_FORMAT}"\ntemplate="name=e1 value=none"')]
    else:
        lines = [header('type=primitive\nformat="@name @pinlist @symname"\ntemplate="name=x1"')]

    # draw the box
    corners = [(-BOX, top), (BOX, top), (BOX, bottom), (-BOX, bottom), (-BOX, top)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        lines.append(f"L 4 {x0} {y0} {x1} {y1} {{}}")

    # add the pins in port order
    for port, direction, _ in pins_of(cell):
        x, y, side = places[port]
        edge, flip, inset = (-BOX, 0, -BOX + 5) if side == "left" else (BOX, 1, BOX - 5)
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {attributes(name=port, dir=direction)}")
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        lines.append(f"T {{{port}}} {inset} {y - 6} 0 {flip} 0.2 0.2 {{}}")

    # name the cell and the instance
    lines.append(f"T {{@symname}} {-BOX} {top - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-BOX} {top - 14} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


class Sheet:
    """A schematic whose instances connect by net labels on their pins."""

    def __init__(self):
        self.lines = [header()]
        self.labels = 0

    def place(self, symbol_file, x, y, flip=0, **pairs):
        self.lines.append(f"C {{{symbol_file}}} {x} {y} 0 {flip} {attributes(**pairs)}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.place("lab_pin.sym", x, y, flip, name=f"l{self.labels}", lab=net)

    def cell(self, name, cell, x, y, nets, **pairs):
        self.place(f"{cell}.sym", x, y, name=name, **pairs)
        places, _ = pin_places(cell)
        for port, (dx, dy, side) in places.items():
            self.label(x + dx, y + dy, nets[port], 0 if side == "left" else 1)

    def source(self, x, y, name, plus, minus, value):
        """A capacitor, a voltage source or, for a name that begins with b, a behavioural source."""
        # the formats of the device library add m=, which these decks leave out
        if name.startswith("c"):
            self.place("capa.sym", x, y, name=name, value=value, format="@name @pinlist @value")
        elif name.startswith("b"):
            self.place("bsource.sym", x, y, name=name, VAR="v", FUNC=value, format="@name @pinlist @VAR = @FUNC")
        else:
            self.place("vsource.sym", x, y, name=name, value=value, format="@name @pinlist @value")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)

    def code(self, x, y, name, text):
        self.place("code_shown.sym", x, y, name=name, only_toplevel="false", value=text)

    def text(self):
        return "\n".join(self.lines) + "\n"


def block():
    sheet = Sheet()

    # add the ports in the order of the symbol
    for row, (port, direction, _) in enumerate(CELLS[BLOCK]):
        sheet.place(PORT_SYMBOLS[direction], -200, row * GRID, name=f"p{row + 1}", lab=port)

    # add the ladder
    ladder = {leg: leg for leg in LEGS} | {"OUT": "OUT", "VSS": "VSS"}
    sheet.cell("xladder", "r2r_ladder8", 500, 0, ladder)

    # add the bit switches
    for bit in range(BITS):
        nets = {"D": f"D{bit}", "VREFH": "VREFH", "VREFL": "VREFL", "LEG": f"P{bit}", "VDD": "VDD", "VSS": "VSS"}
        sheet.cell(f"xbit{bit}", f"sw_bit{bit}", 100 + 300 * (bit % 4), 300 + 200 * (bit // 4), nets)

    # add the termination, always on
    term = {"NL": "VDD", "PL": "VSS", "VREFL": "VREFL", "LEG": "PT", "VDD": "VDD", "VSS": "VSS"}
    sheet.cell("xterm", "sw_term", 100, 700, term)
    return sheet.text()


def kit_symbol(model):
    if "fet" in model:
        return "kit_mos"
    if "_res_" in model:
        return "kit_res"
    if "_cap_" in model:
        return "kit_cap"
    raise ValueError(f"no symbol of the project draws the kit device {model}")


def place_line(sheet, line, x, y):
    """One instance for one element line of a netlist or deck, on the symbol that writes it again."""
    tokens = line.split()
    name = tokens[0].lower()
    if tokens[-1] in OPAMP_CELLS:
        cell = tokens[-1]
        sheet.cell(name, cell, x, y, dict(zip([port for port, _, _ in OPAMP_CELLS[cell]], tokens[1:-1])))
        return
    model = next((token for token in tokens[1:] if token.startswith("sky130_fd_pr__")), None)
    if model is not None:
        position = tokens.index(model)
        cell = kit_symbol(model)
        ports = [port for port, _, _ in KIT_DEVICES[cell]]
        if position - 1 != len(ports):
            raise ValueError(f"{line}: {position - 1} nets for the {len(ports)} pins of {cell}")
        sheet.cell(name, cell, x, y, dict(zip(ports, tokens[1:position])), model=model,
                   params=" ".join(tokens[position + 1:]))
        return
    count = 4 if name[0] in "eg" else 2
    if len(tokens) < count + 2:
        raise ValueError(f"{line}: an element needs {count} nodes and a value")
    cell = f"element{count}"
    ports = [port for port, _, _ in ELEMENTS[cell]]
    sheet.cell(name, cell, x, y, dict(zip(ports, tokens[1:count + 1])), value=" ".join(tokens[count + 1:]))


def opamp(sizing):
    """The op-amp's sheet, one instance for each instance line of its generator's netlist."""
    from lusgen.blocks.opamp5v import opamp5v

    sheet = Sheet()
    for row, (port, direction, _) in enumerate(OPAMP_CELLS[OPAMP]):
        sheet.place(PORT_SYMBOLS[direction], -200, row * GRID, name=f"p{row + 1}", lab=port)

    # place the instances in rows of ten
    for number, line in enumerate(opamp5v(sizing).devices):
        place_line(sheet, line, 100 + 300 * (number % 10), 200 + 200 * (number // 10))
    return sheet.text()


def deck_sheet(text):
    """A testbench sheet of a deck: its elements in rows of five, and its control block as code."""
    lines = [line.strip() for line in text.splitlines()[1:]]
    if ".control" not in lines or ".endc" not in lines:
        raise ValueError("the deck has no .control block")
    start, end = lines.index(".control"), lines.index(".endc")
    elements = [line for line in lines[:start] if line and not line.startswith("*")]
    sheet = Sheet()
    for number, line in enumerate(elements):
        place_line(sheet, line, 300 * (number % 5), 200 * (number // 5))
    sheet.code(-300, 0, "control", "\n".join(lines[start:end + 1]))
    return sheet.text()


def opamp_benches(sizing):
    from lusgen.benches import opamp_decks

    decks = {"opamp_ac": opamp_decks.ac_deck(sizing), "opamp_swing": opamp_decks.swing_deck(sizing),
             "opamp_offset": opamp_decks.offset_deck(sizing)}
    return {f"tb_{name}": deck_sheet(decks[name]) for name in OPAMP_BENCHES}


def bench(sources, drivers, commands):
    sheet = Sheet()

    # add the DUT
    sheet.cell("xdut", BLOCK, 0, 0, {port: port for port, _, _ in CELLS[BLOCK]})

    # add the supplies, references and load
    for column, source in enumerate(SUPPLY_SOURCES + sources):
        sheet.source(300 + 120 * column, 0, *source)
    sheet.source(300, 200, *LOAD)

    # add the bit drivers
    for column, driver in enumerate(drivers):
        sheet.source(300 + 120 * column, 400, *driver)

    # add the analysis
    sheet.code(-200, 400, "control", "\n".join([".control", *commands, ".endc"]))
    return sheet.text()


def code_drivers():
    """Bit i of the code voltage, as 0 or vdd."""
    return [(f"bd{bit}", f"D{bit}", "0",
             f"{{vdd}} * (floor(v(code)/{2 ** bit} + 1e-3) - 2*floor(v(code)/{2 ** (bit + 1)} + 1e-3))")
            for bit in range(BITS)]


def pulse_drivers(low_bits, top_bit):
    return [(f"vd{bit}", f"D{bit}", "0", top_bit if bit == BITS - 1 else low_bits) for bit in range(BITS)]


def benches():
    full_step = "pulse(0 {vdd} 50n 1n 1n 1.5u 10u)"
    falling, rising = "pulse({vdd} 0 100n 1n 1n 1u 10u)", "pulse(0 {vdd} 100n 1n 1n 1u 10u)"
    multiplying = [("vrefl", "VREFL", "0", "{vdd/2}"), ("vfrac", "frac", "0", "0"),
                   ("bvrefh", "VREFH", "0", "{vdd} * v(frac)"), CODE_SOURCE]
    return {
        "tb_linearity": bench(REFERENCES + [CODE_SOURCE], code_drivers(), [
            "dc vcode 0 255 1",
            "wrdata linearity.txt v(out) i(vrefh)",
            "show r : r"]),
        # The band entry is interpolated between time points, so a step of at most 10 ns moves the
        # least settling time of the grid (0.61 us) by under 0.1 %. The 1.5 us holds stay, since the
        # value at the end of a hold is taken as the final value.
        "tb_settling": bench(REFERENCES, pulse_drivers(full_step, full_step), [
            "tran 1n 3.1u 0 10n",
            "wrdata settling.txt v(out)"]),
        # code 127 to 128 at 100 ns and back at 1.101 us, all edges at once, steps of at most 5 ns
        "tb_glitch": bench(REFERENCES, pulse_drivers(falling, rising), [
            "tran 0.1n 2.1u 0 5n",
            "wrdata glitch.txt v(out)"]),
        "tb_multiplier": bench(multiplying, code_drivers(), [
            "alter vcode dc = 0",
            "dc vfrac 0 1 0.025",
            "wrdata multiplier0.txt v(vrefh) v(out)",
            "alter vcode dc = 255",
            "dc vfrac 0 1 0.025",
            "wrdata multiplier255.txt v(vrefh) v(out)"]),
    }


RCFILE = f"""# xschem setup of {BLOCK}, written by {GENERATOR}
set XSCHEM_LIBRARY_PATH ${{XSCHEM_SHAREDIR}}/xschem_library/devices:[file dirname [file normalize [info script]]]

# The testbenches netlist as top-level decks. Add --tcl {{set top_is_subckt 1}} to netlist {BLOCK}.sch as a .subckt.
set top_is_subckt 0
"""


def views(sizing):
    """Every file of the folder, by the cell or bench that it belongs to."""
    files = {cell: {f"{cell}.sym": symbol(cell)} for cell in CELLS | OPAMP_CELLS | KIT_DEVICES | ELEMENTS}
    files[BLOCK][f"{BLOCK}.sch"] = block()
    files[OPAMP][f"{OPAMP}.sch"] = opamp(sizing)
    for name, text in (benches() | opamp_benches(sizing)).items():
        files[name] = {f"{name}.sch": text}
    return files


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make sizing first")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    if OPAMP not in sizing:
        raise ValueError(f"{path} has no {OPAMP} entry; run make sizing again")
    return sizing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder of the xschem views")
    parser.add_argument("--sizing", default="build/sizing.json", help="the sizing whose op-amp the sheet draws")
    parser.add_argument("names", nargs="*", help="cells and benches to write, every one by default")
    args = parser.parse_args(argv)

    # pick the views
    try:
        known = views(read_sizing(args.sizing))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    unknown = [name for name in args.names if name not in known]
    if unknown:
        print(f"error: no xschem view of {', '.join(unknown)}; the views are {', '.join(known)}", file=sys.stderr)
        return 2
    files = {"xschemrc": RCFILE}
    for name in args.names or known:
        files |= known[name]

    # write them
    args.out.mkdir(parents=True, exist_ok=True)
    for file_name, text in files.items():
        (args.out / file_name).write_text(text)
        print(f"wrote {args.out / file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
