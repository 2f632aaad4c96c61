"""Switch timing check"""

import json
import math
from pathlib import Path

import pytest

from lusgen import kit
from lusgen.checks import switch_timing as timing
from lusgen.checks.switch_timing import CheckError, EdgeTiming, SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GARBLED = CASES / "switch_timing_garbled.out"
OVERLAP = CASES / "switch_timing_overlap.spice"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "build" / "spice"
SIZING = ROOT / "build" / "sizing.json"

# extraction only adds capacitance, so the extracted delay lies between the
# schematic's and 1.6 times it; a factor of 2 either way falls outside
DELAY_RATIO = (1.0, 1.6)
MERGE_TOLERANCE = 0.1e-12


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}")


def timing_of(cell, edge, gap=100e-12, delay=1e-9, point=timing.TYPICAL):
    return EdgeTiming(cell, point, edge, gap, delay, delay)


def midscale_set(point, msb_rise, lower_fall, msb_fall=1.0e-9, lower_rise=1.0e-9):
    """The MSB and bit 3 at one point, each edge with its own delay."""
    return [timing_of("sw_bit7", "rising", delay=msb_rise, point=point),
            timing_of("sw_bit7", "falling", delay=msb_fall, point=point),
            timing_of("sw_bit3", "rising", delay=lower_rise, point=point),
            timing_of("sw_bit3", "falling", delay=lower_fall, point=point)]


def run_cli(capsys, *argv):
    code = timing.main([str(arg) for arg in argv])
    output = capsys.readouterr().out
    say(capsys, output.rstrip())
    return code, output


def overlap_cell(name):
    return OVERLAP.read_text().replace("sw_overlap", name)


def sizing_file(folder):
    path = folder / "sizing.json"
    path.write_text(json.dumps({"switch": {"nfet_w": 1.0, "pfet_w": 3.04, "l": 0.5},
                                "resistor": {"unit_ohm_tt": 56703.0}}))
    return path


def extracted_folder(folder, skip=None, edit=None):
    """Eight small cells named as the extracted ones, one of them left out or edited."""
    folder.mkdir(parents=True, exist_ok=True)
    for bit in range(timing.BITS):
        name = f"sw_bit{bit}"
        if bit == skip:
            continue
        text = overlap_cell(name)
        if bit == 3 and edit:
            text = edit(text)
        (folder / f"{name}.spice").write_text(text)
    return folder


def fake_ngspice(folder, body):
    script = folder / "fake_ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return script


# verdict and figures

def test_verdict_around_zero():
    print("checking the verdict at a gap just below, at and just above zero")
    for gap, fails in ((-1e-15, True), (0.0, True), (1e-15, False), (math.nan, True)):
        failures = timing.verdict([timing_of("sw_bit7", "rising", gap=gap)])
        assert bool(failures) == fails, gap
        if fails:
            assert "sw_bit7" in failures[0] and "rising edge" in failures[0]


def test_worst_gap_in_either_order():
    print("checking that the smallest of two unequal gaps is reported, in both orders")
    wide = timing_of("sw_bit6", "falling", gap=300e-12)
    narrow = timing_of("sw_bit7", "rising", gap=120e-12)
    for found in ([wide, narrow], [narrow, wide]):
        assert timing.worst_gap(found) is narrow
    failing = timing_of("sw_bit0", "rising", gap=-2e-12)
    for found in ([wide, failing, narrow], [narrow, failing, wide]):
        assert [line.split(":")[0] for line in timing.verdict(found)] == [failing.describe()]


