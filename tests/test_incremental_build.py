"""Sizing run store and per-cell drawing

The sizing keeps each ngspice run under a key of what the run reads, so that a copy of the built
tree with a patched source resizes without running ngspice again, and make draws a cell again
only where its Magic script or a subcell changed. The last two tests patch a copy of the built
tree with a fault of the sign-off and run make in it, so they need `make layout` first.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lusgen.build import cell_rules
from lusgen.cell import Cell
from lusgen.files import write_text
from lusgen.sizing import runs
from lusgen.sizing.limits import SizingError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ["sizing.json", "sizing.stamp", "sizing.md", "sizing_runs", "netlists.stamp", "layout.stamp", "mag", "gds",
         "spice", "generated", "opamp5v.sizing.json", "osdi", "lef"]
MAKE_TIMEOUT = 900


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in that counts its runs and prints the deck's first line."""
    counter = tmp_path / "count"
    counter.write_text("")
    program = tmp_path / "ngspice"
    program.write_text(f"#!/bin/sh\necho run >> '{counter}'\nhead -1 \"$2\"\necho 'value = 1.5'\n")
    program.chmod(0o755)
    monkeypatch.setenv("NGSPICE", str(program))
    monkeypatch.setattr(runs, "finished_runs", {})
    runs.keep_runs_in(tmp_path / "store")
    yield lambda: len(counter.read_text().split())
    runs.keep_runs_in(None)


def forget_this_process():
    runs.finished_runs.clear()


def test_unchanged_deck_comes_from_the_store(fake_ngspice, tmp_path):
    print("checking that a second sizing takes an unchanged deck from the store")
    first = runs.run_decks({"probe": "* probe deck\n.end\n"})
    assert fake_ngspice() == 1
    forget_this_process()
    second = runs.run_decks({"probe": "* probe deck\n.end\n"})
    assert fake_ngspice() == 1
    assert second["probe"]["output"] == first["probe"]["output"]
    assert "* probe deck" in second["probe"]["output"]


def test_changed_deck_runs_again(fake_ngspice):
    print("checking that a deck changed by one character runs again")
    runs.run_decks({"probe": "* probe deck\n.end\n"})
    forget_this_process()
    runs.run_decks({"probe": "* probe deck 2\n.end\n"})
    assert fake_ngspice() == 2


def test_changed_included_file_runs_again(fake_ngspice, tmp_path):
    print("checking that a deck runs again when a file on its .include line changes")
    model = tmp_path / "model.spice"
    model.write_text("* one\n")
    deck = f"* probe\n.include {model}\n.end\n"
    runs.run_decks({"probe": deck})
    forget_this_process()
    model.write_text("* one, changed\n")
    runs.run_decks({"probe": deck})
    assert fake_ngspice() == 2


def test_garbled_store_entry_runs_again(fake_ngspice, tmp_path):
    print("checking that a store entry cut short is run again and written whole")
    runs.run_decks({"probe": "* probe deck\n.end\n"})
    entry, = (tmp_path / "store").glob("*.json")
    entry.write_text('{"output": "* probe')
    forget_this_process()
    again = runs.run_decks({"probe": "* probe deck\n.end\n"})
    assert fake_ngspice() == 2
    assert json.loads(entry.read_text())["output"] == again["probe"]["output"]


def test_store_entry_of_wrong_shape_runs_again(fake_ngspice, tmp_path):
    print("checking that a store entry without its files runs again")
    runs.run_decks({"probe": "* probe deck\n.end\n"})
    entry, = (tmp_path / "store").glob("*.json")
    entry.write_text(json.dumps({"output": "value = 9", "seconds": 1.0}))
    forget_this_process()
    again = runs.run_decks({"probe": "* probe deck\n.end\n"})
    assert fake_ngspice() == 2
    assert "value = 9" not in again["probe"]["output"]


def test_kept_run_folder_always_runs(fake_ngspice, tmp_path):
    print("checking that a run whose folder is to be kept runs even when stored")
    runs.run_decks({"probe": "* probe deck\n.end\n"})
    forget_this_process()
    runs.run_decks({"probe": "* probe deck\n.end\n"}, work=tmp_path / "kept")
    assert fake_ngspice() == 2
    assert (tmp_path / "kept" / "probe" / "deck.log").is_file()


