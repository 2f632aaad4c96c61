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


def test_block_command_line_time(block):
    gds, sizing = block
    print("checking the command line on the assembled block and its time")
    start = time.perf_counter()
    finished = subprocess.run(
        [sys.executable, "-m", "lusgen.checks.layout", str(gds), "--sizing", str(sizing)],
        cwd=ROOT, capture_output=True, text=True,
    )
    elapsed = time.perf_counter() - start
    print(finished.stdout, finished.stderr, f"{elapsed:.2f} s")
    assert finished.returncode == 0
    assert finished.stdout.strip().splitlines()[-1] == "PASS"


LADDER_RING_BOX = "box (92.56,0;149.71,290.38) um"
STACK_LAYERS = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4")


@pytest.mark.parametrize(
    "gds, joined",
    [(BUILT_GDS, ["ok: 1 of 1 p-tap ring(s) joined to VSS through metal", "ok: no n-tap ring to join to VDD"]),
     (BUILT_BLOCK, ["ok: 18 of 18 p-tap ring(s) joined to VSS through metal",
                    "ok: 17 of 17 n-tap ring(s) joined to VDD through metal"])],
    ids=["ladder", "block"],
)
def test_built_rings_joined(built, gds, joined, capsys):
    _, sizing = built
    print(f"checking that every ring of {gds.name} is joined to its supply through metal")
    if not gds.is_file():
        pytest.fail(f"{gds} is missing, so run `make layout` first")
    status, output = run(gds, sizing, capsys)
    assert status == 0
    for line in joined:
        assert line in output
    assert "ring: " not in output


def ladder_ring(target):
    """The largest closed tap ring of the flattened top cell."""
    top = target.cell(target.top_cells()[0].name)
    tap = db.Region(top.begin_shapes_rec(target.find_layer(*kit.GDS["tap"]))).merged()
    return max((polygon for polygon in tap.each() if polygon.holes()), key=lambda polygon: polygon.bbox().area())


def ring_stacks(target):
    """Windows round the via stacks that the block's own top cell draws onto the ladder ring, bottom first."""
    top = target.cell("r2r_dac8")
    ring = db.Region(ladder_ring(target))
    cuts = top.shapes(target.find_layer(*kit.GDS["via1"]))
    boxes = [shape.bbox() for shape in cuts.each() if not ring.interacting(db.Region(shape.bbox())).is_empty()]
    return sorted((box.enlarged(1000, 1000) for box in boxes), key=lambda box: box.bottom)


def remove_stacks(target, windows):
    top = target.cell("r2r_dac8")
    removed = 0
    for name in STACK_LAYERS:
        shapes = top.shapes(target.find_layer(*kit.GDS[name]))
        inside = [shape for shape in shapes.each() if any(shape.bbox().inside(window) for window in windows)]
        for shape in inside:
            shapes.erase(shape)
            removed += 1
    return removed


def test_block_ring_joins_removed_fails(block, tmp_path, capsys):
    gds, sizing = block
    print("checking that the block fails with the via stacks from the ladder ring to VSS removed")
    target = load(gds)
    windows = ring_stacks(target)
    assert len(windows) == 2
    removed = remove_stacks(target, windows)
    print(f"removed {removed} shapes of the two stacks")
    assert removed == 2 * len(STACK_LAYERS)
    path = tmp_path / "r2r_dac8.gds"
    target.write(str(path))
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert (f"ring: the p-tap ring at {LADDER_RING_BOX} has no contact and via path to a VSS label of cell r2r_dac8, "
            "so it reaches the VSS pin only through the substrate or not at all") in output
    assert output.count("ring: ") == 1
    assert "ok: 29 resistor bodies inside" in output
    assert output.count("dummies on VSS\n") == 2
    assert "ok: 17 of 17 n-tap ring(s) joined to VDD through metal" in output
    assert output.strip().splitlines()[-1] == "FAIL"


