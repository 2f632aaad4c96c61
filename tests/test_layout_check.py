"""Layout check of guard ring and end dummies"""

import json
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from lusgen import kit
from lusgen.checks import layout

ROOT = Path(__file__).resolve().parents[1]
BUILT_GDS = ROOT / "build" / "gds" / "r2r_ladder8.gds"
BUILT_SIZING = ROOT / "build" / "sizing.json"
TOP = "r2r_ladder8"
RING = "r2r_ladder8_ring"


@pytest.fixture
def built():
    if not BUILT_GDS.is_file():
        pytest.fail(f"{BUILT_GDS} is missing, so run `make layout` first")
    if not BUILT_SIZING.is_file():
        pytest.fail(f"{BUILT_SIZING} is missing, so run `make sizing` first")
    return BUILT_GDS, BUILT_SIZING


def run(gds, sizing, capsys, *extra):
    status = layout.main([str(gds), "--sizing", str(sizing), *extra])
    output = capsys.readouterr().out
    print(output)
    return status, output


def load(gds):
    target = db.Layout()
    target.read(str(gds))
    return target


def strip_instances(target):
    """Resistor instances of the top cell, sorted by x."""
    top = target.cell(TOP)
    found = [inst for inst in top.each_inst() if inst.cell.name.startswith("sky130_fd_pr__res_")]
    return sorted(found, key=lambda inst: inst.bbox().left)


def write_sizing(path, count=2, text=None):
    if text is None:
        data = json.loads(BUILT_SIZING.read_text())
        data["resistor"]["dummies_per_end"] = count
        text = json.dumps(data)
    path.write_text(text)
    return path


def without_strips(gds, tmp_path, picks, name):
    target = load(gds)
    instances = strip_instances(target)
    for pick in picks:
        instances[pick].delete()
    path = tmp_path / name
    target.write(str(path))
    return path


def test_built_layout_passes(built, capsys):
    gds, sizing = built
    print("checking that the built r2r_ladder8 passes both items")
    status, output = run(gds, sizing, capsys)
    assert status == 0
    assert "ok: 29 resistor bodies inside" in output
    assert output.count("dummies on VSS\n") == 2
    assert output.strip().splitlines()[-1] == "PASS"


def test_command_line_exit_status(built):
    gds, sizing = built
    print("checking the command line on the built layout and its time")
    start = time.perf_counter()
    finished = subprocess.run(
        [sys.executable, "-m", "lusgen.checks.layout", str(gds), "--sizing", str(sizing), "--cell", TOP],
        cwd=ROOT, capture_output=True, text=True,
    )
    elapsed = time.perf_counter() - start
    print(finished.stdout, finished.stderr, f"{elapsed:.2f} s")
    assert finished.returncode == 0
    assert finished.stdout.strip().splitlines()[-1] == "PASS"


@pytest.mark.parametrize("side, pick", [("left", 0), ("right", -1)])
def test_outer_dummy_missing_fails(built, tmp_path, capsys, side, pick):
    gds, sizing = built
    print(f"checking that the outermost dummy removed at the {side} end fails, one dummy still ending that side")
    path = without_strips(gds, tmp_path, [pick], f"layout_{side}_outer.gds")
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert f"end dummy: {side} end of row 1" in output and "has 1 dummy on VSS, expected 2" in output
    other = "right" if side == "left" else "left"
    assert f"ok: {other} end" in output
    assert "ok: 28 resistor bodies inside" in output
    assert output.strip().splitlines()[-1] == "FAIL"


@pytest.mark.parametrize("side, picks", [("left", [0, 1]), ("right", [-1, -2])])
def test_both_dummies_missing_fails(built, tmp_path, capsys, side, picks):
    gds, sizing = built
    print(f"checking that both dummies removed at the {side} end fail")
    path = without_strips(gds, tmp_path, picks, f"layout_{side}_both.gds")
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert f"end dummy: {side} end of row 1" in output and "has 0 dummies on VSS, expected 2" in output
    assert output.strip().splitlines()[-1] == "FAIL"