def test_skew_in_either_order():
    print("checking the delay spread and the mid-scale skew with unequal delays, in both orders")
    slow = timing_of("sw_bit2", "rising", delay=1.17e-9)
    fast = timing_of("sw_bit7", "rising", delay=0.86e-9)
    middle = timing_of("sw_bit4", "rising", delay=0.94e-9)
    for found in ([slow, middle, fast], [fast, middle, slow]):
        value, slowest, fastest = timing.spread(found, "rising")
        assert value == pytest.approx(0.31e-9) and slowest is slow and fastest is fast

    # the MSB against lower bits switching the other way
    msb_rise = timing_of("sw_bit7", "rising", delay=0.86e-9)
    msb_fall = timing_of("sw_bit7", "falling", delay=0.94e-9)
    near = timing_of("sw_bit5", "falling", delay=0.98e-9)
    far = timing_of("sw_bit2", "falling", delay=1.19e-9)
    same_way = timing_of("sw_bit2", "rising", delay=1.25e-9)
    for found in ([msb_rise, msb_fall, near, far, same_way], [same_way, far, near, msb_fall, msb_rise]):
        value, top, other = timing.midscale_skew(found)
        assert value == pytest.approx(-0.33e-9) and top is msb_rise and other is far
    late = timing_of("sw_bit1", "rising", delay=1.40e-9)
    for found in ([msb_rise, msb_fall, far, late], [late, far, msb_fall, msb_rise]):
        value, top, other = timing.midscale_skew(found)
        assert value == pytest.approx(-0.46e-9) and top is msb_fall and other is late


def test_midscale_lines_at_every_point():
    print("checking the mid-scale skew lines with the MSB faster and slower than bit 3")
    cases = [
        ("MSB faster", 1.0e-9, 1.0995e-9, "99.5 ps", "meets"),
        ("MSB slower", 1.1005e-9, 1.0e-9, "100.5 ps", "misses"),
    ]
    for case, msb_rise, lower_fall, skew, word in cases:
        found = (midscale_set(timing.TYPICAL, msb_rise, lower_fall)
                 + midscale_set(timing.SLOW, 1.3e-9, 1.0e-9)
                 + midscale_set(timing.FAST, 0.8e-9, 1.0e-9))
        for order in (found, found[::-1]):
            lines = timing.midscale_lines(order)
            print(f"  {case}: " + "\n  ".join(lines))
            assert len(lines) == 3
            assert lines[0].startswith("mid-scale skew at tt 3.3 V 27 C: ")
            assert f": {skew} (" in lines[0], case
            assert lines[0].endswith(f", {word} the 100 ps target"), case
            assert "sw_bit7 rising" in lines[0] and "sw_bit3 falling" in lines[0], case
            assert lines[1].startswith("mid-scale skew at ss 3.0 V 125 C: 300.0 ps")
            assert lines[2].startswith("mid-scale skew at ff 3.6 V -40 C: 200.0 ps")
            assert not any(text in line for line in lines[1:] for text in ("meets", "misses"))


def test_midscale_lines_need_every_point():
    print("checking that a point without results is refused")
    found = midscale_set(timing.TYPICAL, 1.0e-9, 1.0e-9) + midscale_set(timing.SLOW, 1.0e-9, 1.0e-9)
    with pytest.raises(CheckError, match="no timing at ff 3.6 V -40 C"):
        timing.midscale_lines(found)
    with pytest.raises(CheckError, match="no timing at tt 3.3 V 27 C"):
        timing.midscale_lines(found[4:])
    with pytest.raises(CheckError, match="no timing"):
        timing.midscale_lines([])


def test_skew_past_the_target_fails():
    print("checking that a tt skew just past 100 ps fails and one just under passes, either way round")
    slow_points = midscale_set(timing.SLOW, 1.5e-9, 1.0e-9) + midscale_set(timing.FAST, 0.7e-9, 1.0e-9)
    for msb_rise, lower_fall, fails in ((1.0e-9, 1.0995e-9, False), (1.1005e-9, 1.0e-9, True),
                                        (1.0e-9, 1.1005e-9, True), (1.0995e-9, 1.0e-9, False)):
        found = midscale_set(timing.TYPICAL, msb_rise, lower_fall) + slow_points
        for order in (found, found[::-1]):
            failures = timing.skew_verdict(order)
            print(f"  MSB {msb_rise * 1e9:.4f} ns, bit 3 {lower_fall * 1e9:.4f} ns: {failures or 'pass'}")
            assert bool(failures) == fails
            if fails:
                assert "100.5 ps" in failures[0] and "past the 100 ps target" in failures[0]
    with pytest.raises(CheckError, match="no timing at tt"):
        timing.skew_verdict(slow_points)