# the bottom stack goes, so the top one alone joins the ring and a cut in its metal 5 strap opens it
@pytest.mark.parametrize("gap, status", [(None, 0), (0, 0), (1, 1)], ids=["whole", "abutting", "one_unit_apart"])
def test_block_strap_gap(block, tmp_path, capsys, gap, status):
    gds, sizing = block
    state = "uncut" if gap is None else f"cut with a gap of {gap} database units"
    print(f"checking the block with one ring join left and its metal 5 strap {state}")
    target = load(gds)
    windows = ring_stacks(target)
    assert remove_stacks(target, windows[:1]) == len(STACK_LAYERS)

    # split the strap that runs into the remaining stack
    if gap is not None:
        shapes = target.cell("r2r_dac8").shapes(target.find_layer(*kit.GDS["metal5"]))
        centre = windows[1].center()
        strap = [shape for shape in shapes.each() if shape.bbox().contains(centre)]
        assert len(strap) == 1
        box = strap[0].bbox()
        cut = (box.left + box.right) // 2
        shapes.erase(strap[0])
        shapes.insert(db.Box(box.left, box.bottom, cut, box.top))
        shapes.insert(db.Box(cut + gap, box.bottom, box.right, box.top))
        print(f"strap {box.to_dtype(target.dbu)} um split at x = {cut * target.dbu:.3f} um")
    path = tmp_path / "r2r_dac8.gds"
    target.write(str(path))
    result, output = run(path, sizing, capsys)
    assert result == status
    if status == 0:
        assert "ok: 18 of 18 p-tap ring(s) joined to VSS through metal" in output
    else:
        assert f"ring: the p-tap ring at {LADDER_RING_BOX}" in output and "only through the substrate" in output


def test_block_without_own_label_fails(block, tmp_path, capsys):
    gds, sizing = block
    print("checking that the block fails once its own VSS label is gone, the subcells' labels kept")
    target = load(gds)
    top = target.cell("r2r_dac8")
    erased = 0
    for metal in layout.PIN_METALS:
        for name in (f"{metal}_label", f"{metal}_pin", metal):
            index = target.find_layer(*kit.GDS[name])
            if index is None:
                continue
            shapes = top.shapes(index)
            for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "VSS"]:
                shapes.erase(shape)
                erased += 1
    print(f"erased {erased} VSS text(s) of r2r_dac8")
    assert erased == 1
    path = tmp_path / "r2r_dac8.gds"
    target.write(str(path))
    status, output = run(path, sizing, capsys)
    assert status == 1
    assert "ring: cell r2r_dac8 has no VSS label of its own on li or metal 1 to 5, so its 18 p-tap ring(s)" in output
    assert "ok: 17 of 17 n-tap ring(s) joined to VDD through metal" in output


def small_ring(path, tap="p", bridge="li", label="VSS", label_layer="metal1_label", label_cell="top", implant=True):
    """A 10 um tap ring whose li runs out to a pin of metal 1 through li, poly or nothing."""
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell("ring_test")
    part = target.create_cell("ring_part")
    top.insert(db.CellInstArray(part.cell_index(), db.Trans()))

    def draw(name, box, cell=top):
        cell.shapes(target.layer(*kit.GDS[name])).insert(box)

    # tap ring and its implant
    for side in (db.DBox(0, 0, 10, 1), db.DBox(0, 9, 10, 10), db.DBox(0, 1, 1, 9), db.DBox(9, 1, 10, 9)):
        draw("tap", side)
    if implant:
        draw("psdm" if tap == "p" else "nsdm", db.DBox(-0.2, -0.2, 10.2, 10.2))
    if tap == "n":
        draw("nwell", db.DBox(-0.5, -0.5, 10.5, 10.5))

    # ring contact and li, reaching out to the left
    draw("licon", db.DBox(0.4, 4.9, 0.57, 5.07))
    draw("li", db.DBox(-1.5, 4, 1, 6))

    # pin li, mcon and metal 1
    draw("li", db.DBox(-6, 4, -3.2, 6))
    draw("mcon", db.DBox(-5.5, 4.9, -5.33, 5.07))
    draw("metal1", db.DBox(-6, 4, -4.8, 6))
    if bridge == "li":
        draw("li", db.DBox(-3.2, 4.6, -1.5, 5.4))
    elif bridge == "poly":
        draw("poly", db.DBox(-4, 4.6, -0.8, 5.4))
        draw("licon", db.DBox(-1.3, 4.9, -1.13, 5.07))
        draw("licon", db.DBox(-3.9, 4.9, -3.73, 5.07))

    # pin label
    if label is not None:
        cell = top if label_cell == "top" else part
        cell.shapes(target.layer(*kit.GDS[label_layer])).insert(db.Text(label, db.DTrans(-5.4, 5.0).to_itype(0.001)))
    target.write(str(path))
    return path


