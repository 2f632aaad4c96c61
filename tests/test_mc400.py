"""Mismatch Monte Carlo of r2r_dac8"""

import numpy as np
import pytest

from lusgen import mc400
from lusgen.datasheet.spec import LIMITS, read_limits
from lusgen.sizing import resistor

HEADER = ",".join(mc400.COLUMNS)
BENCH = """** sch_path: tb_linearity.sch
xdut D0 D1 D2 D3 D4 D5 D6 D7 VREFH VREFL OUT VDD VSS r2r_dac8
.control
dc vcode 0 255 1
show r : r
.endc
.end
"""
SHOW_LOG = """ Resistor: Simple linear resistor
     device  r.xdut.x21.x0.rbody  r.xdut.x21.x0.rhead  r.xdut.x22.x0.rbody
      model xdut.x21.x0:rbody_mo xdut.x21.x0:rhead_mo xdut.x22.x0:rbody_mo
          r               56516.5               211.222               56616.5

 Resistor: Simple linear resistor
     device  r.xdut.x22.x0.rhead
      model xdut.x22.x0:rhead_mo
          r               218.102
"""


@pytest.fixture
def limits():
    return read_limits(LIMITS)


def row(seed, dnl, inl=0.1, dnl_code=127, inl_code=64):
    return {"seed": seed, "dnl_max_lsb": dnl, "dnl_worst_code": dnl_code, "inl_max_lsb": inl,
            "inl_worst_code": inl_code, "monotonic": int(dnl < 1.0), "iref_max_ua": 57.0 + (seed - 1000) / 8}


def samples_file(tmp_path, lines):
    path = tmp_path / "samples.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# statistics

def test_percentiles_hand_case():
    found = mc400.percentiles([0.5, 0.1, 0.4, 0.2, 0.3])
    assert found == pytest.approx({"p50": 0.3, "p90": 0.46, "p99": 0.496})


def test_share_counts_strictly_above_limit():
    assert mc400.share_above([0.1, 0.5, 0.5000001, 0.7], 0.5) == 0.5
    assert mc400.share_above([0.5, 0.5], 0.5) == 0.0


def test_statistics_hand_case(limits):
    rows = [row(1001, 0.2, 0.1), row(1002, 0.5, 0.5), row(1003, 0.51, 0.3, dnl_code=63), row(1004, 1.2, 0.6)]
    found = mc400.statistics(rows, limits)
    dnl, inl = found["dnl_max_lsb"], found["inl_max_lsb"]
    assert dnl["limit_lsb"] == 0.5
    assert dnl["share_over_limit"] == 0.5
    assert inl["share_over_limit"] == 0.25
    assert dnl["p50"] == pytest.approx(0.505)
    assert (dnl["largest"], dnl["worst_seed"], dnl["worst_code"]) == (1.2, 1004, 127)
    assert found["monotonic_share"] == 0.75
    assert found["samples"] == 4


def test_statistics_do_not_depend_on_order(limits):
    rows = [row(1001, 0.2, 0.3), row(1002, 0.45, 0.1, dnl_code=191), row(1003, 0.3, 0.25)]
    forward, backward = mc400.statistics(rows, limits), mc400.statistics(rows[::-1], limits)
    for figure in mc400.FIGURES:
        assert forward[figure].pop("mean") == pytest.approx(backward[figure].pop("mean"))
    assert forward == backward
    assert (forward["dnl_max_lsb"]["worst_seed"], forward["dnl_max_lsb"]["worst_code"]) == (1002, 191)
    assert forward["inl_max_lsb"]["worst_seed"] == 1001


@pytest.mark.parametrize("run_p99, agrees", [(0.3599, True), (0.3601, False), (0.2401, True), (0.2399, False)])
def test_agreement_bar_of_the_99th_percentiles(run_p99, agrees):
    figures, estimate, spread = {}, {}, {}
    for figure in mc400.FIGURES:
        figures[figure] = {"p99": run_p99}
        estimate[figure] = {"p99": 0.3}
        spread[figure] = {}
    found = mc400.comparison(figures, estimate, spread, spread, {figure: None for figure in mc400.FIGURES})
    assert all(entry["agrees"] == agrees for entry in found.values())


def test_worst_tie_takes_lowest_seed():
    rows = [row(1007, 0.3), row(1002, 0.3), row(1005, 0.1)]
    assert mc400.worst(rows, "dnl_max_lsb")["seed"] == 1002
    assert mc400.worst(rows[::-1], "dnl_max_lsb")["seed"] == 1002


def test_equal_figures_of_two_seeds_fail():
    rows = [row(1001, 0.2), row(1002, 0.3), dict(row(1001, 0.2), seed=1003)]
    with pytest.raises(mc400.MonteCarloError, match="seeds 1001 and 1003"):
        mc400.check_distinct(rows)


# samples file

def test_samples_file_reads_back(tmp_path):
    rows = [row(1002, 0.25, 0.125), row(1001, 0.5, 0.0625, dnl_code=63)]
    path = tmp_path / "samples.csv"
    mc400.write_samples(path, rows)
    assert mc400.read_samples(path) == sorted(rows, key=lambda entry: entry["seed"])


def test_missing_samples_file_fails(tmp_path):
    with pytest.raises(mc400.MonteCarloError, match="missing"):
        mc400.read_samples(tmp_path / "samples.csv")