# bad inputs

def test_garbled_output_fails():
    print("checking that a garbled ngspice output and a NaN measurement are refused")
    cell = timing.prepare(timing.Cell("sw_bit7", OVERLAP, "sw_overlap"))
    names = timing.expected_names(cell)
    with pytest.raises(SimulationError, match="not parsed"):
        timing.parse(GARBLED.read_text(), names)
    with pytest.raises(SimulationError, match="not parsed"):
        timing.parse("", names)
    complete = [f"{name} = 1.5e-09" for name in names]
    assert timing.parse("\n".join(complete), names)[names[-1]] == 1.5e-9
    complete[5] = f"{names[5]} = nan"
    with pytest.raises(SimulationError, match="not a number"):
        timing.parse("\n".join(complete), names)


def test_garbled_run_fails_the_cli(tmp_path, capsys):
    print("checking that the command fails on a garbled ngspice output and on an ngspice crash")
    folder = extracted_folder(tmp_path / "extracted")
    sizing = sizing_file(tmp_path)
    garbled = fake_ngspice(tmp_path, f"cat {GARBLED}")
    code, output = run_cli(capsys, "--extracted", folder, "--sizing", sizing, "--ngspice", garbled,
                           "--run-dir", tmp_path / "garbled")
    assert code == 1 and "not parsed" in output and output.rstrip().endswith("FAIL")
    assert "PASS" not in output
    crash = fake_ngspice(tmp_path, "echo 'Fatal error: segmentation fault'\nexit 3")
    code, output = run_cli(capsys, "--extracted", folder, "--sizing", sizing, "--ngspice", crash,
                           "--run-dir", tmp_path / "crash")
    assert code == 1 and "ngspice exited with status 3" in output and output.rstrip().endswith("FAIL")


