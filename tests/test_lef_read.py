"""LEF read by OpenROAD"""

import re
from pathlib import Path

import pytest

from lusgen.checks import lef_read
from lusgen.checks.lef_read import LefError, Macro

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef" / "r2r_dac8.lef"
GDS = ROOT / "build" / "gds" / "r2r_dac8.gds"
SIZE = (151.21, 291.57)


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}", end="", flush=True)


def problems_of(lef):
    return lef_read.check(lef, GDS)


def without_pin(text, net):
    cut = re.sub(rf"  PIN {net}\n.*?  END {net}\n", "", text, flags=re.S)
    assert cut != text
    return cut


def test_committed_lef_reads(capsys):
    say(capsys, "reading the committed LEF in OpenROAD with the kit's technology LEF")
    assert problems_of(LEF) == []


@pytest.mark.parametrize("change, problem", [
    (lambda text: without_pin(text, "VSS"), "pin VSS is missing"),
    (lambda text: without_pin(text, "D3"), "pin D3 is missing"),
    (lambda text: text.replace("    DIRECTION OUTPUT ;", "    DIRECTION INPUT ;", 1), "pin OUT is INPUT ANALOG"),
    (lambda text: text.replace("SIZE 151.210 BY", "SIZE 151.211 BY", 1), "the macro's width is 151.211 um"),
    (lambda text: text.replace("r2r_dac8", "r2r_dac9"), "the macro is r2r_dac9"),
    (lambda text: text.replace("  PIN D0\n", "  PIN D8\n", 1).replace("  END D0\n", "  END D8\n", 1),
     "pin D8 is not a port of r2r_dac8"),
])
def test_broken_lef_fails(capsys, tmp_path, change, problem):
    say(capsys, f"checking that a LEF in which {problem} fails")
    broken = tmp_path / "r2r_dac8.lef"
    broken.write_text(change(LEF.read_text()))
    problems = problems_of(broken)
    say(capsys, f"found: {problems}")
    assert any(found.startswith(problem) for found in problems)


def block_macro(**changes):
    pins = {net: (*kind, ("met1",)) for net, kind in lef_read.expected_pins().items()}
    macro = Macro("r2r_dac8", "BLOCK", *SIZE, pins)
    for name, value in changes.items():
        setattr(macro, name, value)
    return macro


@pytest.mark.parametrize("width, passes", [(SIZE[0] + 0.0004, True), (SIZE[0] + 0.0006, False),
                                           (SIZE[0] - 0.0006, False)])
def test_size_limit(capsys, width, passes):
    say(capsys, f"checking a macro {width - SIZE[0]:+.4f} um wider than the layout")
    problems = lef_read.compare(block_macro(width=width), SIZE, lef_read.expected_pins())
    assert (problems == []) == passes


def test_row_class_fails(capsys):
    say(capsys, "checking that a CORE macro fails")
    problems = lef_read.compare(block_macro(kind="CORE"), SIZE, lef_read.expected_pins())
    assert problems == ["the macro's class is CORE, not BLOCK"]


def test_pin_without_shape_fails(capsys):
    say(capsys, "checking that a pin with no shape fails")
    macro = block_macro()
    macro.pins["OUT"] = ("OUTPUT", "ANALOG", ())
    assert lef_read.compare(macro, SIZE, lef_read.expected_pins()) == ["pin OUT has no shape"]


GOOD = ("[INFO ODB-0227] LEF file: a.lef, created 1 library cells\n"
        "lefread: macro r2r_dac8 BLOCK 151210 291570 1000\n"
        "lefread: pin OUT OUTPUT ANALOG met2\n"
        "lefread: end\n")


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("lefread: end\n", ""), "has no end"),
    (GOOD.replace("151210", "151.2k"), "unread macro line"),
    (GOOD.replace("lefread: pin OUT", "lefread: pn OUT"), "unread line"),
    (GOOD + "[ERROR ODB-0001] broken\n", "reported an error"),
    (GOOD.replace("lefread: pin", "lefread: macro other BLOCK 1 1 1000\nlefread: pin"), "2 macros"),
    ("", "has no end"),
])
def test_garbled_output_fails(capsys, output, message):
    say(capsys, f"checking that OpenROAD output with a fault ({message}) fails")
    with pytest.raises(LefError, match=message):
        lef_read.parse(output)


def test_good_output_parses(capsys):
    say(capsys, "checking that a listing of one macro and one pin reads")
    macro = lef_read.parse(GOOD)
    assert (macro.name, macro.kind, macro.width, macro.height) == ("r2r_dac8", "BLOCK", 151.21, 291.57)
    assert macro.pins == {"OUT": ("OUTPUT", "ANALOG", ("met2",))}


def test_missing_inputs_fail(capsys, tmp_path):
    say(capsys, "checking that a missing LEF, GDS or OpenROAD fails")
    with pytest.raises(LefError, match="is missing"):
        lef_read.check(tmp_path / "none.lef", GDS)
    with pytest.raises(LefError, match="is not on PATH"):
        lef_read.check(LEF, GDS, openroad="no_such_openroad")
    with pytest.raises(LefError, match="is missing"):
        lef_read.layout_size(tmp_path / "none.gds")


def test_lef_that_openroad_refuses_fails(capsys, tmp_path):
    say(capsys, "checking that a macro whose END names another macro fails in OpenROAD")
    broken = tmp_path / "r2r_dac8.lef"
    broken.write_text(LEF.read_text().replace("MACRO r2r_dac8", "MACRO r2r_dac9", 1))
    with pytest.raises(LefError, match="ended with status"):
        problems_of(broken)


def test_command_fails_on_broken_lef(capsys, tmp_path):
    say(capsys, "checking that the command ends with status 1 on a LEF without VSS")
    broken = tmp_path / "r2r_dac8.lef"
    broken.write_text(without_pin(LEF.read_text(), "VSS"))
    assert lef_read.main(["--lef", str(broken), "--gds", str(GDS)]) == 1
    assert lef_read.main(["--lef", str(LEF), "--gds", str(GDS)]) == 0


def test_directions_match_the_symbol(capsys):
    say(capsys, "checking that every pin's direction equals the xschem symbol's")
    symbol = (ROOT / "xschem" / "r2r_dac8.sym").read_text()
    drawn = dict(re.findall(r"name=(\w+) dir=(\w+)", symbol))
    names = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
    expected = lef_read.expected_pins()
    assert sorted(drawn) == sorted(expected)
    for net, (direction, _) in expected.items():
        assert names[drawn[net]] == direction, net