@pytest.mark.parametrize("count", [1, 3])
def test_configured_count_off_by_one_fails(built, tmp_path, capsys, count):
    gds, _ = built
    print(f"checking that {count} dummies per end in the sizing fails on a row built with 2")
    sizing = write_sizing(tmp_path / "sizing.json", count)
    status, output = run(gds, sizing, capsys)
    assert status == 1
    for side in ("left", "right"):
        assert f"end dummy: {side} end of row 1 (y 2.080 to 247.080 um, 29 strips) has 2 dummies on VSS, expected {count}" in output
    assert output.strip().splitlines()[-1] == "FAIL"


@pytest.mark.parametrize("key, value", [("width", 1.411), ("length", 244.999)])
def test_unit_size_just_off_fails(built, tmp_path, capsys, key, value):
    gds, _ = built
    print(f"checking that a sizing {key} of {value} um, one grid step off the strips, fails")
    data = json.loads(BUILT_SIZING.read_text())
    data["resistor"][key] = value
    sizing = write_sizing(tmp_path / "sizing.json", text=json.dumps(data))
    status, output = run(gds, sizing, capsys)
    assert status == 1
    assert "not the unit" in output
    assert "has 0 dummies on VSS, expected 2" in output


def test_one_long_strip_fails(built, tmp_path, capsys):
    gds, sizing = built
    print("checking that one unit drawn 10 nm longer than the others fails")
    target = load(gds)
    unit = strip_instances(target)[12]
    copy = target.cell(target.add_cell("long_unit"))
    copy.copy_shapes(unit.cell)
    marker = target.find_layer(*kit.GDS["poly_resistor_id"])
    shapes = copy.shapes(marker)
    for shape in list(shapes.each()):
        box = shape.box
        shape.box = db.Box(box.left, box.bottom, box.right, box.top + 10)
    unit.cell_index = copy.cell_index()
    path = tmp_path / "layout_long_strip.gds"
    target.write(str(path))
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert "end dummy: strip 13 of row 1" in output and "is 1.410 x 245.010 um, not the unit 1.410 x 245.000 um" in output
    assert output.count("dummies on VSS\n") == 2


def test_ring_removed_fails(built, tmp_path, capsys):
    gds, sizing = built
    print("checking that the row without its guard ring fails")
    target = load(gds)
    target.prune_cell(target.cell(RING).cell_index(), -1)
    path = tmp_path / "layout_no_ring.gds"
    target.write(str(path))
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert "guard ring: 29 of 29 resistor bodies lie in no hole of a closed p-tap ring" in output
    assert output.strip().splitlines()[-1] == "FAIL"


def test_open_ring_fails(built, tmp_path, capsys):
    gds, sizing = built
    print("checking that the ring with its right side removed fails")
    target = load(gds)
    ring = target.cell(RING)
    tap = target.find_layer(*kit.GDS["tap"])
    side = max((shape.box for shape in ring.shapes(tap).each()), key=lambda box: box.left)
    cut = side.left - side.width()

    # delete every shape of the right side column
    removed = 0
    for index in target.layer_indexes():
        shapes = ring.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.bbox().left >= cut]:
            shapes.erase(shape)
            removed += 1
    print(f"removed {removed} shapes right of x = {cut * target.dbu:.3f} um")
    path = tmp_path / "layout_open_ring.gds"
    target.write(str(path))
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert "guard ring: 29 of 29 resistor bodies lie in no hole of a closed p-tap ring" in output
    assert output.count("dummies on VSS\n") == 2


def test_ring_off_ground_fails(built, tmp_path, capsys):
    gds, sizing = built
    print("checking that the ring and the dummies fail once the VSS label is gone")
    target = load(gds)
    top = target.cell(TOP)
    for name in layout.LABEL_LAYERS:
        index = target.find_layer(*kit.GDS[name])
        if index is not None:
            shapes = top.shapes(index)
            for shape in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(shape)
    path = tmp_path / "layout_no_label.gds"
    target.write(str(path))
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert "has no metal 1 carrying the VSS label" in output
    assert "left end of row 1 (y 2.080 to 247.080 um, 29 strips) has 0 dummies" in output


def test_no_resistor_fails(built, tmp_path, capsys):
    gds, sizing = built
    print("checking that a cell without resistors fails")
    target = load(gds)
    for index in {inst.cell_index for inst in strip_instances(target)}:
        target.prune_cell(index, -1)
    path = tmp_path / "layout_no_resistor.gds"
    target.write(str(path))
    status, output = run(path, sizing, capsys)
    assert status == 2
    assert "holds no poly resistor body" in output
    assert output.strip().splitlines()[-1] == "FAIL"