@pytest.mark.parametrize("lines, message", [
    ([HEADER, "1001,0.2,127,0.1,64,1,57.4", "1002,abc,127,0.1,64,1,57.4"], "line 3: dnl_max_lsb 'abc'"),
    ([HEADER, "1001,0.2,127,0.1,64,1"], "line 2: 6 values where 7 belong"),
    ([HEADER, "1001,0.2,127.5,0.1,64,1,57.4"], "dnl_worst_code '127.5'"),
    ([HEADER, "1001,nan,127,0.1,64,1,57.4"], "not a finite number"),
    ([HEADER, "1001,-0.2,127,0.1,64,1,57.4"], "not a finite number"),
    ([HEADER, "1001,1.2,127,0.1,64,1,57.4"], "monotonic is 1 with a largest"),
    ([HEADER, "1001,0.2,127,0.1,64,1,57.4", "1001,0.3,127,0.1,64,1,57.4"], "seed 1001 is there twice"),
    (["seed,dnl,inl", "1001,0.2,0.1"], "header"),
    ([HEADER], "no samples"),
])
def test_garbled_samples_file_fails(tmp_path, lines, message):
    with pytest.raises(mc400.MonteCarloError, match=message):
        mc400.read_samples(samples_file(tmp_path, lines))


# decks and runs

def test_deck_has_seed_temperature_supply_and_extracted_cell(tmp_path, limits):
    bench = tmp_path / "tb_linearity.spice"
    bench.write_text(BENCH)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "r2r_dac8.spice").write_text(".subckt r2r_dac8 D0\n.ends\n")

    lines = mc400.deck(1234, limits, bench, extracted).splitlines()
    assert lines[0] == "** sch_path: tb_linearity.sch"
    assert ".option seed=1234 wnflag=1" in lines
    assert ".temp 27" in lines
    assert ".param vdd=3.3" in lines
    assert ".param MC_MM_SWITCH=1" in lines
    assert f".include {(extracted / 'r2r_dac8.spice').resolve()}" in lines
    device = next(index for index, line in enumerate(lines) if line.startswith("xdut"))
    assert lines.index(".param vdd=3.3") < device
    assert "show r : r" in lines

    # the nominal run has no seed and the mismatch switch off
    nominal = mc400.deck(None, limits, bench, extracted).splitlines()
    assert ".option wnflag=1" in nominal
    assert ".param MC_MM_SWITCH=0" in nominal
    assert not any(line.startswith(".option seed") for line in nominal)


def test_deck_without_extracted_netlist_fails(tmp_path, limits):
    bench = tmp_path / "tb_linearity.spice"
    bench.write_text(BENCH)
    with pytest.raises(mc400.MonteCarloError, match="make extract"):
        mc400.deck(1001, limits, bench, tmp_path / "extracted")


def test_failed_run_fails_after_the_others():
    called = []

    def runner(task):
        called.append(task["seed"])
        if task["seed"] == 1003:
            raise mc400.MonteCarloError("seed 1003 in seed_1003: ngspice exited with status 1")
        return row(task["seed"], 0.1)

    runs = {seed: {"seed": seed} for seed in range(1001, 1009)}
    with pytest.raises(mc400.MonteCarloError, match=r"1 of 8 runs failed:\n  seed 1003"):
        mc400.run_all(runs, 2, runner)
    assert sorted(called) == list(range(1001, 1009))


# numpy estimate and draws

def test_numpy_ladders_are_the_sizing_ones():
    draws = resistor.mismatch_draws(samples=50, seed=7)
    dnl, inl = mc400.numpy_ladders(2e-3, draws)
    assert np.array_equal(dnl, resistor.mismatch_dnl(2e-3, draws))
    assert inl.shape == (50,) and np.all(inl > 0)


def test_numpy_estimate_refuses_other_ladders(limits):
    sizing = {"sigma_unit": 1.1e-3, "samples": 100, "seed": 130,
              "tried": {"dnl_p95_lsb": 0.25, "dnl_p99_lsb": 0.9, "share_over_limit": 0.0}}
    with pytest.raises(mc400.MonteCarloError, match="not the sizing's ladders"):
        mc400.numpy_estimate(sizing, limits)


def test_read_sizing_needs_unit_width_estimate(tmp_path):
    with pytest.raises(mc400.MonteCarloError, match="make sizing"):
        mc400.read_sizing(tmp_path / "sizing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"resistor": {"width": 1.41}}')
    with pytest.raises(mc400.MonteCarloError, match="no unit-width estimate"):
        mc400.read_sizing(garbled)


def test_show_table_reads_units(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SHOW_LOG)
    assert mc400.show_table(log) == {"x21": {"rbody": 56516.5, "rhead": 211.222},
                                     "x22": {"rbody": 56616.5, "rhead": 218.102}}


@pytest.mark.parametrize("text", ["", SHOW_LOG.replace("218.102", ""),
                                  SHOW_LOG.replace("218.102", "218.102 3.0")])
def test_garbled_show_table_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(mc400.MonteCarloError):
        mc400.show_table(log)


# document

def test_recompute_paragraph(tmp_path):
    path = tmp_path / "recompute.md"
    with pytest.raises(mc400.MonteCarloError, match="missing"):
        mc400.recompute_paragraph(path)
    path.write_text("| table |\n\nlargest dnl_max_lsb difference: +0.00120 LSB at seed_1343\n")
    with pytest.raises(mc400.MonteCarloError, match="no summary"):
        mc400.recompute_paragraph(path)
    path.write_text("largest dnl_max_lsb difference: +0.00120 LSB at seed_1343\n"
                    "largest inl_max_lsb difference: -0.00100 LSB at seed_1002\n"
                    "largest output difference: 0.00200 LSB at seed_1100\n"
                    "399 of 400 runs agree\n")
    said = mc400.recompute_paragraph(path)
    assert "399 of 400 samples agree" in said and "+0.00120 LSB in the largest |DNL| (seed_1343)" in said