def test_failed_run_is_not_stored(tmp_path, monkeypatch):
    print("checking that a run that exits non-zero is not stored")
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\necho broken\nexit 3\n")
    program.chmod(0o755)
    monkeypatch.setenv("NGSPICE", str(program))
    monkeypatch.setattr(runs, "finished_runs", {})
    runs.keep_runs_in(tmp_path / "store")
    try:
        with pytest.raises(SizingError):
            runs.run_decks({"probe": "* probe deck\n.end\n"})
    finally:
        runs.keep_runs_in(None)
    assert not list((tmp_path / "store").glob("*.json"))


def test_write_text_leaves_an_equal_file(tmp_path):
    print("checking that an unchanged view keeps its time and a changed one is written")
    path = tmp_path / "cell.tcl"
    assert write_text(path, "box 0 0 1 1\n")
    os.utime(path, ns=(1_000_000_000, 1_000_000_000))
    assert not write_text(path, "box 0 0 1 1\n")
    assert path.stat().st_mtime_ns == 1_000_000_000
    assert write_text(path, "box 0 0 1 2\n")
    assert path.read_text() == "box 0 0 1 2\n"


def test_rules_draw_subcells_first():
    print("checking the make rules of a parent with two subcells")
    one, two = Cell("leaf_a", ["A"], "test"), Cell("leaf_b", ["B"], "test")
    parent = Cell("parent", ["A", "B"], "test")
    parent.place(two)
    parent.place(one, 5.0, 0.0)
    text = cell_rules([one, two, parent], "DRAWN_CELLS")
    print(text)
    assert "DRAWN_CELLS := leaf_a leaf_b parent" in text
    assert "build/gds/parent.gds: build/gds/leaf_a.gds build/gds/leaf_b.gds" in text
    assert not re.search(r"^build/gds/leaf_a\.gds:", text, re.MULTILINE)


def built_copy(tmp_path):
    """The tracked sources and the built layout, sizing and views, with their times kept."""
    missing = [name for name in BUILT if not (ROOT / "build" / name).exists()]
    if missing:
        pytest.fail(f"build/{missing[0]} is missing; run make layout views first")
    copy = tmp_path / "tree"
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in tracked.stdout.split("\0"):
        if name and (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    (copy / "build").mkdir()
    for name in BUILT:
        source = ROOT / "build" / name
        if source.is_dir():
            shutil.copytree(source, copy / "build" / name, ignore=shutil.ignore_patterns("*.log", "*.ext"))
        else:
            shutil.copy2(source, copy / "build" / name)
    (copy / ".venv").symlink_to(Path(sys.executable).resolve().parent.parent)
    output = make_in(copy, "layout", "views")
    if re.search(r"^(magic: |openvaf |ngspice .*: [0-9.]+ s$)|lusgen\.(sizing|build)", output, re.MULTILINE):
        pytest.fail(f"the built tree is older than its sources; run make layout views first:\n{output[-2000:]}")
    return copy


def make_in(copy, *goals):
    done = subprocess.run(["make", *goals, f"PYTHON={sys.executable}"], cwd=copy, capture_output=True, text=True,
                          timeout=MAKE_TIMEOUT, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        pytest.fail(f"make {' '.join(goals)} failed in the copy:\n{output[-3000:]}")
    return output


def patched(copy, fault):
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_ladder_fault_redraws_its_cells_alone(tmp_path):
    print("patching a copy with msb_2r_missized and running make layout")
    copy = built_copy(tmp_path)
    patched(copy, "msb_2r_missized")
    output = make_in(copy, "layout")
    drawn = set(re.findall(r"^magic: (\S+)$", output, re.MULTILINE))
    simulated = re.findall(r"^ngspice (\S+): [0-9.]+ s$", output, re.MULTILINE)
    print(f"drawn: {sorted(drawn)}; ngspice runs: {simulated}")
    assert drawn == {"r2r_ladder8", "r2r_dac8", "r2r_dac8_rc"}
    assert simulated == []
    assert "taken from the run store" in output


def test_model_fault_rebuilds_the_model_alone(tmp_path):
    print("patching a copy with model_pole_halved and running make views")
    copy = built_copy(tmp_path)
    patched(copy, "model_pole_halved")
    output = make_in(copy, "views")
    print(output)
    assert "openvaf" in output
    assert not re.search(r"^(magic|ngspice) ", output, re.MULTILINE)
    assert "lusgen.sizing" not in output and "lusgen.build" not in output
