"""R-2R DAC block generator"""

import json
import re
from functools import lru_cache
from pathlib import Path

import pytest

from lusgen.blocks.r2r_dac import free_level, r2r_dac, via_window
from lusgen.checks import vref_third
from lusgen.sizing.switches import finger_table
from lusgen.spice import logical_lines

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sizing.json"
XSCHEM_NETLIST = ROOT / "build" / "spice" / "r2r_dac8.spice"

# the limit that make check-vref-third holds the generated 8-bit ladder to
VREF_THIRD_LIMIT_PCT = 0.01
SUPPLY_AND_REFERENCE_PINS = ("VREFH", "VREFL", "VDD", "VSS")
PLACEMENT = re.compile(r"getcell (\S+)( h)? child 0 0 parent (\S+)um (\S+)um$")
EDGE = 1e-6


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}")


# sizings

@lru_cache(maxsize=None)
def eight_bit_sizing():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make sizing first")
    return json.loads(SIZING.read_text())


def sizing_for(bits, entries=None):
    """The 8-bit sizing's resistor and switch unit, with a switch table of `entries` bits."""
    base = eight_bit_sizing()
    switch = base["switch"]
    unit = {key: switch[key] for key in ("nfet_w", "pfet_w", "l")}
    caps = switch["finger_cap_um"]
    limit = min(float(caps["n"]), float(caps["p"]))
    table = finger_table(unit, limit, bits if entries is None else entries)
    return {"bits": bits, "resistor": base["resistor"],
            "switch": {**unit, **table, "finger_cap_um": caps}}


# netlist lines

def instances(lines):
    """Instance lines by name, each as its nets and its cell."""
    found = {}
    for line in lines:
        tokens = line.split()
        found[tokens[0]] = (tokens[1:-1], tokens[-1])
    return found


def connections(nets, child):
    return dict(zip(child.ports, nets))


def xschem_instances(path):
    """Lowercase instance lines of subckt r2r_dac8 in an xschem netlist."""
    inside = False
    found = {}
    for _, line in logical_lines(path.read_text()):
        tokens = line.lower().split()
        if not tokens:
            continue
        if tokens[0] == ".subckt" and tokens[1:2] == ["r2r_dac8"]:
            inside = True
        elif tokens[0] == ".ends":
            inside = False
        elif inside and tokens[0].startswith("x"):
            found[tokens[0]] = (tokens[1:-1], tokens[-1])
    return found


# floorplan

def placements(cell):
    """Origin and mirroring of each placed subcell, by name."""
    found = {}
    for line in cell.drawing:
        match = PLACEMENT.match(line)
        if match:
            name, mirror, x, y = match.groups()
            assert name not in found, f"{name} is placed twice"
            found[name] = (float(x), float(y), bool(mirror))
    return found


def placed_bounds(child, x, y):
    x0, y0, x1, y1 = child.bounds
    return x0 + x, y0 + y, x1 + x, y1 + y


def overlap(first, second):
    return (first[0] < second[2] and second[0] < first[2]
            and first[1] < second[3] and second[1] < first[3])


# tests

def test_rebuilt_table_matches_the_sizing(capsys):
    say(capsys, "checking that the table rebuilt for 8 bits is the one in build/sizing.json")
    rebuilt = sizing_for(8)["switch"]
    sized = eight_bit_sizing()["switch"]
    assert rebuilt["bits"] == sized["bits"]
    assert rebuilt["term"] == sized["term"]


@pytest.mark.parametrize("bits", [6, 10])
def test_vref_third_holds(capsys, tmp_path, bits):
    say(capsys, f"checking VREF/3 on r2r_ladder{bits} inside the written r2r_dac{bits} netlist")

    # build and write the block
    cell = r2r_dac(bits, sizing_for(bits))
    netlist = Path(cell.write(tmp_path / "build")[0])
    text = netlist.read_text()
    subckts = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    say(capsys, f"{netlist.name} holds {len(subckts)} subckts")
    assert f"r2r_ladder{bits}" in subckts and f"r2r_dac{bits}" in subckts

    # check the ladder in it
    results = vref_third.check(netlist, VREF_THIRD_LIMIT_PCT, subckt=f"r2r_ladder{bits}",
                               run_dir=tmp_path / "run")
    say(capsys, vref_third.report(results, VREF_THIRD_LIMIT_PCT))
    assert [result.bit for result in results] == list(range(bits))
    assert [result.net for result in results] == [f"A{bit}" for bit in range(bits - 1)] + ["OUT"]
    assert all(result.passed for result in results)


@pytest.mark.parametrize("bits", [6, 10])
def test_ports_and_instances(capsys, bits):
    say(capsys, f"checking the ports and instance lines of r2r_dac{bits}")
    cell = r2r_dac(bits, sizing_for(bits))

    # ports
    expected_ports = [f"D{bit}" for bit in range(bits)] + ["VREFH", "VREFL", "OUT", "VDD", "VSS"]
    assert cell.name == f"r2r_dac{bits}"
    assert cell.ports == expected_ports
    assert f".subckt r2r_dac{bits} {' '.join(expected_ports)}" in cell.spice().splitlines()

    # one instance per bit, the ladder and the termination
    found = instances(cell.devices)
    expected_names = ["Xladder"] + [f"Xbit{bit}" for bit in range(bits)] + ["Xterm"]
    assert sorted(found) == sorted(expected_names)
    assert len(cell.devices) == len(expected_names)

    # bit switches
    for bit in range(bits):
        nets, name = found[f"Xbit{bit}"]
        assert name == f"sw_bit{bit}" == cell.switches[bit].name
        assert connections(nets, cell.switches[bit]) == {
            "D": f"D{bit}", "VREFH": "VREFH", "VREFL": "VREFL", "LEG": f"P{bit}",
            "VDD": "VDD", "VSS": "VSS"}

    # termination gates tied on
    nets, name = found["Xterm"]
    assert name == cell.term.name
    tied = connections(nets, cell.term)
    assert tied["NL"] == "VDD" and tied["PL"] == "VSS"
    assert tied["LEG"] == "PT" and tied["VREFL"] == "VREFL"

    # ladder
    nets, name = found["Xladder"]
    assert name == f"r2r_ladder{bits}" == cell.ladder.name
    assert nets == [f"P{bit}" for bit in range(bits)] + ["PT", "OUT", "VSS"]
    assert nets == cell.ladder.ports


