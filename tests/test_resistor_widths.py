"""Resistor array at the kit's narrowest and widest unit

A 2-bit ladder of short units is drawn by Magic, read back from its GDS and extracted by Magic,
and the resistors of the extracted netlist are compared, by the nets at their two ends, with the
schematic's. On the array of 33aa645 the 0.35 um case fails here, as its LVS did. DRC of these
widths is not run here: the sign-off's drc group runs on the size variants r2r_dac8_w0p35 and
r2r_dac8_w5p73, which hold the same array, and the metal1 widths behind the 5.73 um failure are
read off the drawing commands.
"""

import os
import subprocess
from collections import Counter

import pytest

from lusgen import kit
from lusgen.blocks.r2r_ladder import r2r_ladder
from lusgen.primitives.resistor_array import Unit, check_unit_size, resistor_array

MAGIC_TIMEOUT = 300
# read from the GDS that Magic wrote, as the sign-off's LVS does, so that a via too small for a
# cut goes missing here as it does there
EXTRACT = """gds read ../gds/{name}.gds
load {name}
extract path ext
extract all
ext2spice lvs
ext2spice -p ext -o {name}_extracted.spice
quit -noprompt
"""
# metal1 of this width or more counts as wide in the kit's spacing rules
WIDE_METAL1_UM = 3.0


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}")


def ladder(width, length):
    return r2r_ladder(2, {"device": "res_high_po", "width": width, "length": length, "dummies_per_end": 2},
                      name="ladder2")


def magic(script, folder):
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc(), script],
                          cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                          stdin=subprocess.DEVNULL, env=dict(os.environ))
    log = done.stdout + done.stderr
    if done.returncode != 0 or any(word in log for word in ("Error parsing", "Unrecognized layer",
                                                             "invalid command")):
        pytest.fail(f"magic failed on {script}:\n{log[-2000:]}")


def resistor_ends(lines, model):
    """How many resistors of the model join each pair of nets, the pair taken in either order."""
    found = Counter()
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 5 and tokens[0].startswith("X") and tokens[4].startswith(model):
            found[tuple(sorted(tokens[1:3]))] += 1
    return found


def extracted_ends(cell, build, model):
    order = cell.subcells + [cell]
    for each in order:
        each.write(build)
    mag = build / "mag"
    for each in order:
        magic(f"{each.name}.tcl", mag)
    folder = build / "extract"
    (folder / "ext").mkdir(parents=True)
    (folder / "extract.tcl").write_text(EXTRACT.format(name=cell.name))
    magic("extract.tcl", folder)
    path = folder / f"{cell.name}_extracted.spice"
    if not path.is_file():
        pytest.fail(f"magic wrote no {path}")
    text = path.read_text()
    body = text[text.index(f".subckt {cell.name} "):].splitlines()
    return resistor_ends(body, model)


@pytest.mark.parametrize("width, length", [(0.35, 15.0), (5.73, 20.0)])
def test_extracted_units_match_the_schematic(tmp_path, capsys, width, length):
    say(capsys, f"drawing a 2-bit ladder of res_high_po {width} x {length} um units and extracting it")
    cell = ladder(width, length)
    model = kit.resistor_name("res_high_po", width)
    wanted = resistor_ends(cell.devices, model)
    found = extracted_ends(cell, tmp_path / "build", model)
    say(capsys, f"schematic {dict(wanted)}\nextracted {dict(found)}")
    assert sum(wanted.values()) == 11
    assert found == wanted


@pytest.mark.parametrize("width, length", [(0.35, 15.0), (5.73, 20.0), (5.73, 990.0)])
def test_no_wide_metal1_in_the_row(capsys, width, length):
    say(capsys, f"checking that no metal1 of the {width} um row is {WIDE_METAL1_UM} um wide or more")
    drawing = ladder(width, length).drawing
    widths = []
    for command, layer in zip(drawing, drawing[1:]):
        if layer == f"paint {kit.MAGIC['metal1']}":
            x0, _, x1, _ = (float(value.removesuffix("um")) for value in command.split()[1:])
            widths.append(x1 - x0)
    assert len(widths) >= 11
    assert max(widths) < WIDE_METAL1_UM


def test_stub_is_wide_enough_for_its_via_at_the_narrowest_unit(capsys):
    say(capsys, "checking that each via1 of the 0.35 um row is at least 0.26 um square")
    drawing = ladder(0.35, 15.0).drawing
    vias = [command for command, layer in zip(drawing, drawing[1:]) if layer == f"paint {kit.MAGIC['via1']}"]
    # one via at each end of each of the 7 units
    assert len(vias) == 14
    for command in vias:
        x0, y0, x1, y1 = (float(value.removesuffix("um")) for value in command.split()[1:])
        assert x1 - x0 >= 0.26 - 1e-9 and y1 - y0 >= 0.26 - 1e-9, command


@pytest.mark.parametrize("length, accepted", [(0.5, True), (0.49, False)])
def test_least_length_just_past(capsys, length, accepted):
    say(capsys, f"checking a res_high_po 0.35 um unit of {length} um")
    if accepted:
        assert check_unit_size("res_high_po", 0.35, length) == "sky130_fd_pr__res_high_po_0p35"
    else:
        with pytest.raises(ValueError, match=r"length 0\.49 um is under the generator's least 0\.5 um"):
            check_unit_size("res_high_po", 0.35, length)


@pytest.mark.parametrize("device, width, length, error, message", [
    ("res_high_po", 5.73, 100.005, ValueError, "off the 0.01 um drawing grid"),
    ("res_high_po", 1.0, 100.0, kit.KitError, "not a kit width"),
    ("res_xhigh_po", 6.0, 100.0, kit.KitError, "not a kit width"),
    ("res_nokit_po", 1.41, 100.0, kit.KitError, "is not one of"),
])
def test_size_refused(capsys, device, width, length, error, message):
    say(capsys, f"checking that a {device} unit of {width} x {length} um is refused")
    with pytest.raises(error, match=message):
        resistor_array("bad", [Unit("u0", "A", "B")], ["A", "B", "VSS"], device=device,
                       width=width, length=length)
