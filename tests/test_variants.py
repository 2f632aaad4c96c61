"""Size variants of the block generator"""

import json
from pathlib import Path

import pytest

from lusgen import kit
from lusgen.build import main as build_main
from lusgen.checks import variants as runner
from lusgen.checks.variants import Outcome, summary
from lusgen.sizing.resistor import choose_length
from lusgen.variants import TABLE, VariantError, ladder_name, read_table, variant_sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "variants"
SIZING = ROOT / "build" / "sizing.json"


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}", end="", flush=True)


@pytest.fixture
def base():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; run make sizing first")
    return json.loads(SIZING.read_text())


def entry_of(name):
    return next(entry for entry in read_table(TABLE) if entry["name"] == name)


# the table

def test_table_names(capsys):
    say(capsys, "reading the variant table")
    names = [entry["name"] for entry in read_table(TABLE)]
    assert names == ["r2r_dac8_w0p69", "r2r_dac8_w2p85", "r2r_dac8_xhigh", "r2r_dac6", "r2r_dac10",
                     "r2r_dac8_w0p35", "r2r_dac8_w5p73"]
    assert [ladder_name(name) for name in names] == [
        "r2r_ladder8_w0p69", "r2r_ladder8_w2p85", "r2r_ladder8_xhigh", "r2r_ladder6", "r2r_ladder10",
        "r2r_ladder8_w0p35", "r2r_ladder8_w5p73"]


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "is not valid TOML"),
    ("empty.toml", "holds no [[variant]]"),
    ("twice.toml", "variant r2r_dac8_a is listed twice"),
    ("bits_name.toml", "variant r2r_dac8_a has 6 bits, so its name must begin with r2r_dac6"),
    ("unknown_key.toml", "variant r2r_dac8_a: unknown keys ['colour']"),
    ("miss_check.toml", "listed miss of 'drc'"),
    ("miss_reason.toml", "the listed miss of vref_third gives no reason"),
    ("bad_name.toml", "variant name 'dac8' is not r2r_dacN or r2r_dacN_TAG"),
    ("missing.toml", "is missing"),
])
def test_bad_table_fails(capsys, case, message):
    say(capsys, f"checking that the variant table {case} is refused")
    with pytest.raises(VariantError, match=message.replace("[", r"\[").replace("]", r"\]")):
        read_table(CASES / case)


def test_off_kit_width_fails(capsys, base):
    say(capsys, "checking that a resistor width the kit does not draw is refused")
    entry = read_table(CASES / "off_kit_width.toml")[0]
    with pytest.raises(kit.KitError, match="not a kit width"):
        variant_sizing(base, entry)


# each variant's sizing

def test_unit_as_found(capsys, base):
    say(capsys, "checking that the 0.69 um variant keeps the unit with which it was found")
    resistor = variant_sizing(base, entry_of("r2r_dac8_w0p69"))["resistor"]
    assert (resistor["device"], resistor["width"], resistor["length"]) == ("res_high_po", 0.69, 120.0)
    assert resistor["dummies_per_end"] == base["resistor"]["dummies_per_end"]


def test_wide_unit_takes_the_length_rule(capsys, base):
    say(capsys, "checking the 2.85 um variant's length against the sizing's rule")
    resistor = variant_sizing(base, entry_of("r2r_dac8_w2p85"))["resistor"]
    assert resistor["length"] == choose_length(2.85) == 500.0
    assert resistor["unit_ohm_tt"] == pytest.approx(base["resistor"]["unit_ohm_tt"], rel=0.02)


@pytest.mark.parametrize("name, width, length", [("r2r_dac8_w0p35", 0.35, choose_length(0.35)),
                                                 ("r2r_dac8_w5p73", 5.73, 400.0)])
def test_narrowest_and_widest_units(capsys, base, name, width, length):
    say(capsys, f"checking the unit of {name}")
    resistor = variant_sizing(base, entry_of(name))["resistor"]
    assert (resistor["device"], resistor["width"], resistor["length"]) == ("res_high_po", width, length)


