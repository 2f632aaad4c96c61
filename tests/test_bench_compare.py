"""Benches against the hand models"""

from pathlib import Path

import numpy as np
import pytest

from lusgen.checks import bench_compare as compare

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sizing.json"


def ideal(codes=256, vdd=3.0):
    return np.arange(codes) * vdd / codes


def test_code_difference_just_past_the_limit():
    print("checking OUT differences of 0.049 and 0.051 LSB, at two codes in both orders")
    bench = ideal()
    step = float((bench[-1] - bench[0]) / 255)
    for first, second, worst_code, agrees in ((0.049, 0.02, 40, True), (0.02, 0.051, 200, False),
                                               (0.051, 0.02, 40, False), (0.02, 0.049, 200, True)):
        model = bench.copy()
        model[40] -= first * step
        model[200] += second * step
        result = compare.compare_codes(bench, model)
        print(f"  {first} at 40, {second} at 200: {result['worst_lsb']:+.4f} LSB at code "
              f"{result['worst_code']}")
        assert result["worst_code"] == worst_code and result["agrees"] == agrees


def test_shapes_must_agree():
    print("checking that transfers of different lengths are refused")
    with pytest.raises(compare.CompareError, match="cannot be compared"):
        compare.compare_codes(ideal(), ideal()[:128])


def test_settling_just_past_the_limit():
    print("checking settling estimates 19.9 % and 20.1 % off the bench, both ways")
    assert compare.compare_settling(1.0, 1.199)["agrees"]
    assert not compare.compare_settling(1.0, 1.201)["agrees"]
    assert compare.compare_settling(1.0, 0.801)["agrees"]
    assert not compare.compare_settling(1.0, 0.799)["agrees"]
    with pytest.raises(compare.CompareError):
        compare.compare_settling(0.0, 1.0)


def test_missing_inputs_fail(tmp_path, capsys):
    print("checking that a missing sizing, bench or cell netlist fails the command")
    status = compare.main(["--sizing", str(tmp_path / "none.json"), "--run-dir", str(tmp_path)])
    assert status == 1 and "missing" in capsys.readouterr().out
    with pytest.raises(compare.CompareError, match="missing"):
        compare.wrapper(tmp_path / "tb_linearity.spice", tmp_path)
    bench = tmp_path / "tb_linearity.spice"
    bench.write_text("** title\nxdut d0 r2r_dac8\n.end\n")
    with pytest.raises(compare.CompareError, match="r2r_dac8.spice is missing"):
        compare.wrapper(bench, tmp_path)
    garbled = tmp_path / "sizing.json"
    garbled.write_text("{ not json")
    with pytest.raises(compare.CompareError, match="garbled"):
        compare.read_sizing(garbled)


def test_grid_point_must_be_in_the_sizing():
    print("checking that a point the sizing never measured is refused")
    sizing = {"estimates": {"switch_measurement": {"points": []}, "settling": {"points": []}}}
    with pytest.raises(compare.CompareError, match="no switch measurement at tt"):
        compare.switch_point(sizing)
    with pytest.raises(compare.CompareError, match="no settling estimate at tt"):
        compare.settling_estimate(sizing)


def test_benches_against_the_models(tmp_path, capsys):
    print("running the linearity and settling benches at tt against the nodal solve and the sizing")
    if not (ROOT / "build" / "benches" / "tb_linearity.spice").is_file() or not SIZING.is_file():
        pytest.fail("build/benches or build/sizing.json is missing, so run make all first")
    status = compare.main(["--sizing", str(SIZING), "--spice", str(ROOT / "build" / "spice"),
                           "--benches", str(ROOT / "build" / "benches"), "--run-dir", str(tmp_path)])
    output = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + output)
    assert status == 0 and output.strip().endswith("PASS")


def test_figures_just_past_their_limit():
    print("checking DNL figures 0.029 and 0.031 LSB apart, each transfer the larger in turn")
    base = ideal()
    step = float((base[-1] - base[0]) / 255)
    for gap, agrees in ((0.029, True), (0.031, False)):
        wider = base.copy()
        wider[100:] += (0.1 + gap) * step
        narrower = base.copy()
        narrower[100:] += 0.1 * step
        for first, second in ((wider, narrower), (narrower, wider)):
            rows = {row["figure"]: row for row in compare.compare_figures(first, second)}
            print(f"  gap {gap}: bench {rows['dnl_max_lsb']['bench']:.4f}, nodal {rows['dnl_max_lsb']['model']:.4f}")
            assert rows["dnl_max_lsb"]["agrees"] == agrees
