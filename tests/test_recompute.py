"""Nodal recompute of the linearity figures"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lusgen import nodal
from lusgen.spice import run_batch
from lusgen.checks import recompute
from lusgen.checks.recompute import RecomputeError

from cli_output import run_main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "recompute"
FIXTURES = ROOT / "tests" / "fixtures" / "recompute"
LADDER = CASES / "ladder_msb_long.spice"

# units scale with drawn length alone, 1 kohm at 245 um
UNIT_OHM = 1000.0
UNIT_LENGTH = 245.0
FINGER_OHM = 1e-6

CODES = 256
BENCH_LSB = 3.3 / 255
POINT = "tt temp=27 vdd=3.3"
FOLDER = "tt_temp_27_vdd_3.3"

HAND_4BIT = [
    (0, 0.5, 0.0, 0.0),
    (1, 0.75, 0.0, 0.0),
    (2, 1.0, 0.0, 0.0),
    (3, 1.25, 0.125, 0.0),
    (4, 1.53125, 0.5, 0.125),
    (5, 1.90625, -0.25, 0.625),
    (6, 2.09375, 0.0, 0.375),
    (7, 2.34375, 0.0, 0.375),
    (8, 2.59375, 0.0, 0.375),
    (9, 2.84375, 0.0, 0.375),
    (10, 3.09375, -0.375, 0.375),
    (11, 3.25, 0.0, 0.0),
    (12, 3.5, 0.0, 0.0),
    (13, 3.75, 0.0, 0.0),
    (14, 4.0, 0.0, 0.0),
    (15, 4.25, None, 0.0),
]


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}")


def from_steps(errors, codes=CODES, lsb=1.0):
    """A curve whose step k is 1 + errors[k] LSB wide."""
    widths = np.ones(codes - 1)
    for step, error in errors.items():
        widths[step] += error
    return lsb * np.concatenate([[0.0], np.cumsum(widths)])


def from_levels(errors, codes=CODES, lsb=1.0):
    """A curve whose code k lies errors[k] LSB off the end-point line."""
    levels = np.arange(codes, dtype=float)
    for code, error in errors.items():
        levels[code] += error
    return lsb * levels


def signed_step(volts, step, lsb):
    return (volts[step + 1] - volts[step] - lsb) / lsb


# the design review's case

def hand_ladder():
    network = recompute.read_network(LADDER, "r2r_dac8")
    units = [UNIT_OHM * unit.length / UNIT_LENGTH for unit in network.units]
    fingers = {finger.name: (FINGER_OHM, FINGER_OHM) for finger in network.fingers}
    return network, units, fingers


def test_review_case_msb_leg(capsys):
    say(capsys, "checking the review's case: MSB leg 0.40 % long gives DNL(127) = -0.509 LSB")
    network, units, fingers = hand_ladder()
    say(capsys, f"read {len(network.units)} units, {len(network.wires)} wire and {len(network.fingers)} fingers "
                f"on {len(network.nodes)} nodes")
    assert len(network.units) == 25 and len(network.wires) == 1 and len(network.fingers) == 17
    assert "xd7" not in {finger.name for finger in network.fingers}

    # solve every code
    volts = recompute.solve(network, units, fingers, 1.0, 0.0)
    figures = recompute.transfer_figures(volts)
    dnl = figures["dnl"]
    step_127 = signed_step(volts, 127, figures["lsb"])
    say(capsys, f"DNL(127) = {step_127:+.4f} LSB, largest {dnl.value:.4f} LSB at code {dnl.code}")
    assert step_127 == pytest.approx(-0.509, abs=0.001)
    assert dnl.code == 127
    assert dnl.value == pytest.approx(0.509, abs=0.001)

    # compare with the package's ladder solve
    legs = [2 * UNIT_OHM] * 7 + [2 * UNIT_OHM * 1.004]
    reference, _ = nodal.ladder_transfer(legs, [UNIT_OHM] * 7, 2 * UNIT_OHM)
    say(capsys, f"largest difference from nodal.ladder_transfer {np.max(np.abs(volts - reference)):.2e} V")
    assert np.max(np.abs(volts - reference)) < 1e-9


# figure code

def test_four_bit_hand_table(capsys):
    say(capsys, "checking the figures of a 4-bit curve with LSB 0.25 V against a hand table")
    volts = [row[1] for row in HAND_4BIT]
    figures = recompute.transfer_figures(volts)
    assert figures["lsb"] == 0.25

    # check the table itself
    table_dnl = [row[2] for row in HAND_4BIT[:-1]]
    table_inl = [row[3] for row in HAND_4BIT]
    assert [signed_step(volts, step, 0.25) for step in range(15)] == table_dnl
    assert [(volts[code] - volts[0] - code * 0.25) / 0.25 for code in range(16)] == table_inl

    # check the largest of each
    dnl, inl = figures["dnl"], figures["inl"]
    say(capsys, f"DNL {dnl.value} LSB at code {dnl.code}, lead {dnl.lead}; "
                f"INL {inl.value} LSB at code {inl.code}, lead {inl.lead}")
    assert (dnl.value, dnl.code, dnl.lead) == (0.5, 4, 0.125)
    assert (inl.value, inl.code, inl.lead) == (0.625, 5, 0.25)


@pytest.mark.parametrize("kind, errors, code, value, lead", [
    ("dnl", {20: 0.5, 200: -0.375, 100: -0.125}, 20, 0.5, 0.125),
    ("dnl", {20: -0.375, 200: 0.5, 100: -0.125}, 200, 0.5, 0.125),
    ("inl", {30: 0.375, 180: -0.25}, 30, 0.375, 0.125),
    ("inl", {30: -0.25, 180: 0.375}, 180, 0.375, 0.125),
])
def test_worst_code(capsys, kind, errors, code, value, lead):
    say(capsys, f"checking that {kind} errors {errors} put the worst code at {code}")
    volts = from_steps(errors) if kind == "dnl" else from_levels(errors)
    figure = recompute.transfer_figures(volts)[kind]
    assert (figure.value, figure.code, figure.lead) == (value, code, lead)


@pytest.mark.parametrize("kind, errors, code", [
    ("dnl", {9: 0.25, 3: -0.25}, 3),
    ("dnl", {3: 0.25, 9: -0.25}, 3),
    ("inl", {11: 0.25, 4: -0.25}, 4),
    ("inl", {4: 0.25, 11: 0.25}, 4),
])
def test_tie_takes_lower_code(capsys, kind, errors, code):
    say(capsys, f"checking that equal {kind} errors {errors} give the lower code {code}")
    volts = from_steps(errors, 16) if kind == "dnl" else from_levels(errors, 16)
    figure = recompute.transfer_figures(volts)[kind]
    assert (figure.value, figure.code, figure.lead) == (0.25, code, 0.0)


# agreement with the bench

def hand_run(volts, **printed):
    point = recompute.Point("tt", "nom", "nom", 27.0, 3.3, 1, False)
    figures = recompute.transfer_figures(volts)
    values = {"dnl_max_lsb": figures["dnl"].value, "dnl_worst_code": figures["dnl"].code,
              "inl_max_lsb": figures["inl"].value, "inl_worst_code": figures["inl"].code}
    values.update(printed)
    return recompute.Run("linearity", "hand", Path("hand"), point, np.array(volts), values)


def bench_curve():
    """Steps 40 and 200 0.3 LSB wide and narrow, so that the INL is 0.3 LSB from 41 to 200."""
    return from_steps({40: 0.3, 200: -0.3}, lsb=BENCH_LSB)


@pytest.mark.parametrize("off, passes", [(0.0499, True), (0.0501, False)])
def test_output_voltage_limit(capsys, off, passes):
    say(capsys, f"checking that code 220 off by {off} LSB {'passes' if passes else 'fails'}")
    run = hand_run(bench_curve())
    volts = run.volts.copy()
    volts[220] += off * BENCH_LSB
    result = recompute.compare(run, volts)
    say(capsys, f"largest output difference {result.volts_lsb:.5f} LSB, problems {result.problems}")
    assert result.volts_lsb == pytest.approx(off, abs=1e-9)
    assert result.passed == passes
    if not passes:
        assert len(result.problems) == 1
        assert "output at code 220 differs by 0.0501 LSB" in result.problems[0]


@pytest.mark.parametrize("name, off, passes", [
    ("dnl_max_lsb", 0.0299, True),
    ("dnl_max_lsb", -0.0299, True),
    ("dnl_max_lsb", 0.0301, False),
    ("dnl_max_lsb", -0.0301, False),
    ("inl_max_lsb", 0.0299, True),
    ("inl_max_lsb", -0.0299, True),
    ("inl_max_lsb", 0.0301, False),
    ("inl_max_lsb", -0.0301, False),
])
def test_figure_limit(capsys, name, off, passes):
    say(capsys, f"checking that {name} printed {off:+} LSB away {'passes' if passes else 'fails'}")
    volts = bench_curve()
    mine = recompute.transfer_figures(volts)[name[:3]].value
    run = hand_run(volts, **{name: mine + off})
    result = recompute.compare(run, volts)
    say(capsys, f"difference {result.differences[name]:+.5f} LSB, problems {result.problems}")
    assert result.differences[name] == pytest.approx(-off, abs=1e-9)
    assert result.passed == passes
    if not passes:
        assert len(result.problems) == 1
        assert f"{name} recomputes to {mine:.4f}" in result.problems[0]


@pytest.mark.parametrize("kind, lead, passes", [
    ("dnl", 0.0101, False),
    ("dnl", 0.0099, True),
    ("inl", 0.0101, False),
    ("inl", 0.0099, True),
])
def test_worst_code_lead(capsys, kind, lead, passes):
    say(capsys, f"checking that another {kind} worst code with a lead of {lead} LSB "
                f"{'passes' if passes else 'fails'}")
    if kind == "dnl":
        volts = from_steps({40: 0.3, 200: -(0.3 - lead), 120: -lead}, lsb=BENCH_LSB)
        ours, theirs = 40, 200
    else:
        volts = from_levels({60: 0.3, 180: -(0.3 - lead)}, lsb=BENCH_LSB)
        ours, theirs = 60, 180
    name = f"{kind}_worst_code"
    run = hand_run(volts, **{name: theirs})
    result = recompute.compare(run, volts)
    mine = result.mine
    say(capsys, f"recomputed code {mine[kind].code}, lead {mine[kind].lead:.5f} LSB, problems {result.problems}")
    assert mine[kind].code == ours
    assert mine[kind].lead == pytest.approx(lead, abs=1e-9)
    assert result.codes[f"{kind}_max_lsb"] == (ours, theirs, not passes)
    assert result.passed == passes
    if not passes:
        assert len(result.problems) == 1
        assert f"{name} recomputes to {ours}" in result.problems[0]
        assert f"against the bench's {theirs}" in result.problems[0]


# missing and garbled netlists

def edited_ladder(path, old, new):
    text = LADDER.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("label, old, new, message", [
    ("no subckt", ".subckt r2r_dac8 ", ".subckt r2r_dac8_other ", "holds no whole .subckt r2r_dac8"),
    ("a diode", "C0 OUT VSS", "D0 p3 VSS diode_model\nC0 OUT VSS", "element D0 is of no kind"),
    ("one unit cut out", "Xu30 p3 m3 VSS sky130_fd_pr__res_high_po_1p41 l=245\n", "",
     "the output reaches 24 unit resistors"),
    ("no VREFL finger on p5", "Xl5 p5 g5l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5\n", "",
     "leg p5 has switch fingers to ['VREFH']"),
])
def test_bad_netlist(capsys, tmp_path, label, old, new, message):
    say(capsys, f"checking that a ladder with {label} is refused")
    path = edited_ladder(tmp_path / "r2r_dac8.spice", old, new)
    with pytest.raises(RecomputeError) as raised:
        recompute.read_network(path, "r2r_dac8")
    say(capsys, f"refused: {raised.value}")
    assert message in str(raised.value)


def test_missing_netlist(capsys, tmp_path):
    say(capsys, "checking that a missing extracted netlist is refused")
    with pytest.raises(RecomputeError, match="is missing"):
        recompute.read_network(tmp_path / "absent.spice", "r2r_dac8")


# missing and garbled run folders

def write_volts(path, volts):
    lines = [f" {code:.10e}  {value:.10e}  {code:.10e} {-1e-5:.10e} " for code, value in enumerate(volts)]
    path.write_text("\n".join(lines) + "\n")


def run_folder(case, folder):
    shutil.copytree(FIXTURES / case, folder)
    write_volts(folder / "linearity.txt", bench_curve())
    return folder


def test_run_folders_read(capsys, tmp_path):
    say(capsys, "checking that the nominal and the mismatch run folders read")
    nominal = recompute.read_run("linearity", run_folder("run_nominal", tmp_path / FOLDER))
    sample = recompute.read_run("linearity", run_folder("run_sample", tmp_path / "tt_sample_1"))
    assert nominal.point == recompute.Point("tt", "nom", "nom", 27.0, 3.3, 1, False)
    assert nominal.shown is None
    assert nominal.figures["dnl_worst_code"] == 0 and nominal.figures["inl_max_lsb"] == 0.00525165
    assert np.array_equal(nominal.volts, np.array([float(f"{value:.10e}") for value in bench_curve()]))
    assert sample.point.mismatch
    assert sample.shown == {"x272": {"rbody": 56516.5, "rhead": 211.222},
                            "x269": {"rbody": 56616.5, "rhead": 218.102},
                            "x264": {"rbody": 56524.8, "rhead": 228.455}}


def drop_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))


def replace_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def no_post(folder):
    (folder / "post.log").unlink()


def no_worst_code(folder):
    drop_line(folder / "post.log", "dnl_worst_code")


def short_table(folder):
    drop_line(folder / "linearity.txt", f" {255:.10e}")


def garbled_table(folder):
    replace_text(folder / "linearity.txt", f" {100:.10e}  {bench_curve()[100]:.10e}", f" {100:.10e}  1.29e-O1")


def garbled_show(folder):
    replace_text(folder / "run.log", "56524.8", "56524.8k")


def short_show(folder):
    replace_text(folder / "run.log", "               228.455", "")


def no_temp(folder):
    drop_line(folder / "run.sp", ".temp")


def two_supplies(folder):
    replace_text(folder / "run.sp", ".end\n", ".param vdd=3.0\n.end\n")


@pytest.mark.parametrize("case, fault, message", [
    ("run_nominal", no_post, "holds no post.log"),
    ("run_nominal", no_worst_code, "prints no dnl_worst_code"),
    ("run_nominal", short_table, "not 256 rows"),
    ("run_nominal", garbled_table, "not a number"),
    ("run_sample", garbled_show, "value '56524.8k' of r.xdut.x264.x0.rbody is not a number"),
    ("run_sample", short_show, "2 values under 3 resistors"),
    ("run_nominal", no_temp, "has no temp"),
    ("run_nominal", two_supplies, "has vdd ['3.0', '3.3'], not one"),
])
def test_bad_run_folder(capsys, tmp_path, case, fault, message):
    say(capsys, f"checking that a {case} folder with {fault.__name__.replace('_', ' ')} is refused")
    folder = run_folder(case, tmp_path / "run")
    fault(folder)
    with pytest.raises(RecomputeError) as raised:
        recompute.read_run("linearity", folder)
    say(capsys, f"refused: {raised.value}")
    assert message in str(raised.value)


def test_nan_fails_the_comparison(capsys, tmp_path):
    say(capsys, "checking that a NaN output in linearity.txt fails before any figure is compared")
    folder = run_folder("run_nominal", tmp_path / "run")
    replace_text(folder / "linearity.txt", f"{bench_curve()[100]:.10e}", "nan")
    run = recompute.read_run("linearity", folder)
    with pytest.raises(RecomputeError, match="not finite"):
        recompute.compare(run, bench_curve())


# sign-off folders

def signoff_folder(root, samples=2, values=None):
    """A sign-off with one point of each bench and its mismatch samples."""
    root.mkdir()
    (root / "report.json").write_text("{}\n")
    run_folder("run_nominal", root / "spec" / "linearity" / FOLDER)
    run_folder("run_nominal", root / "spec" / "linearity_rc" / FOLDER)
    for number in range(1, samples + 1):
        run_folder("run_sample", root / "spec" / "linearity" / f"tt_sample_{number}")
    if values is None:
        values = {"dnl": "0.00295622", "inl": "0.00525165", "dnl_rc": "0.00295622", "inl_rc": "0.00525165"}
    rows = ["row,where,value,unit,netlist"]
    rows += [f"{row},{POINT},{value},LSB,layout" for row, value in values.items()]
    rows.append('monotonic,"tt, mean of 2 samples",1.0,yield,layout')
    (root / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return root


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "small.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "monotonic"\nfigure = "linearity.monotonic"\n'
                    'min = 0.95\nsamples = 2\nstatistic = "mean"\ncorners = ["tt"]\n')
    return path


def test_signoff_runs(capsys, tmp_path, limits):
    say(capsys, "checking that a whole small sign-off reads as four runs")
    runs = recompute.signoff_runs(signoff_folder(tmp_path / "signoff"), limits)
    assert recompute.sample_count(limits) == 2
    assert [(run.bench, run.label) for run in runs] == [
        ("linearity", f"linearity {POINT}"), ("linearity_rc", f"linearity_rc {POINT}"),
        ("linearity", "linearity tt_sample_1"), ("linearity", "linearity tt_sample_2")]


def no_values(root):
    (root / "spec" / "values.csv").unlink()


def no_report(root):
    (root / "report.json").unlink()


def one_sample(root):
    shutil.rmtree(root / "spec" / "linearity" / "tt_sample_2")


def garbled_value(root):
    replace_text(root / "spec" / "values.csv", "inl,tt temp=27 vdd=3.3,0.00525165", "inl,tt temp=27 vdd=3.3,0.0o525")


def other_dnl(root):
    replace_text(root / "spec" / "values.csv", "dnl,tt temp=27 vdd=3.3,0.00295622", "dnl,tt temp=27 vdd=3.3,0.00395622")


@pytest.mark.parametrize("fault, message", [
    (garbled_value, "value '0.0o525' is not a number"),
    (no_values, "values.csv is missing"),
    (no_report, "report.json is missing"),
    (one_sample, "holds 1 mismatch runs, and the specification asks for 2"),
    (other_dnl, "row dnl at tt temp=27 vdd=3.3: the sign-off judged 0.00395622"),
])
def test_bad_signoff(capsys, tmp_path, limits, fault, message):
    say(capsys, f"checking that a sign-off with {fault.__name__.replace('_', ' ')} is refused")
    root = signoff_folder(tmp_path / "signoff")
    fault(root)
    with pytest.raises(RecomputeError) as raised:
        recompute.signoff_runs(root, limits)
    say(capsys, f"refused: {raised.value}")
    assert message in str(raised.value)


# command line

def test_no_inputs_fail(capsys, tmp_path):
    say(capsys, "checking that a run with no inputs fails")
    code, output = run_main(capsys, recompute.main, "--work", tmp_path / "work")
    assert code != 0
    assert "no run to recompute" in output
    assert output.splitlines()[-1] == "FAIL"


def test_missing_run_folder_fails(capsys, tmp_path):
    say(capsys, "checking that a missing run folder fails")
    code, output = run_main(capsys, recompute.main, "--runs", tmp_path / "absent", "--work", tmp_path / "work")
    assert code != 0
    assert "is missing" in output
    assert output.splitlines()[-1] == "FAIL"


# resistor values at the point

def two_units(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt pair a b VSS\n"
                       "X1 a VSS VSS sky130_fd_pr__res_high_po_1p41 l=245\n"
                       "X2 a b VSS sky130_fd_pr__res_high_po_1p41 l=245\n"
                       ".ends\n")
    return [recompute.Unit("x1", ("a", "VSS"), 1.41, 245.0), recompute.Unit("x2", ("a", "b"), 1.41, 245.0)]


def test_nominal_units_follow_the_kit(capsys):
    say(capsys, "checking that a run without mismatch takes the kit's model at its corner")
    network = recompute.Network("ladder", [recompute.Unit("x1", ("a", "b"), 1.41, 245.0)], [], [])
    point = recompute.Point("ss", "high", "high", 125.0, 3.0, 1, False)
    [ohms] = recompute.unit_ohms(network, point)
    expected = recompute.kit.high_po_resistance(1.41, 245.0, recompute.kit.ResistorCorner("ss", "high", 125.0))
    assert ohms == pytest.approx(expected, rel=1e-12)


def test_shown_units_against_ngspice(capsys, tmp_path):
    say(capsys, "checking the shown body and head at 125 C against the current of an ngspice operating point")
    deck = tmp_path / "pair.cir"
    deck.write_text("* two mismatched units at 125 C\n"
                    f".lib {recompute.kit.spice_library()} tt_mm\n"
                    ".option seed=5\n.temp 125\n"
                    ".subckt pair a b sub\n"
                    "X1 a sub sub sky130_fd_pr__res_high_po_1p41 l=245\n"
                    "X2 a b sub sky130_fd_pr__res_high_po_1p41 l=245\n"
                    ".ends\n"
                    "xdut a 0 0 pair\nva a 0 1\n"
                    ".control\nop\nprint i(va)\nshow r : r\n.endc\n.end\n")
    output = run_batch(deck.read_text(), tmp_path / "run", "pair.cir", error=RecomputeError)
    log = tmp_path / "run" / "pair.log"
    shown = recompute.read_shown(log)
    assert set(shown) == {"x1", "x2"}

    # the two units in parallel draw the printed current
    network = recompute.Network("pair", two_units(tmp_path), [], [])
    point = recompute.Point("tt", "nom", "nom", 125.0, 3.3, 5, True)
    first, second = recompute.unit_ohms(network, point, shown)
    current = abs(float(output.split("i(va) =")[1].split()[0]))
    say(capsys, f"units {first:.1f} and {second:.1f} ohm, ngspice draws {current:.6e} A at 1 V")
    assert 1 / first + 1 / second == pytest.approx(current, rel=1e-5)

    # leaving out the temperature coefficients misses by several percent
    plain = sum(1 / (parts["rbody"] + parts["rhead"]) for parts in shown.values())
    assert abs(plain / current - 1) > 0.03


def test_shown_unit_missing_fails(capsys, tmp_path):
    say(capsys, "checking that a unit absent from the run's table fails")
    network = recompute.Network("pair", two_units(tmp_path), [], [])
    point = recompute.Point("tt", "nom", "nom", 27.0, 3.3, 5, True)
    with pytest.raises(RecomputeError, match="no body and head of unit x2"):
        recompute.unit_ohms(network, point, {"x1": {"rbody": 1.0, "rhead": 1.0}})


# the netlist that a run simulated

def test_run_reads_its_own_cell(capsys, tmp_path):
    say(capsys, "checking that a run is solved on the ladder that it simulated, and fails without one")
    folder = run_folder("run_nominal", tmp_path / FOLDER)
    run = recompute.read_run("linearity", folder)

    shutil.copy(LADDER, folder / "cells.spice")
    assert recompute.simulated_cell(run, "r2r_dac8") == folder / "cells.spice"
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".include cells.spice", f".include {LADDER}"))
    (folder / "cells.spice").unlink()
    assert recompute.simulated_cell(run, "r2r_dac8") == LADDER

    deck.write_text(deck.read_text().replace(f".include {LADDER}", ".include cells.spice"))
    with pytest.raises(RecomputeError, match="neither cells.spice"):
        recompute.simulated_cell(run, "r2r_dac8")