def test_matches_the_xschem_netlist(capsys):
    say(capsys, f"checking the r2r_dac8 instance lines against {XSCHEM_NETLIST}")
    if not XSCHEM_NETLIST.is_file():
        pytest.fail(f"{XSCHEM_NETLIST} is missing; run make schematics first")
    schematic = xschem_instances(XSCHEM_NETLIST)
    assert schematic, f"{XSCHEM_NETLIST} holds no instance of subckt r2r_dac8"

    # compare by lowercase instance name
    cell = r2r_dac(8, eight_bit_sizing())
    generated = {name.lower(): ([net.lower() for net in nets], child.lower())
                 for name, (nets, child) in instances(cell.devices).items()}
    only_generated = sorted(set(generated) - set(schematic))
    only_schematic = sorted(set(schematic) - set(generated))
    assert not only_generated and not only_schematic, \
        f"instances only generated {only_generated}, only in xschem {only_schematic}"
    differ = [f"{name}: generated {generated[name]}, xschem {schematic[name]}"
              for name in sorted(generated) if generated[name] != schematic[name]]
    assert not differ, "\n".join(differ)
    say(capsys, f"{len(generated)} instances agree")


@pytest.mark.parametrize("bits", [8, 10])
def test_floorplan(capsys, bits):
    say(capsys, f"checking the floorplan of r2r_dac{bits}")
    cell = r2r_dac(bits, sizing_for(bits))
    x0, y0, x1, y1 = cell.bounds

    # switch cells and termination apart
    children = {child.name: child for child in cell.subcells}
    placed = placements(cell)
    column = [child.name for child in cell.switches] + [cell.term.name]
    assert sorted(name for name in placed if name.startswith("sw_")) == sorted(column)
    boxes = {name: placed_bounds(children[name], *placed[name][:2]) for name in column}
    for number, first in enumerate(column):
        assert not placed[first][2], f"{first} is mirrored"
        for second in column[number + 1:]:
            assert not overlap(boxes[first], boxes[second]), \
                f"{first} {boxes[first]} overlaps {second} {boxes[second]}"

    # pins on the edges
    for bit in range(bits):
        assert cell.pins[f"D{bit}"][1] == pytest.approx(x0, abs=EDGE), f"D{bit} is off the left edge"
    assert cell.pins["OUT"][3] == pytest.approx(x1, abs=EDGE), "OUT is off the right edge"
    for net in SUPPLY_AND_REFERENCE_PINS:
        assert cell.pins[net][2] == pytest.approx(y0, abs=EDGE), f"{net} is off the bottom edge"
    say(capsys, f"{len(column)} column cells apart, pins on their edges of "
                f"{x1 - x0:.2f} x {y1 - y0:.2f} um")


@pytest.mark.parametrize("entries", [7, 9])
def test_wrong_table_length_is_refused(capsys, entries):
    say(capsys, f"checking that a table of {entries} switch entries for 8 bits is refused")
    with pytest.raises(ValueError, match=f"{entries} switch entries for 8 bits"):
        r2r_dac(8, sizing_for(8, entries))


# level and via window pickers of the routing

def test_free_level_nearest_middle_and_just_past_clearance(capsys):
    say(capsys, "checking the supply level picker at its clearance and one step past it")
    assert free_level(0.0, 2.0, [], 0.0) == pytest.approx(1.0)

    # a span at 1.0 blocks the middle, so the level moves to the nearer free end
    assert free_level(0.0, 2.0, [(1.0, 1.0)], 0.5) == pytest.approx(0.5)
    assert free_level(0.0, 2.0, [(0.9, 0.9)], 0.5) == pytest.approx(1.4)

    # a clearance that leaves exactly the ends passes, one 0.05 um more fails
    assert free_level(0.0, 2.0, [(1.0, 1.0)], 1.0) in (pytest.approx(0.0), pytest.approx(2.0))
    with pytest.raises(ValueError, match="no level"):
        free_level(0.0, 2.0, [(1.0, 1.0)], 1.05)


def test_via_window_picks_the_longer_gap_in_both_orders(capsys):
    say(capsys, "checking that the via window takes the longer gap, whichever side it lies on")
    assert via_window(0.0, 10.0, [3.0], 1.0, 100.0) == pytest.approx((4.0, 10.0))
    assert via_window(0.0, 10.0, [7.0], 1.0, 100.0) == pytest.approx((0.0, 6.0))

    # the window is capped and centred in its gap
    assert via_window(0.0, 10.0, [3.0], 1.0, 4.0) == pytest.approx((5.0, 9.0))


def test_via_window_with_no_gap_fails(capsys):
    say(capsys, "checking that a strap wholly taken by the supply levels fails")
    with pytest.raises(ValueError, match="no span"):
        via_window(0.0, 2.0, [1.0], 1.0, 4.0)
