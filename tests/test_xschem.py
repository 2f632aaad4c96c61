"""xschem views and their netlists"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from lusgen.views import xschem

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "xschem"
SPICE = ROOT / "build" / "spice"
BENCHES = ROOT / "build" / "benches"
PORTS = "D0 D1 D2 D3 D4 D5 D6 D7 VREFH VREFL OUT VDD VSS"
DUT = f"xdut {PORTS} r2r_dac8"
INSTANCES = ["xladder P0 P1 P2 P3 P4 P5 P6 P7 PT OUT VSS r2r_ladder8"] + [
    f"xbit{bit} D{bit} VREFH VREFL P{bit} VDD VSS sw_bit{bit}" for bit in range(8)] + [
    "xterm VDD VSS VREFL PT VDD VSS sw_term"]
SUPPLIES = ["vvdd VDD 0 {vdd}", "vvss VSS 0 0", "cload OUT 0 2p"]
REFERENCES = ["vrefh VREFH 0 {vdd}", "vrefl VREFL 0 0"]
CODE = ["vcode code 0 0"] + [
    f"bd{bit} D{bit} 0 v = {{vdd}} * (floor(v(code)/{2 ** bit} + 1e-3) - 2*floor(v(code)/{2 ** (bit + 1)} + 1e-3))"
    for bit in range(8)]
DECKS = {
    "tb_linearity": SUPPLIES + REFERENCES + CODE + [
        ".control", "dc vcode 0 255 1", "wrdata linearity.txt v(out) i(vrefh)",
        "show r : r", ".endc"],
    "tb_settling": SUPPLIES + REFERENCES + [
        f"vd{bit} D{bit} 0 pulse(0 {{vdd}} 50n 1n 1n 1.5u 10u)" for bit in range(8)] + [
        ".control", "tran 1n 3.1u 0 10n", "wrdata settling.txt v(out)", ".endc"],
    "tb_glitch": SUPPLIES + REFERENCES + [
        f"vd{bit} D{bit} 0 pulse({{vdd}} 0 100n 1n 1n 1u 10u)" for bit in range(7)] + [
        "vd7 D7 0 pulse(0 {vdd} 100n 1n 1n 1u 10u)",
        ".control", "tran 0.1n 2.1u 0 5n", "wrdata glitch.txt v(out)", ".endc"],
    "tb_multiplier": SUPPLIES + ["vrefl VREFL 0 {vdd/2}", "vfrac frac 0 0", "bvrefh VREFH 0 v = {vdd} * v(frac)"]
    + CODE + [".control", "alter vcode dc = 0", "dc vfrac 0 1 0.025", "wrdata multiplier0.txt v(vrefh) v(out)",
              "alter vcode dc = 255", "dc vfrac 0 1 0.025", "wrdata multiplier255.txt v(vrefh) v(out)", ".endc"],
}
SYMBOLS = list(xschem.CELLS) + list(xschem.OPAMP_CELLS) + list(xschem.KIT_DEVICES) + list(xschem.ELEMENTS)
FILES = sorted([f"{cell}.sym" for cell in SYMBOLS] + ["r2r_dac8.sch", "opamp5v.sch", "xschemrc"]
               + [f"{name}.sch" for name in DECKS] + [f"tb_{name}.sch" for name in xschem.OPAMP_BENCHES])
GENERATED = ROOT / "build" / "generated"


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}", end="")


def netlist(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make schematics first")
    return path.read_text().splitlines()


def elements(lines):
    """Lines of the deck that are neither comments nor blank."""
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def pins(symbol_text):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=", symbol_text, re.MULTILINE)


def test_script_writes_every_file(tmp_path, capsys):
    say(capsys, f"writing the views into {tmp_path}")
    run = subprocess.run([sys.executable, "-m", "lusgen.views.xschem", "--out", str(tmp_path / "views")],
                         cwd=ROOT, capture_output=True, text=True)
    say(capsys, run.stdout + run.stderr)
    assert run.returncode == 0
    written = sorted(path.name for path in (tmp_path / "views").iterdir())
    assert written == FILES
    for name in FILES:
        text = (tmp_path / "views" / name).read_text()
        if name != "xschemrc":
            assert text.startswith("v {xschem version="), name
        assert "written by lusgen.views.xschem" in text, name


def test_committed_views_follow_the_script(tmp_path, capsys):
    say(capsys, f"comparing the script's views with {FOLDER}")
    assert xschem.main(["--out", str(tmp_path)]) == 0
    for name in FILES:
        committed = FOLDER / name
        assert committed.is_file(), f"{committed} is missing"
        assert committed.read_text() == (tmp_path / name).read_text(), f"{committed} differs from the script's"


@pytest.mark.parametrize("cell", [cell for cell in xschem.CELLS if cell != "r2r_dac8"])
def test_symbol_pins_follow_the_cell_netlist(cell, capsys):
    ports = [line.split()[2:] for line in netlist(SPICE / f"{cell}.spice") if line.startswith(f".subckt {cell} ")]
    assert len(ports) == 1, f"{cell}.spice has no single .subckt {cell}"
    say(capsys, f"{cell}: {' '.join(ports[0])}")
    assert pins((FOLDER / f"{cell}.sym").read_text()) == ports[0]


def test_block_netlist(capsys):
    lines = netlist(SPICE / "r2r_dac8.spice")
    body = elements(lines)
    say(capsys, "\n".join(body))
    assert lines[0].startswith("** sch_path:")
    assert body[0] == f".subckt r2r_dac8 {PORTS}"
    assert body[1:-1] == INSTANCES
    assert body[-1] == ".ends"
    assert pins((FOLDER / "r2r_dac8.sym").read_text()) == PORTS.split()
    assert not any("m=" in line for line in body)


def test_opamp_netlist_is_the_generator_s(capsys):
    say(capsys, "comparing xschem's netlist of opamp5v with the generator's instance lines")
    ports = [port for port, _, _ in xschem.OPAMP_CELLS["opamp5v"]]
    body = elements(netlist(SPICE / "opamp5v.spice"))
    assert body[0] == f".subckt opamp5v {' '.join(ports)}"
    assert body[-1] == ".ends"
    generated = elements(netlist(GENERATED / "opamp5v.spice"))
    start = generated.index(f".subckt opamp5v {' '.join(ports)}")
    lines = generated[start + 1:generated.index(".ends opamp5v")]
    expected = [line.split(" ", 1)[0].lower() + " " + line.split(" ", 1)[1] for line in lines]
    say(capsys, f"{len(expected)} instances")
    assert [line for line in body[1:-1] if not line.startswith("*.PININFO")] == expected
    assert not any(" m=" in line for line in body)


@pytest.mark.parametrize("name", xschem.OPAMP_BENCHES)
def test_opamp_testbench_is_the_deck(name, capsys):
    say(capsys, f"comparing xschem's netlist of tb_{name} with the deck of lusgen.benches.opamp_decks")
    body = elements(netlist(BENCHES / f"tb_{name}.spice"))
    deck = elements(netlist(GENERATED / "benches" / f"{name}.spice"))[1:]
    assert body[-1] == ".end" and deck[-1] == ".end"
    control = deck[deck.index(".control"):deck.index(".endc") + 1]
    assert body[body.index(".control"):body.index(".endc") + 1] == control
    outside = [line for line in body if line not in control and line != ".end"]
    assert sorted(outside) == sorted(line for line in deck if line not in control and line != ".end")
    say(capsys, f"{len(outside)} elements and {len(control)} control lines agree")


def test_deck_sheet_refuses_a_deck_without_control():
    print("checking that a deck with no .control block gives no testbench")
    with pytest.raises(ValueError, match="no .control block"):
        xschem.deck_sheet("title\nvvdd vdd 0 1\n.end\n")


def test_element_with_too_few_nodes_fails():
    print("checking that an element line with too few fields is refused")
    with pytest.raises(ValueError, match="needs 4 nodes and a value"):
        xschem.place_line(xschem.Sheet(), "ein in 0 share", 0, 0)


@pytest.mark.parametrize("cell", list(xschem.KIT_DEVICES))
def test_kit_symbols_write_model_and_parameters(cell, capsys):
    say(capsys, f"checking the format of {cell}.sym")
    text = (FOLDER / f"{cell}.sym").read_text()
    assert 'format="@name @pinlist @model @params"' in text
    assert pins(text) == [port for port, _, _ in xschem.KIT_DEVICES[cell]]


@pytest.mark.parametrize("model, found", [("sky130_fd_pr__nfet_g5v0d10v5", "kit_mos"),
                                          ("sky130_fd_pr__res_high_po_1p41", "kit_res"),
                                          ("sky130_fd_pr__cap_mim_m3_1", "kit_cap")])
def test_kit_symbol_picker(model, found):
    print(f"checking the symbol of {model}")
    assert xschem.kit_symbol(model) == found


def test_kit_symbol_of_unknown_device_fails():
    print("checking that a kit device with no symbol is refused")
    with pytest.raises(ValueError, match="no symbol of the project draws"):
        xschem.kit_symbol("sky130_fd_pr__diode_pw2nd_05v5")


def test_missing_or_garbled_sizing_fails(tmp_path, capsys):
    say(capsys, "running with a missing, a garbled and an op-amp-less sizing")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    without = tmp_path / "without.json"
    without.write_text('{"bits": 8}')
    for path, message in ((tmp_path / "none.json", "is missing"), (garbled, "is not valid JSON"),
                          (without, "has no opamp5v entry")):
        assert xschem.main(["--out", str(tmp_path / "views"), "--sizing", str(path)]) == 2
        assert message in capsys.readouterr().err


@pytest.mark.parametrize("name", list(DECKS))
def test_bench_netlist(name, capsys):
    lines = netlist(BENCHES / f"{name}.spice")
    body = elements(lines)
    say(capsys, f"{name}: {lines[0]}, {len(body)} lines")
    assert re.match(rf"\*\* sch_path: \S+/xschem/{name}\.sch$", lines[0])
    assert body[0] == DUT
    assert body[-1] == ".end"
    assert sorted(body[1:-1]) == sorted(DECKS[name])
    control = DECKS[name][DECKS[name].index(".control"):]
    assert body[body.index(".control"):body.index(".endc") + 1] == control
    assert not any(line.lower().startswith((".lib", ".include", ".inc ", ".subckt")) for line in body)


def test_missing_output_folder_fails(capsys):
    say(capsys, "running without --out")
    with pytest.raises(SystemExit) as stop:
        xschem.main([])
    assert stop.value.code == 2
    assert "--out" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    say(capsys, "asking for the view of sw_bit8")
    assert xschem.main(["--out", str(tmp_path), "sw_bit8"]) == 2
    assert "sw_bit8" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_one_view(tmp_path, capsys):
    say(capsys, "writing the view of sw_term alone")
    assert xschem.main(["--out", str(tmp_path), "sw_term"]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sw_term.sym", "xschemrc"]