def test_missing_cell_fails(built, capsys):
    gds, sizing = built
    print("checking that a cell name not in the GDS fails")
    status, output = run(gds, sizing, capsys, "--cell", "nocell")
    assert status == 2
    assert "has no cell nocell" in output


def test_missing_gds_fails(built, tmp_path, capsys):
    _, sizing = built
    print("checking that a missing GDS fails")
    status, output = run(tmp_path / "layout_none.gds", sizing, capsys)
    assert status == 2
    assert "does not exist" in output and "make layout" in output
    assert output.strip().splitlines()[-1] == "FAIL"


def test_garbled_gds_fails(built, tmp_path, capsys):
    _, sizing = built
    print("checking that a file that is not GDS fails")
    path = tmp_path / "layout_garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    status, output = run(path, sizing, capsys)
    assert status == 2
    assert "cannot be read" in output


def test_missing_sizing_fails(built, tmp_path, capsys):
    gds, _ = built
    print("checking that a missing sizing.json fails")
    status, output = run(gds, tmp_path / "sizing.json", capsys)
    assert status == 2
    assert "sizing file" in output and "does not exist" in output
    assert output.strip().splitlines()[-1] == "FAIL"


@pytest.mark.parametrize(
    "text, message",
    [
        ('{"bits": 8, "resistor": {"width": 1.41,', "not valid JSON"),
        ('{"bits": 8}', "no 'resistor' table"),
        ('{"resistor": {"width": 1.41, "length": 245.0}}', "the resistor table has no dummies_per_end"),
        ('{"resistor": {"width": 1.41, "length": 245.0, "dummies_per_end": "2"}}', "dummies_per_end '2'"),
        ('{"resistor": {"width": 1.41, "length": 245.0, "dummies_per_end": -1}}', "dummies_per_end -1"),
        ('{"resistor": {"width": 0, "length": 245.0, "dummies_per_end": 2}}', "resistor width 0"),
    ],
)
def test_garbled_sizing_fails(built, tmp_path, capsys, text, message):
    gds, _ = built
    print(f"checking that the sizing {text!r} fails with {message!r}")
    sizing = write_sizing(tmp_path / "sizing.json", text=text)
    status, output = run(gds, sizing, capsys)
    assert status == 2
    assert message in output
    assert output.strip().splitlines()[-1] == "FAIL"


BUILT_BLOCK = ROOT / "build" / "gds" / "r2r_dac8.gds"


@pytest.fixture
def block(built):
    if not BUILT_BLOCK.is_file():
        pytest.fail(f"{BUILT_BLOCK} is missing, so run `make layout` first")
    return BUILT_BLOCK, built[1]


def test_built_block_passes(block, capsys):
    gds, sizing = block
    print("checking that the assembled r2r_dac8 passes both items")
    status, output = run(gds, sizing, capsys)
    assert status == 0
    assert "cell r2r_dac8: 29 resistor bodies" in output
    assert "ok: 29 resistor bodies inside" in output
    assert output.count("dummies on VSS\n") == 2


# the block holds the ladder mirrored, so the ladder's first strip ends the block's row at the right
@pytest.mark.parametrize("pick, side", [(0, "right"), (-1, "left")])
def test_block_outer_dummy_missing_fails(block, tmp_path, capsys, pick, side):
    gds, sizing = block
    print(f"checking that the block fails with the outermost dummy removed at its {side} end")
    path = without_strips(gds, tmp_path, [pick], "r2r_dac8.gds")
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert f"end dummy: {side} end of row 1" in output and "has 1 dummy on VSS, expected 2" in output
    assert output.strip().splitlines()[-1] == "FAIL"


def test_block_ring_removed_fails(block, tmp_path, capsys):
    gds, sizing = block
    print("checking that the block fails with the ladder's guard ring removed")
    target = load(gds)
    target.prune_cell(target.cell(RING).cell_index(), -1)
    path = tmp_path / "r2r_dac8.gds"
    target.write(str(path))
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert "guard ring: 29 of 29 resistor bodies lie in no hole of a closed p-tap ring" in output
    assert output.strip().splitlines()[-1] == "FAIL"