@pytest.mark.parametrize("case, message", [
    ("short_length.toml", "length 0.49 um is under the generator's least 0.5 um"),
    ("off_grid_length.toml", "length 400.005 um is off the 0.01 um drawing grid"),
    ("off_kit_width.toml", "not a kit width"),
])
def test_undrawable_unit_stops_the_build_before_it_writes(capsys, tmp_path, case, message):
    say(capsys, f"checking that lusgen.build refuses the table {case} and writes nothing")
    build = tmp_path / "build"
    with pytest.raises(SystemExit) as stopped:
        build_main(["--sizing", str(SIZING), "--build", str(build), "--variants", str(CASES / case)])
    assert message in str(stopped.value.code)
    assert not build.exists()


def test_xhigh_unit_has_the_same_resistance(capsys, base):
    say(capsys, "checking the res_xhigh_po variant's unit resistance against the sizing's")
    resistor = variant_sizing(base, entry_of("r2r_dac8_xhigh"))["resistor"]
    assert resistor["device"] == "res_xhigh_po" and resistor["width"] == base["resistor"]["width"]
    assert resistor["unit_ohm_tt"] == pytest.approx(base["resistor"]["unit_ohm_tt"], rel=1e-3)
    assert resistor["length"] == round(resistor["length"], 2)


@pytest.mark.parametrize("name, bits", [("r2r_dac6", 6), ("r2r_dac10", 10)])
def test_bit_count_rebuilds_the_switch_table(capsys, base, name, bits):
    say(capsys, f"checking the switch table of {name}")
    sizing = variant_sizing(base, entry_of(name))
    table = sizing["switch"]["bits"]
    assert sizing["bits"] == bits and len(table) == bits
    assert [entry["units"] for entry in table] == [2 ** bit for bit in range(bits)]
    shared = min(bits, base["bits"])
    assert table[:shared] == base["switch"]["bits"][:shared]
    assert sizing["resistor"] == base["resistor"] | {"unit_ohm_tt": sizing["resistor"]["unit_ohm_tt"],
                                                     "sigma_unit": sizing["resistor"]["sigma_unit"]}


# the runner's verdicts

@pytest.mark.parametrize("passed, miss, verdict, fails", [
    (True, "", "pass", False),
    (False, "", "fail", True),
    (False, "a reason", "miss", False),
    (True, "a reason", "listed miss passes", True),
])
def test_verdicts(capsys, passed, miss, verdict, fails):
    say(capsys, f"checking the verdict of a check that {'passes' if passed else 'fails'} "
                f"{'with' if miss else 'without'} a listed miss")
    outcome = Outcome("r2r_dac8_a", "vref_third", passed, miss)
    assert outcome.verdict == verdict
    assert outcome.fails_run is fails
    assert summary([outcome]).splitlines()[-1] == ("FAIL" if fails else "PASS")


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_one_failure_fails_the_run_in_either_order(capsys, order):
    say(capsys, f"checking a pass and a failure in the order {order}")
    outcomes = [Outcome(f"r2r_dac8_{number}", "layout", passed) for number, passed in enumerate(order)]
    text = summary(outcomes)
    assert text.splitlines()[-1] == "FAIL"
    assert "fail" in text.splitlines()[1 + order.index(False)]


def test_no_outcome_fails(capsys):
    say(capsys, "checking that a run of no variant fails")
    assert summary([]).splitlines()[-1] == "FAIL"


def test_runner_passes_each_check(capsys, tmp_path):
    say(capsys, "checking that the runner calls every check of every variant")
    table = tmp_path / "table.toml"
    table.write_text('[[variant]]\nname = "r2r_dac8_a"\n\n[[variant]]\nname = "r2r_dac6_b"\n'
                     '[variant.misses]\nlayout = "a reason"\n')
    called = []
    runs = {check: (lambda name, build, check=check: called.append((name, check)) or check != "layout")
            for check in ("layout", "vref_third")}
    outcomes = runner.check(table, tmp_path, runs)
    assert called == [("r2r_dac8_a", "layout"), ("r2r_dac8_a", "vref_third"),
                      ("r2r_dac6_b", "layout"), ("r2r_dac6_b", "vref_third")]
    assert [outcome.verdict for outcome in outcomes] == ["fail", "pass", "miss", "pass"]


def test_missing_build_fails(capsys, tmp_path):
    say(capsys, "checking that a variant with no GDS and no netlist fails both checks")
    assert runner.run_layout("r2r_dac8_w0p69", tmp_path) is False
    assert runner.run_vref_third("r2r_dac8_w0p69", tmp_path) is False