def join(path, capsys):
    target, cell = layout.read_layout(path)
    item = layout.check_ring_join(layout.Shapes(target, cell))
    for line in item.lines:
        print(line)
    output = capsys.readouterr().out
    print(output)
    return item.passed, output


@pytest.mark.parametrize("bridge, passed", [("li", True), ("poly", False), (None, False)])
def test_small_ring_bridge(tmp_path, capsys, bridge, passed):
    print(f"checking a p-tap ring whose li reaches its VSS pin through {bridge or 'nothing'}")
    path = small_ring(tmp_path / "ring_test.gds", bridge=bridge)
    result, output = join(path, capsys)
    assert result is passed
    if passed:
        assert "ok: 1 of 1 p-tap ring(s) joined to VSS through metal" in output
    else:
        assert ("ring: the p-tap ring at box (0,0;10,10) um has no contact and via path to a VSS label of cell "
                "ring_test, so it reaches the VSS pin only through the substrate or not at all") in output


@pytest.mark.parametrize("label, passed", [("VDD", True), ("VSS", False)])
def test_small_ntap_ring(tmp_path, capsys, label, passed):
    print(f"checking an n-tap ring whose metal carries the {label} label")
    path = small_ring(tmp_path / "ring_test.gds", tap="n", label=label)

    # a VDD label on metal 1 of its own, away from the ring
    target = load(path)
    top = target.cell("ring_test")
    top.shapes(target.layer(*kit.GDS["metal1"])).insert(db.DBox(20, 0, 22, 2))
    if label != "VDD":
        top.shapes(target.layer(*kit.GDS["metal1_label"])).insert(db.Text("VDD", db.Trans(21000, 1000)))
    target.write(str(path))
    result, output = join(path, capsys)
    assert result is passed
    if passed:
        assert "ok: 1 of 1 n-tap ring(s) joined to VDD through metal" in output
    else:
        assert ("ring: the n-tap ring at box (0,0;10,10) um has no contact and via path to a VDD label of cell "
                "ring_test, so it reaches the VDD pin only through the well or substrate or not at all") in output
    assert "ok: no p-tap ring to join to VSS" in output


def test_small_ring_label_in_subcell_fails(tmp_path, capsys):
    print("checking that a VSS label inside a subcell does not join the top cell's ring")
    path = small_ring(tmp_path / "ring_test.gds", label_cell="part")
    result, output = join(path, capsys)
    assert result is False
    assert "ring: cell ring_test has no VSS label of its own on li or metal 1 to 5" in output


def test_small_ring_without_label_fails(tmp_path, capsys):
    print("checking that a top cell with no VSS label fails")
    path = small_ring(tmp_path / "ring_test.gds", label=None)
    result, output = join(path, capsys)
    assert result is False
    assert "ring: cell ring_test has no VSS label of its own" in output


@pytest.mark.parametrize("label_layer, passed", [("metal1_label", True), ("metal1_pin", True), ("metal2_label", False)])
def test_small_ring_label_metal(tmp_path, capsys, label_layer, passed):
    print(f"checking a VSS label on {label_layer} over the joined metal 1")
    path = small_ring(tmp_path / "ring_test.gds", label_layer=label_layer)
    result, output = join(path, capsys)
    assert result is passed
    if not passed:
        assert "note: none of the 1 VSS label(s) of cell ring_test sits on a shape of its metal" in output
        assert "ring: the p-tap ring at box (0,0;10,10) um" in output


def test_small_ring_without_implant_fails(tmp_path, capsys):
    print("checking that a tap ring under no implant and out of nwell fails")
    path = small_ring(tmp_path / "ring_test.gds", implant=False)
    result, output = join(path, capsys)
    assert result is False
    assert "ring: the tap ring at box (0,0;10,10) um is under neither psdm nor nsdm" in output
