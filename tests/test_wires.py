"""Leg and rail wire resistance"""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from lusgen.checks import wires
from lusgen.spice import run_batch

from cli_output import run_main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
P7_NETWORK = ROOT / "tests" / "fixtures" / "wires_p7_network.spice"
ROW = re.compile(r"(P\d+|PT|VREFH|VREFL|OUT)\s+(\d+\.\d+)\s+(.+?)\s+(\d+\.\d+)$")

# 2R = 100 kohm, so that 1 ohm is 10 ppm
UNIT_OHM = 50e3

HAND = {
    "P0": (20.0, "Xu0 p0__u"),
    "P1": (95.0, "Xu2 p1__ub"),
    "PT": (15.0, "Xu3 pt__u"),
    "VREFH": (14.0, "bit 1"),
    "VREFL": (11.0, "bit 1"),
    "OUT": (17.0, "Xu5 OUT__u1"),
}


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}")


@pytest.fixture
def sizing(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"resistor": {"unit_ohm_tt": UNIT_OHM}}))
    return path


def run_cli(capsys, *argv):
    return run_main(capsys, wires.main, *argv)


def rows(output):
    table = {}
    for line in output.splitlines():
        match = ROW.match(line)
        if match:
            name, ohms, where, ppm = match.groups()
            table[name] = (float(ohms), where, float(ppm))
    return table


def test_hand_case(capsys, tmp_path, sizing):
    say(capsys, "measuring the hand-calculated two-bit case, markdown included")
    markdown = tmp_path / "wires.md"
    code, output = run_cli(capsys, CASES / "wires_hand.spice", "--sizing", sizing, "--markdown", markdown)
    assert code == 0
    table = rows(output)
    assert sorted(table) == sorted(HAND)
    for name, (ohms, where) in HAND.items():
        assert table[name][0] == pytest.approx(ohms, abs=1e-3), name
        assert table[name][1] == where, name
        assert table[name][2] == pytest.approx(ohms * 10, abs=0.05), name

    # same figures in the markdown table
    lines = [line for line in markdown.read_text().splitlines() if line.startswith("| ")]
    assert lines[0] == "| Leg or rail | Largest wire ohm | Where | ppm of 2R |"
    written = {cells[0]: cells[1:] for cells in (line.strip("| ").split(" | ") for line in lines[1:])}
    assert sorted(written) == sorted(HAND)
    for name, (ohms, where) in HAND.items():
        assert float(written[name][0]) == pytest.approx(ohms, abs=1e-3)
        assert written[name][1] == where
        assert float(written[name][2]) == pytest.approx(ohms * 10, abs=0.05)


def view_of(case, path):
    """The case as the flat extraction of a view that holds the block as instance xblock."""
    text = (CASES / case).read_text().replace(".subckt r2r_dac8 ", ".subckt r2r_dac8_rc ")
    text = re.sub(r"\b(p\d|pt|a\d)", r"xblock_\1", text)
    path.write_text(text)
    return path


def test_view_with_instance(capsys, tmp_path, sizing):
    say(capsys, "measuring the hand case as a view's extraction, where instance xblock prefixes the block's nets")
    view = view_of("wires_hand.spice", tmp_path / "view.spice")
    code, output = run_cli(capsys, view, "--sizing", sizing, "--subckt", "r2r_dac8_rc", "--instance", "xblock")
    assert code == 0
    table = rows(output)
    for name, (ohms, _) in HAND.items():
        assert table[name][0] == pytest.approx(ohms, abs=1e-3), name
    assert table["P0"][1] == "Xu0 xblock_p0__u"

    # without the instance the legs are not found
    code, output = run_cli(capsys, view, "--sizing", sizing, "--subckt", "r2r_dac8_rc")
    assert code == 1
    assert "leg P0 has no transistor terminal" in output


@pytest.mark.parametrize("case, bit", [("wires_hand.spice", "bit 1"), ("wires_hand_swapped.spice", "bit 0")])
def test_largest_rail_bit(capsys, sizing, case, bit):
    say(capsys, f"checking that {case} puts both rails' largest figure at {bit}")
    code, output = run_cli(capsys, CASES / case, "--sizing", sizing)
    assert code == 0
    table = rows(output)
    assert table["VREFH"][:2] == (pytest.approx(14.0, abs=1e-3), bit)
    assert table["VREFL"][:2] == (pytest.approx(11.0, abs=1e-3), bit)


