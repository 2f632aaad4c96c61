"""VREF/3 ladder property check"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from lusgen import kit, spice
from lusgen.checks import vref_third

from cli_output import run_main

ROOT = Path(__file__).resolve().parents[1]
GENERATED = ROOT / "build" / "spice" / "r2r_ladder8.spice"
EXTRACTED = ROOT / "build" / "extracted" / "r2r_ladder8.spice"
GARBLED = ROOT / "tests" / "cases" / "vref_third_garbled.spice"
UNIT_LENGTH = 245.0
ROW = re.compile(r"\s*(\d+)\s+(\S+)\s+([+-]\d+\.\d+)\s+([+-]\d+\.\d+)\s+(\S+)\s+(\S+)\s+(pass|FAIL)$")


def say(capsys, text):
    with capsys.disabled():
        print(f"\n{text}")


def generated():
    if not GENERATED.is_file():
        pytest.fail(f"{GENERATED} is missing; run python3 -m lusgen.build first")
    return GENERATED


def run_cli(capsys, *argv):
    return run_main(capsys, vref_third.main, *argv)


def rows(output):
    table = {}
    for line in output.splitlines():
        match = ROW.match(line)
        if match:
            bit, net, spice_pct, numpy_pct, _, _, verdict = match.groups()
            table[int(bit)] = (net, float(spice_pct), float(numpy_pct), verdict)
    return table


def copy_with_lengths(source, target, pick, length):
    """Copy the netlist, setting l on every unit whose two ends satisfy pick."""
    changed = 0
    lines = []
    for line in source.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("XR") and pick(tokens[1].upper(), tokens[2].upper()):
            line = re.sub(r"\bl=\S+", f"l={length!r}", line)
            changed += 1
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return changed


def test_generated_netlist_passes(capsys, tmp_path):
    say(capsys, "checking the generated ladder at 0.01 %, ngspice and numpy, every bit")
    code, output = run_cli(capsys, generated(), "--limit-pct", 0.01, "--run-dir", tmp_path / "run")
    table = rows(output)
    assert sorted(table) == list(range(8))
    for bit, (net, spice_pct, numpy_pct, verdict) in table.items():
        assert net == ("OUT" if bit == 7 else f"A{bit}")
        assert abs(spice_pct) < 1e-4 and abs(numpy_pct) < 1e-4
        assert verdict == "pass"
    assert output.splitlines()[-1] == "PASS"
    assert code == 0


def test_extracted_netlist_passes(capsys, tmp_path):
    say(capsys, "checking the extracted ladder at 0.05 %, worst piece of every net")
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    code, output = run_cli(capsys, EXTRACTED, "--limit-pct", 0.05, "--run-dir", tmp_path / "run")
    table = rows(output)
    assert sorted(table) == list(range(8))
    for bit, (_, spice_pct, numpy_pct, verdict) in table.items():
        assert abs(spice_pct - numpy_pct) < 1e-3, f"bit {bit}: the solvers disagree"
        assert verdict == "pass"
    assert output.splitlines()[-1] == "PASS"
    assert code == 0


def test_long_msb_leg_fails_at_bit_7(capsys, tmp_path):
    say(capsys, "checking that both MSB leg units 0.40 % long fail at bit 7")
    netlist = tmp_path / "msb_long.spice"
    long_length = UNIT_LENGTH * 1.004
    assert copy_with_lengths(generated(), netlist, lambda a, b: "M7" in (a, b), long_length) == 2
    code, output = run_cli(capsys, netlist, "--limit-pct", 0.01, "--run-dir", tmp_path / "run")

    # OUT sees R below and the long 2R leg above
    unit = kit.high_po_resistance(1.41, UNIT_LENGTH)
    long_unit = kit.high_po_resistance(1.41, long_length)
    expected = (unit / (unit + 2 * long_unit) * 3 - 1) * 100
    net, spice_pct, numpy_pct, verdict = rows(output)[7]
    say(capsys, f"bit 7 by hand {expected:+.6f} %, ngspice {spice_pct:+.6f} %, numpy {numpy_pct:+.6f} %")
    assert verdict == "FAIL"
    assert abs(numpy_pct - expected) < 2e-6
    assert abs(spice_pct - expected) < 1e-5
    assert "bit 7 fails" in output
    assert output.splitlines()[-1] == "FAIL"
    assert code == 1


def test_rung_at_2r_fails(capsys, tmp_path):
    say(capsys, "checking that the A3-A4 rung planted at 2R fails")
    netlist = tmp_path / "rung_2r.spice"
    assert copy_with_lengths(generated(), netlist, lambda a, b: {a, b} == {"A3", "A4"}, 2 * UNIT_LENGTH) == 1
    code, output = run_cli(capsys, netlist, "--limit-pct", 0.01, "--run-dir", tmp_path / "run")
    failed = [bit for bit, row in rows(output).items() if row[3] == "FAIL"]
    assert 3 in failed and 4 in failed
    assert output.splitlines()[-1] == "FAIL"
    assert code == 1


def test_verdict_at_the_limit(capsys):
    say(capsys, "checking the verdict just inside and just past the limit, both signs")
    for limit in (0.01, 0.05):
        assert vref_third.within_limit(limit * 0.999, limit)
        assert vref_third.within_limit(-limit * 0.999, limit)
        assert not vref_third.within_limit(limit * 1.001, limit)
        assert not vref_third.within_limit(-limit * 1.001, limit)
    with pytest.raises(vref_third.CheckError, match="nan"):
        vref_third.within_limit(float("nan"), 0.01)


def test_deviation_of_a_third(capsys):
    say(capsys, "checking the deviation figure against VREF/3 = 1.1 V")
    assert vref_third.deviation_pct(1.1) == pytest.approx(0.0, abs=1e-12)
    assert vref_third.deviation_pct(1.1011) == pytest.approx(0.1)
    assert vref_third.deviation_pct(1.0989) == pytest.approx(-0.1)


def test_worst_piece_in_both_orders(capsys):
    say(capsys, "checking that the worst piece wins whatever its order")
    assert vref_third.worst_piece({"a3__label12xt0": 0.02, "a3__label12xt1": 0.03}) == ("a3__label12xt1", 0.03)
    assert vref_third.worst_piece({"a3__label12xt1": 0.03, "a3__label12xt0": 0.02}) == ("a3__label12xt1", 0.03)
    assert vref_third.worst_piece({"out": 0.02, "out__label25xt0": -0.03}) == ("out__label25xt0", -0.03)
    assert vref_third.worst_piece({"out__label25xt0": -0.03, "out": 0.02}) == ("out__label25xt0", -0.03)
    with pytest.raises(vref_third.CheckError, match="nan"):
        vref_third.worst_piece({"a3": 0.01, "a3__label12xt0": float("nan")})


def test_pieces_of_a_net(capsys, tmp_path):
    say(capsys, "checking that the pieces of A1 leave out A10 and M1")
    netlist = tmp_path / "pieces.spice"
    netlist.write_text(
        "* pieces\n"
        ".subckt r2r_ladder8 P0 P1 P2 P3 P4 P5 P6 P7 PT OUT VSS\n"
        "X1 a1__label2xt0 m1 VSS sky130_fd_pr__res_high_po_1p41 l=245\n"
        "Rw1 a1 a1__label2xt0 12.5\n"
        "Rw2 a10 a1 1k\n"
        "Cw1 a1 VSS 1f\n"
        ".ends r2r_ladder8\n"
    )
    ladder = vref_third.read_ladder(netlist)
    assert ladder.pieces(1) == ["a1", "a1__label2xt0"]
    assert ladder.wires[1] == ("a10", "a1", 1000.0)


def test_spice_numbers(capsys):
    say(capsys, "checking SPICE numbers with scale suffixes")
    assert spice.spice_number("13.978") == 13.978
    assert spice.spice_number("1.23014e+07") == 1.23014e7
    assert spice.spice_number("57k") == 57e3
    assert spice.spice_number("1.5Meg") == 1.5e6
    assert spice.spice_number("2m") == 2e-3
    with pytest.raises(ValueError):
        spice.spice_number("2?5")


def test_missing_netlist_fails(capsys, tmp_path):
    say(capsys, "checking that a missing netlist fails from the command line")
    missing = tmp_path / "missing.spice"
    finished = subprocess.run(
        [sys.executable, "-m", "lusgen.checks.vref_third", str(missing), "--limit-pct", "0.01"],
        cwd=ROOT, capture_output=True, text=True,
    )
    say(capsys, finished.stdout.strip())
    assert finished.returncode != 0
    assert "does not exist" in finished.stdout
    assert finished.stdout.splitlines()[-1] == "FAIL"


def test_garbled_netlist_fails(capsys):
    say(capsys, "checking that a garbled line fails and is named")
    code, output = run_cli(capsys, GARBLED, "--limit-pct", 0.01)
    assert code != 0
    assert "vref_third_garbled.spice:6:" in output and "not understood" in output
    assert output.splitlines()[-1] == "FAIL"


def test_unknown_parameter_fails(capsys, tmp_path):
    say(capsys, "checking that a unit with an unknown parameter fails")
    netlist = tmp_path / "mult.spice"
    netlist.write_text(generated().read_text().replace("l=245\n", "l=245 mult=2\n", 1))
    code, output = run_cli(capsys, netlist, "--limit-pct", 0.01)
    assert code != 0 and "mult=2" in output


def test_netlist_without_the_subckt_fails(capsys):
    say(capsys, "checking that a netlist without the subckt fails")
    code, output = run_cli(capsys, generated(), "--limit-pct", 0.01, "--subckt", "nosuch")
    assert code != 0 and "no subckt nosuch" in output


def test_ngspice_missing_fails(capsys, tmp_path):
    say(capsys, "checking that a missing ngspice fails")
    code, output = run_cli(
        capsys, generated(), "--limit-pct", 0.01, "--run-dir", tmp_path / "run", "--ngspice", tmp_path / "nongspice"
    )
    assert code != 0 and "could not be started" in output


@pytest.mark.parametrize("status, message", [(3, "exited with status 3"), (0, "printed no value")])
def test_ngspice_crash_or_silence_fails(capsys, tmp_path, status, message):
    say(capsys, f"checking that an ngspice exiting {status} without values fails")
    fake = tmp_path / "fake_ngspice"
    fake.write_text(f"#!/bin/sh\nexit {status}\n")
    fake.chmod(0o755)
    code, output = run_cli(capsys, generated(), "--limit-pct", 0.01, "--run-dir", tmp_path / "run", "--ngspice", fake)
    assert code != 0 and message in output
    assert output.splitlines()[-1] == "FAIL"


def test_nan_from_ngspice_fails(capsys, tmp_path):
    say(capsys, "checking that a NaN written by ngspice fails")
    names = ["v(p3)", "v(xladder.a3)"]
    values = tmp_path / "bit3.txt"
    values.write_text(" scale v(p3) v(xladder.a3)\n 0.0 3.3 1.1\n")
    assert vref_third.read_values(values, names) == {"v(p3)": 3.3, "v(xladder.a3)": 1.1}
    values.write_text(" scale v(p3) v(xladder.a3)\n 0.0 3.3 nan\n")
    with pytest.raises(vref_third.CheckError, match="nan"):
        vref_third.read_values(values, names)


def test_zero_limit_fails(capsys):
    say(capsys, "checking that a limit of zero is refused")
    code, output = run_cli(capsys, generated(), "--limit-pct", 0)
    assert code != 0 and "not a positive number" in output
