"""Operating point of the switch bank"""

import pytest

from lusgen.checks import bank_op


def write_cells(folder, body="X1 LEG D VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2"):
    folder.mkdir(parents=True, exist_ok=True)
    for name in bank_op.cell_names():
        ports = " ".join(bank_op.TERM_PORTS if name == "sw_term" else bank_op.PORTS)
        (folder / f"{name}.spice").write_text(f"* {name}\n.subckt {name} {ports}\n{body}\n"
                                              f"X2 LEG D VREFH VDD\n+ sky130_fd_pr__pfet_g5v0d10v5 "
                                              f"w=3 l=0.5\n.ends\n")
    return folder


def test_transistors_counted_by_finger(tmp_path):
    print("checking that a device of nf fingers counts as nf transistors")
    _, count = bank_op.read_netlists(write_cells(tmp_path / "cells"))
    assert count == 9 * (2 + 1)


def test_missing_netlist_fails(tmp_path, capsys):
    print("checking that a missing cell netlist fails the measurement")
    folder = write_cells(tmp_path / "cells")
    (folder / "sw_bit5.spice").unlink()
    status = bank_op.main(["--schematic", str(folder), "--extracted", str(folder),
                           "--run-dir", str(tmp_path / "run")])
    output = capsys.readouterr().out
    assert status == 1 and "sw_bit5.spice is missing" in output and output.strip().endswith("FAIL")


def test_garbled_output_fails():
    print("checking that output without every leg voltage fails")
    good = "\n".join(f"v(leg{bit}) = 1.5" for bit in range(8)) + "\nv(legt) = 0.1\n"
    assert bank_op.parse(good)["v(legt)"] == pytest.approx(0.1)
    with pytest.raises(bank_op.BankError, match="no value of v\\(legt\\)"):
        bank_op.parse(good.replace("v(legt) = 0.1", ""))
    with pytest.raises(bank_op.BankError, match="not a number"):
        bank_op.parse(good.replace("v(leg3) = 1.5", "v(leg3) = nan%"))


def test_deck_sets_the_code():
    print("checking that the deck drives D7 high and the other bits low at code 128")
    text = bank_op.deck(["* cells"], vdd=3.3, code=128)
    assert "vd7 d7 0 3.3" in text and "vd0 d0 0 0" in text and ".option wnflag=1" in text


def test_core_outside_the_allowed_set_fails(tmp_path):
    print("checking that a core this process may not use fails the run")
    with pytest.raises(bank_op.BankError, match="cannot run on core"):
        bank_op.run("* deck\n.end\n", tmp_path, core=4096)