def measured_values(names, msb_shift):
    """Made-up ngspice prints for every name: a 200 ps gap, a 1 ns delay, the MSB's rise later."""
    values = {"vtn": 0.8, "vsp": 2.4, "low": 1.6, "high": 1.7, "vrefh": 1e-3, "through": 1e-9}
    edges = {"d": 0.1e-9, "offn": 0.3e-9, "offp": 0.3e-9, "onn": 0.5e-9, "onp": 0.5e-9,
             "halfn": 0.6e-9, "halfp": 0.6e-9, "leg": 1.1e-9}
    lines = []
    for name in names:
        quantity, edge = name.split("_")[:2]
        if quantity in values:
            value = values[quantity]
        else:
            start = timing.RISE_AT if edge == "rising" else timing.FALL_AT
            value = start + edges[quantity]
        if quantity == "leg" and name.endswith(f"rising_{timing.MSB_CELL}"):
            value += msb_shift
        lines.append(f"{name} = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_every_bit_at_every_point(tmp_path, capsys):
    print("checking that the command runs all eight bits at tt, ss and ff and prints each mid-scale skew")
    folder = extracted_folder(tmp_path / "extracted")
    names = []
    for bit in range(timing.BITS):
        name = f"sw_bit{bit}"
        names += timing.expected_names(timing.prepare(timing.Cell(name, folder / f"{name}.spice", name)))

    # one made-up output for each corner's deck
    shifts = {"tt": 99.5e-12, "ss": 150e-12, "ff": -40e-12}
    branches = []
    for corner, shift in shifts.items():
        output = tmp_path / f"{corner}.out"
        output.write_text(measured_values(names, shift))
        branches.append(f"    {corner}.spice) cat {output} ;;")
    body = "case \"$2\" in\n" + "\n".join(branches) + "\n    *) exit 5 ;;\nesac"
    program = fake_ngspice(tmp_path, body)
    run = tmp_path / "run"
    code, output = run_cli(capsys, "--extracted", folder, "--sizing", sizing_file(tmp_path),
                           "--ngspice", program, "--run-dir", run)
    assert code == 0 and output.rstrip().endswith("PASS")
    assert "running 3 ngspice decks" in output
    for point in timing.POINTS:
        assert f"  {point.describe()}: 8 cells measured" in output
        deck = (run / point.corner / f"{point.corner}.spice").read_text()
        assert f".lib {kit.spice_library()} {point.corner}\n" in deck
        assert all(f".subckt sw_bit{bit}__sw_bit{bit} " in deck for bit in range(timing.BITS))
    assert "mid-scale skew at tt 3.3 V 27 C: 99.5 ps" in output
    assert "meets the 100 ps target" in output and "misses" not in output
    assert "mid-scale skew at ss 3.0 V 125 C: 150.0 ps" in output
    assert "mid-scale skew at ff 3.6 V -40 C: 40.0 ps" in output
    rows = [line for line in output.splitlines() if line.startswith("sw_bit")]
    assert len(rows) == timing.BITS * len(timing.POINTS) * len(timing.EDGES)


def test_missing_netlist_fails(tmp_path, capsys):
    print("checking that a missing extracted netlist fails and asks for make extract")
    folder = extracted_folder(tmp_path / "extracted", skip=5)
    code, output = run_cli(capsys, "--extracted", folder, "--sizing", sizing_file(tmp_path),
                           "--run-dir", tmp_path / "run")
    assert code == 1 and "sw_bit5.spice is missing" in output and "make extract" in output
    assert output.rstrip().endswith("FAIL")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" pl ", " p_low "), "net PL is not in subcircuit sw_bit3"),
    (lambda text: text.replace("VREFL LEG VDD VSS\n", "VREFL OUT VDD VSS\n", 1), "missing LEG"),
    (lambda text: text.replace(".subckt sw_bit3", ".subckt sw_bit3_core"), "no subcircuit sw_bit3"),
])
def test_missing_net_fails(tmp_path, capsys, edit, message):
    print(f"checking that a broken netlist fails with '{message}'")
    folder = extracted_folder(tmp_path / "extracted", edit=edit)
    code, output = run_cli(capsys, "--extracted", folder, "--sizing", sizing_file(tmp_path),
                           "--run-dir", tmp_path / "run")
    assert code == 1 and message in output and output.rstrip().endswith("FAIL")


def test_missing_sizing_fails(tmp_path):
    print("checking that a missing sizing file is refused")
    with pytest.raises(CheckError, match="make sizing"):
        timing.read_unit(tmp_path / "sizing.json")


def test_fingers_joined_exactly(tmp_path):
    print("checking that only fingers alike in nets and every parameter are joined, either way round")
    lines = [
        ".subckt sw_bit0 D VREFH VREFL LEG VDD VSS",
        "X0 LEG nh VREFH VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5",
        "X1 VREFH nh LEG VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5",
        "X2 LEG nh VREFH VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5",
        "X3 LEG ph VREFH VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.44 pd=3.33 as=0.44 ps=3.33 w=3.04 l=0.5",
        "X4 LEG nl VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5",
        "X5 LEG pl VREFL VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.44 pd=3.33 as=0.44 ps=3.33 w=3.04 l=0.5",
        "X6 LEG pl VREFL VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.44 pd=3.33 as=0.44 ps=3.33 w=3.04 l=0.5 m=2",
        "C0 nh D 1f",
        ".ends sw_bit0",
    ]
    path = tmp_path / "sw_bit0.spice"
    path.write_text("\n".join(lines) + "\n")
    cell = timing.prepare(timing.Cell("sw_bit0", path, "sw_bit0"))
    devices = [line for line in cell.text.splitlines() if line.startswith("X")]
    assert cell.devices == 7 and cell.instances == 6 and len(devices) == 6
    joined = [line for line in devices if line.endswith(" m=2") and " nh " in line]
    assert len(joined) == 1 and "ad=0.145" in joined[0] and "as=0.29" in joined[0]
    assert sum(" nh " in line for line in devices) == 2
    assert len(cell.high_devices) == 3 and len(cell.low_devices) == 3