@pytest.mark.parametrize("case, message", [
    ("wires_no_subckt.spice", "holds no subckt r2r_dac8"),
    ("wires_leg_no_transistor.spice", "leg P0 has no transistor terminal"),
    ("wires_leg_no_ladder.spice", "leg PT has no ladder unit terminal"),
    ("wires_disconnected.spice", "leg P1: the wires from p1__ua do not reach 1 node(s) of the group: p1__t1"),
    ("wires_bad_value.spice", "'4.5.0' is not a SPICE number"),
    ("wires_unknown_line.spice", "'Lw6 p1__n p1__m 1n': line not understood"),
])
def test_bad_netlist_fails(capsys, sizing, case, message):
    say(capsys, f"checking that {case} fails")
    code, output = run_cli(capsys, CASES / case, "--sizing", sizing)
    assert code == 1
    assert message in output
    assert not rows(output)


def test_missing_files_fail(capsys, tmp_path, sizing):
    say(capsys, "checking that a missing netlist and a missing sizing file fail")
    code, output = run_cli(capsys, tmp_path / "absent.spice", "--sizing", sizing)
    assert code == 1 and "does not exist" in output and not rows(output)
    code, output = run_cli(capsys, CASES / "wires_hand.spice", "--sizing", tmp_path / "absent.json")
    assert code == 1 and "does not exist" in output and not rows(output)


def p7_deck(text):
    """The Rw lines of the fixture as they stand, its ladder terminal and its transistor terminals."""
    resistors, ladder, switches = [], [], set()
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].startswith("Rw"):
            resistors.append(line)
        elif tokens[0].startswith("X") and "res_high_po" in line:
            ladder += [node for node in tokens[1:3] if node.split("__")[0] == "p7"]
        elif tokens[0].startswith("X"):
            switches |= {node for node in (tokens[1], tokens[3]) if node.split("__")[0] == "p7"}
    return resistors, ladder, switches


def ngspice_ohms(resistors, ladder, switches, folder):
    """Voltage at the ladder terminal with 1 mA forced in there and out at the tied transistor terminals."""
    lines = ["* p7 wires of r2r_dac8 with 1 mA forced through", *resistors]
    lines += [f"Vtie{number} {node} tied dc 0" for number, node in enumerate(sorted(switches))]
    lines += [
        "Vground tied 0 dc 0",
        f"Iforce tied {ladder} dc 1m",
        ".control",
        "set numdgt=12",
        "op",
        f"let ohms = (v({ladder}) - v(tied)) / 1m",
        "print ohms",
        ".endc",
        ".end",
    ]
    output = run_batch("\n".join(lines) + "\n", folder, "p7_wires.cir")
    match = re.search(r"^ohms = (\S+)\s*$", output, re.MULTILINE)
    if not match:
        pytest.fail(f"no resistance in the ngspice output:\n{output[-800:]}")
    return float(match.group(1))


def test_p7_against_ngspice(capsys, tmp_path):
    say(capsys, "checking the P7 leg of the real extraction against ngspice")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = wires.read_netlist(P7_NETWORK)
    by_numpy = wires.leg_figure(netlist, wires.adjacency(netlist.wires), "p7")

    # one ladder terminal, every transistor terminal tied
    resistors, ladder, switches = p7_deck(P7_NETWORK.read_text())
    assert len(resistors) == 91 and len(ladder) == 1 and len(switches) == 42
    by_ngspice = ngspice_ohms(resistors, ladder[0], switches, tmp_path / "ngspice")

    say(capsys, f"P7 numpy {by_numpy.ohms:.6f} ohm, ngspice {by_ngspice:.6f} ohm, "
                f"{(by_ngspice / by_numpy.ohms - 1) * 1e6:+.3f} ppm apart")
    assert math.isfinite(by_ngspice) and by_ngspice > 0
    assert by_ngspice == pytest.approx(by_numpy.ohms, rel=1e-3)
