"""Verilog-A model against the extracted block"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lusgen import kit
from lusgen.checks import model_compare
from lusgen.checks.model_compare import CompareError, Outcome
from lusgen.benches.data import BenchError
from lusgen.datasheet.spec import read_limits
from lusgen.views import model_params

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "veriloga" / "r2r_dac8.va"
FAULTS = ROOT / "tests" / "faults"
TT = model_params.POINTS[0]
TT_LABEL = model_params.label(*TT)
VDD = TT[2]
LSB = VDD / 256


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}", end="", flush=True)


def compile_model(source, folder):
    osdi = Path(folder) / "r2r_dac8.osdi"
    done = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return osdi


def planted(name, folder):
    """A copy of the model with a fault patch applied, compiled."""
    copy = Path(folder) / "tree"
    (copy / "veriloga").mkdir(parents=True)
    shutil.copy(MODEL, copy / "veriloga")
    patch = FAULTS / f"{name}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return compile_model(copy / "veriloga" / "r2r_dac8.va", folder)


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    """The extracted block's two benches at tt, run once, and the model's parameters there."""
    work = tmp_path_factory.mktemp("model_compare")
    limits = read_limits(model_compare.LIMITS)
    parameters = model_params.measure([TT], work=work / "params")
    found = model_compare.run_tasks(model_compare.block_tasks(limits, [TT], work), 2)
    return {"work": work, "limits": limits, "parameters": parameters, "block": found}


def model_rows(setup, osdi, name, parameters=None):
    tasks = model_compare.model_tasks([TT], parameters or setup["parameters"], setup["work"], osdi, name=name)
    found = {**setup["block"], **model_compare.run_tasks(tasks, 2)}
    return model_compare.compare([TT], found, model_name=name)


def test_model_agrees_at_tt(capsys, setup, tmp_path):
    say(capsys, "checking that the committed model agrees with the extracted block at tt")
    rows = model_rows(setup, compile_model(MODEL, tmp_path), "clean")
    for line in model_compare.summary(rows):
        say(capsys, line)
    assert all(row.agrees for row in rows)


@pytest.mark.parametrize("fault, figure", [("model_bits_swapped", "output voltage"),
                                           ("model_pole_halved", "settling time")])
def test_planted_model_fails(capsys, setup, tmp_path, fault, figure):
    say(capsys, f"checking that the planted model {fault} fails in its {figure}")
    rows = model_rows(setup, planted(fault, tmp_path), fault)
    lines = model_compare.summary(rows)
    for line in lines:
        say(capsys, line)
    assert lines[-1].startswith("FAIL") and model_compare.SAYS in lines[-1]
    assert not next(row for row in rows if row.figure == figure).agrees


def test_settling_against_hand_calculation(capsys, setup, tmp_path):
    say(capsys, "checking the model's full-scale settling against 6.24 time constants of R and the 2 pF load")
    values = dict(setup["parameters"][TT_LABEL], c_node=0.0, c_leg=0.0, t_delay=0.0, t_edge=1e-12)
    rows = model_rows(setup, compile_model(MODEL, tmp_path), "hand", {TT_LABEL: values})
    settle = next(row for row in rows if row.figure == "settling time").model

    # the ladder's output resistance is R, with the switches small beside 2R
    delta = TT[1] - kit.HIGH_PO["tnom"]
    ohms = values["r_unit"] * (1 + kit.HIGH_PO["tc1"] * delta + kit.HIGH_PO["tc2"] * delta ** 2)
    hand = math.log(255 / 0.5) * ohms * 2e-12 * 1e6
    say(capsys, f"model {settle:.4f} us, hand {hand:.4f} us ({math.log(255 / 0.5):.3f} time constants)")
    assert settle == pytest.approx(hand, rel=0.03)


def test_defaults_are_the_tt_values(capsys, setup):
    say(capsys, "checking that the model's defaults are the tt values of the extraction within 0.1 %")
    defaults = dict(re.findall(r"parameter real (\w+) = ([-+.\deE]+)", MODEL.read_text()))
    measured = setup["parameters"][TT_LABEL]
    for name, value in measured.items():
        assert float(defaults[name]) == pytest.approx(value, rel=1e-3), name
    assert float(defaults["tc1"]) == kit.HIGH_PO["tc1"] and float(defaults["tc2"]) == kit.HIGH_PO["tc2"]
    assert float(defaults["tnom"]) == kit.HIGH_PO["tnom"]


# comparison of made-up outcomes

def ideal():
    codes = np.arange(256)
    volts = codes * LSB
    current = np.where(codes == 0, 1e-10, -20e-6)
    return Outcome(volts=volts, current=current), Outcome(settle_us=0.74)


def outcomes(volts=None, current=None, settle=None):
    linearity, settling = ideal()
    if volts:
        for code, step in volts.items():
            linearity.volts[code] += step
    if current:
        for code, share in current.items():
            linearity.current[code] *= 1 + share
    if settle:
        settling.settle_us *= 1 + settle
    return {"linearity": linearity, "settling": settling}


def rows_of(**changes):
    linearity, settling = ideal()
    return model_compare.compare_point(TT_LABEL, VDD, {"linearity": linearity, "settling": settling},
                                       outcomes(**changes))


def verdicts(rows):
    return {row.figure: row.agrees for row in rows}


@pytest.mark.parametrize("changes, failing", [
    ({"volts": {100: 0.0499 * LSB}}, None),
    ({"volts": {100: 0.0501 * LSB}}, "output voltage"),
    ({"volts": {100: -0.0501 * LSB}}, "output voltage"),
    ({"current": {7: 0.0199}}, None),
    ({"current": {7: 0.0201}}, "VREFH current"),
    ({"current": {7: -0.0201}}, "VREFH current"),
    ({"settle": 0.099}, None),
    ({"settle": 0.101}, "settling time"),
    ({"settle": -0.101}, "settling time"),
])
def test_limits(capsys, changes, failing):
    say(capsys, f"checking {changes}: {failing or 'every figure'} {'fails' if failing else 'agrees'}")
    found = verdicts(rows_of(**changes))
    assert found == {figure: figure != failing for figure in found}


def test_code_zero_scaled_by_code_one(capsys):
    say(capsys, "checking that code 0, where no VREFH current flows, is held to 2 % of code 1's current")
    linearity, settling = ideal()
    block = {"linearity": linearity, "settling": settling}
    for step, agrees in ((0.39e-6, True), (0.41e-6, False)):
        model = outcomes()
        model["linearity"].current[0] = linearity.current[0] + step
        row = model_compare.compare_point(TT_LABEL, VDD, block, model)[1]
        assert (row.where, row.agrees) == ("code 0", agrees)


@pytest.mark.parametrize("first, second", [(100, 200), (200, 100)])
def test_worst_code_either_order(capsys, first, second):
    say(capsys, f"checking that the larger of two errors is picked, larger at code {first}")
    rows = rows_of(volts={first: -0.03 * LSB, second: 0.02 * LSB},
                   current={first: 0.015, second: -0.01})
    assert rows[0].where == f"code {first}" and rows[0].difference == pytest.approx(-0.03)

    # VREFH sources its current, so a model 1.5 % larger in magnitude is 1.5 % more negative
    assert rows[1].where == f"code {first}" and rows[1].difference == pytest.approx(-0.015)


def test_block_without_current_fails(capsys):
    say(capsys, "checking that a block drawing no VREFH current at a code cannot be compared")
    linearity, settling = ideal()
    linearity.current[5] = 0.0
    with pytest.raises(CompareError, match="no VREFH current at code 5"):
        model_compare.compare_point(TT_LABEL, VDD, {"linearity": linearity, "settling": settling}, outcomes())


def write_linearity(folder, volts, current):
    lines = [f" {code:.8e}  {volt:.8e}  {code:.8e}  {amp:.8e}" for code, (volt, amp) in
             enumerate(zip(volts, current))]
    (folder / "linearity.txt").write_text("\n".join(lines) + "\n")


def test_garbled_output_fails(capsys, tmp_path):
    say(capsys, "checking that garbled, short and missing simulator output fails")
    linearity, _ = ideal()
    write_linearity(tmp_path, linearity.volts, linearity.current)
    assert np.allclose(model_compare.read_linearity(tmp_path).volts, linearity.volts)

    text = (tmp_path / "linearity.txt").read_text()
    (tmp_path / "linearity.txt").write_text(text.replace(f"{linearity.volts[9]:.8e}", "1.16e-0l", 1))
    with pytest.raises(BenchError):
        model_compare.read_linearity(tmp_path)
    (tmp_path / "linearity.txt").write_text("".join(text.splitlines(keepends=True)[:200]))
    with pytest.raises(BenchError, match="200 rows"):
        model_compare.read_linearity(tmp_path)
    (tmp_path / "linearity.txt").write_text(text.replace(f"{linearity.volts[9]:.8e}", "nan", 1))
    with pytest.raises(BenchError):
        model_compare.read_linearity(tmp_path)
    (tmp_path / "linearity.txt").unlink()
    with pytest.raises(BenchError):
        model_compare.read_linearity(tmp_path)
    (tmp_path / "settling.txt").write_text(" 0.0 0.1\n 1e-9 garbled\n")
    with pytest.raises(BenchError):
        model_compare.read_settling(tmp_path, VDD)


def test_missing_model_fails(capsys, tmp_path):
    say(capsys, "checking that a missing compiled model fails the command")
    with pytest.raises(CompareError, match="is missing; run make views"):
        model_compare.model_deck("linearity", TT, {}, tmp_path / "none.osdi")
    assert model_compare.main(["--osdi", str(tmp_path / "none.osdi"), "--work", str(tmp_path / "work")]) == 1


# lumped capacitance

CAPS = ROOT / "tests" / "cases" / "model" / "caps.spice"


def one_leg(middle_ends=("p0", "xladder_a0")):
    from lusgen.checks.recompute import Network, Unit
    units = [Unit("x1", (middle_ends[0], "mid0"), 1.41, 245.0), Unit("x2", ("mid0", middle_ends[1]), 1.41, 245.0)]
    return Network("r2r_dac8", units, [], [])


def test_node_caps_by_hand(capsys):
    say(capsys, "checking the lumped capacitance of one leg against a hand sum")
    point = model_params.point_of(read_limits(model_compare.LIMITS), *TT)
    unit = kit.high_po_capacitance(1.41, 245.0)
    middle = 4e-15 + unit
    node = 10e-15 + 4e-15 + unit / 2 + middle / 2
    leg = 20e-15 + unit / 2 + middle / 2
    c_node, c_leg = model_params.node_caps(CAPS, one_leg(), point)
    say(capsys, f"node {c_node * 8 * 1e15:.3f} fF, leg end {c_leg * 9 * 1e15:.3f} fF, unit {unit * 1e15:.3f} fF")
    assert c_node == pytest.approx(node / 8, rel=1e-9)
    assert c_leg == pytest.approx(leg / 9, rel=1e-9)


def test_node_caps_refuse_bad_input(capsys, tmp_path):
    say(capsys, "checking that a garbled capacitor and a midpoint of one end fail")
    point = model_params.point_of(read_limits(model_compare.LIMITS), *TT)
    garbled = tmp_path / "caps.spice"
    garbled.write_text(CAPS.read_text().replace("20f", "f20"))
    with pytest.raises(model_params.ModelError, match="is not a number"):
        model_params.node_caps(garbled, one_leg(), point)
    with pytest.raises(model_params.ModelError, match="not one ladder node and one leg end"):
        model_params.node_caps(CAPS, one_leg(("p0", "p0")), point)
    with pytest.raises(model_params.ModelError, match="is missing"):
        model_params.measure([TT], tmp_path / "none.spice", work=tmp_path / "work")


def test_unknown_corner_fails(capsys):
    say(capsys, "checking that a corner the specification does not name fails")
    with pytest.raises(model_params.ModelError):
        model_params.point_of(read_limits(model_compare.LIMITS), "nokit", 27.0, 3.3)


def write_settling(folder, tau):
    """OUT of a full-scale step up at 50.5 ns and down at 1.5515 us, with one time constant."""
    time = np.linspace(0, 3.1e-6, 3101)
    rise = np.where(time > 50.5e-9, 1 - np.exp(-(time - 50.5e-9) / tau), 0.0)
    high = 1 - math.exp(-(1.5515e-6 - 50.5e-9) / tau)
    volts = VDD * np.where(time > 1.5515e-6, high * np.exp(-(time - 1.5515e-6) / tau), rise)
    (folder / "settling.txt").write_text("".join(f" {t:.10e}  {v:.10e}\n" for t, v in zip(time, volts)))


def test_model_that_does_not_settle_differs(capsys, tmp_path):
    say(capsys, "checking that a model still moving at the end of the hold differs, and a block so fails")
    write_settling(tmp_path, 0.1e-6)
    settled = model_compare.read_settling(tmp_path, VDD)
    assert settled.settle_us == pytest.approx(0.1 * math.log(255 / 0.5), rel=0.01)
    write_settling(tmp_path, 0.4e-6)
    assert model_compare.read_settling(tmp_path, VDD).settle_us == math.inf

    linearity, settling = ideal()
    block = {"linearity": linearity, "settling": settling}
    model = outcomes()
    model["settling"].settle_us = math.inf
    rows = model_compare.compare_point(TT_LABEL, VDD, block, model)
    lines = model_compare.summary(rows)
    say(capsys, lines[-2])
    assert not rows[2].agrees and "beyond the hold" in lines[-2] and model_compare.SAYS in lines[-1]
    with pytest.raises(CompareError, match="does not settle"):
        model_compare.compare_point(TT_LABEL, VDD, model, block)