# real run

def needed(path, how):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run {how} first")
    return path


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    extracted = needed(EXTRACTED / "sw_bit7.spice", "make extract")
    small = needed(EXTRACTED / "sw_bit3.spice", "make extract")
    schematic = needed(SCHEMATIC / "sw_bit7.spice", "make netlists")
    unit = timing.read_unit(needed(SIZING, "make sizing"))
    cells = [
        timing.Cell("sw_bit7", extracted, "sw_bit7"),
        timing.Cell("schematic_bit7", schematic, "sw_bit7", merge=False, through=False),
        timing.Cell("sw_bit3", small, "sw_bit3"),
        timing.Cell("fingers_bit3", small, "sw_bit3", merge=False),
        timing.Cell("overlap", OVERLAP, "sw_overlap"),
    ]
    prepared = [timing.prepare(cell) for cell in cells]
    print(f"\nrunning one ngspice deck at tt of {len(cells)} cells: the extracted sw_bit7, its "
          f"schematic, sw_bit3 with and without joined fingers, and a cell without break-before-make")
    found = timing.simulate(prepared, timing.TYPICAL, unit, tmp_path_factory.mktemp("switch_timing"))
    return {(result.cell, result.edge): result for result in found}


def test_extracted_msb_gap_positive(typical, capsys):
    msb = [typical[("sw_bit7", edge)] for edge in timing.EDGES]
    say(capsys, "checking that the extracted sw_bit7 keeps a positive gap at tt\n" + timing.table(msb))
    assert not timing.verdict(msb), "\n".join(timing.verdict(msb))
    for result in msb:
        assert result.delay > 0 and result.vrefh_peak > result.leg_current > 0


def test_overlap_is_caught(typical, capsys):
    found = [typical[(cell, edge)] for cell in ("overlap", "sw_bit7") for edge in timing.EDGES]
    say(capsys, "checking that a cell without break-before-make fails and shows its through-current\n"
        + timing.table(found))
    failures = timing.verdict(found)
    assert len(failures) == 2 and all(line.startswith("overlap") for line in failures)
    worst = max(typical[("overlap", edge)].through for edge in timing.EDGES)
    quiet = max(typical[("sw_bit7", edge)].through for edge in timing.EDGES)
    assert worst > 100 * quiet


def test_delay_against_schematic(typical, capsys):
    lines = [f"checking the extracted delay against the schematic's, ratio within {DELAY_RATIO}"]
    for edge in timing.EDGES:
        extracted = typical[("sw_bit7", edge)].delay
        schematic = typical[("schematic_bit7", edge)].delay
        ratio = extracted / schematic
        lines.append(f"  {edge}: extracted {extracted * 1e9:.3f} ns, schematic {schematic * 1e9:.3f} ns, "
                     f"ratio {ratio:.2f}")
        assert DELAY_RATIO[0] <= ratio <= DELAY_RATIO[1], lines[-1]
    say(capsys, "\n".join(lines))


def test_joined_fingers_change_nothing(typical, capsys):
    lines = ["checking that joining the fingers of sw_bit3 leaves its timing unchanged"]
    for edge in timing.EDGES:
        joined, fingers = typical[("sw_bit3", edge)], typical[("fingers_bit3", edge)]
        lines.append(f"  {edge}: gap {joined.gap * 1e12:.3f} / {fingers.gap * 1e12:.3f} ps, "
                     f"delay {joined.delay * 1e12:.3f} / {fingers.delay * 1e12:.3f} ps")
        assert abs(joined.gap - fingers.gap) < MERGE_TOLERANCE
        assert abs(joined.delay - fingers.delay) < MERGE_TOLERANCE
    say(capsys, "\n".join(lines))
