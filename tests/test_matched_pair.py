"""Matched pair primitive"""

import os
import re
import statistics

import pytest

from lusgen import kit
from lusgen.primitives.matched_pair import (VTH_MISMATCH, matched_pair, offset_sigma_mv,
                                            pair_nfet5)
from lusgen.spice import run_batch

PORTS = ["A_D", "A_G", "B_D", "B_G", "S", "VSS"]
SAMPLES = 30
# 30 samples estimate a sigma to 1/sqrt(2 x 29) = 13 %, so 35 % is about 2.7 of those and
# still fails a factor of 2 either way
TOLERANCE = 0.35


def instances(cell):
    """Name, nets, model and fields of each device line, in netlist order."""
    found = []
    for line in cell.devices:
        tokens = line.split()
        found.append((tokens[0], tokens[1:5], tokens[5], dict(t.split("=") for t in tokens[6:])))
    return found



def test_netlist_of_pair_nfet5():
    print("checking the ten unit instances of pair_nfet5: dummy, ABBAABBA, dummy")
    cell = pair_nfet5()
    assert cell.ports == PORTS
    found = instances(cell)
    assert [name for name, _, _, _ in found] == [
        "XDL1", "XA1", "XB1", "XB2", "XA2", "XA3", "XB3", "XB4", "XA4", "XDR1"]
    for name, nets, model, fields in found:
        assert model == kit.NFET_5V, name
        assert fields == {"w": "4", "l": "1"}, name
    for line in cell.devices:
        assert " m=" not in line and "mult" not in line, line

    # four units of each device between its own drain and gate and the common source
    for side in "AB":
        units = [nets for name, nets, _, _ in found if name.startswith(f"X{side}")]
        assert units == [[f"{side}_D", f"{side}_G", "S", "VSS"]] * 4, side

    # dummies wholly on the rail
    dummies = [nets for name, nets, _, _ in found if name.startswith("XD")]
    assert dummies == [["VSS"] * 4] * 2


def test_row_is_common_centroid():
    print("checking that A and B share a centroid along the row and that dummies close it")
    for fingers, dummies in ((2, 0), (4, 1), (6, 2)):
        cell = matched_pair("pair", fingers=fingers, dummies=dummies)
        origin = cell.placements()
        names = [name for name, _ in sorted(origin.items(), key=lambda item: item[1][0])]
        active = [name[0] for name in names if not name.startswith("D")]
        assert "".join(active) == "ABBA" * (fingers // 2), names
        assert all(name.startswith("DL") for name in names[:dummies]), names
        assert all(name.startswith("DR") for name in names[len(names) - dummies:]), names
        assert len({round(y, 6) for _, y in origin.values()}) == 1
        centroid = {side: statistics.mean(x for name, (x, _) in origin.items()
                                          if name.startswith(side))
                    for side in "AB"}
        print(f"  {fingers} units, {dummies} dummies: centroid A {centroid['A']:.3f} um, "
              f"B {centroid['B']:.3f} um")
        assert centroid["A"] == pytest.approx(centroid["B"], abs=1e-9)


def test_units_drawn_with_the_generator():
    print("checking that each unit is one generator finger of the unit size, pads up")
    script = pair_nfet5().magic_script()
    drafts = [line for line in script.splitlines() if "magic::gencell" in line]
    assert len(drafts) == 10
    for line in drafts:
        tokens = line.split()
        assert tokens[1] == f"sky130::{kit.NFET_5V}", line
        parameters = dict(zip(tokens[3::2], tokens[4::2]))
        assert parameters == {"w": "4", "l": "1", "nf": "1", "guard": "0", "full_metal": "1",
                              "topc": "1", "botc": "0"}, line


def test_pfet_pair_in_its_well():
    print("checking that a pfet pair has VDD for its body, dummies and n-tap ring")
    cell = matched_pair("pair_p", "pfet", w=2.0, l=0.5, fingers=2, dummies=1)
    assert cell.ports == ["A_D", "A_G", "B_D", "B_G", "S", "VDD"]
    found = instances(cell)
    assert all(model == kit.PFET_5V for _, _, model, _ in found)
    assert [nets[3] for _, nets, _, _ in found] == ["VDD"] * 6
    assert [nets for name, nets, _, _ in found if name.startswith("XD")] == [["VDD"] * 4] * 2
    ring = cell.subcells[0]
    assert ring.ports == ["VDD"]
    assert "paint nwell" in ring.magic_script()


def test_bounds_and_pins():
    print("checking the pins: gates on metal 2 at the left, source and drains at the right")
    for cell in (pair_nfet5(), matched_pair("pair", "pfet", fingers=2, dummies=0)):
        body = cell.ports[-1]
        assert set(cell.pins) == set(cell.ports)
        x0, y0, x1, y1 = cell.bounds
        assert x0 < x1 and y0 < y1
        for net, (layer, a0, b0, a1, b1) in cell.pins.items():
            assert x0 <= a0 < a1 <= x1 and y0 <= b0 < b1 <= y1, (cell.name, net)
        for net in ("A_G", "B_G"):
            assert cell.pins[net][0] == "metal2" and cell.pins[net][1] == x0, (cell.name, net)
        for net in ("S", "A_D", "B_D"):
            assert cell.pins[net][0] == "metal2" and cell.pins[net][3] == x1, (cell.name, net)
        assert cell.pins[body][0] == "metal1"

        # every port labelled in the top cell, with its number
        script = cell.magic_script().splitlines()
        for number, net in enumerate(cell.ports, start=1):
            index = next(i for i, line in enumerate(script) if line.startswith(f"label {net} "))
            assert script[index + 1] == f"port make {number}", net


def test_ring_encloses_the_row():
    print("checking that the closed guard ring holds every unit")
    cell = pair_nfet5()
    ring = cell.subcells[0]
    assert ring.name == "pair_nfet5_ring" and ring.ports == ["VSS"]
    x0, y0, x1, y1 = ring.bounds
    for name, (x, y) in cell.placements().items():
        assert x0 < x < x1 and y0 < y < y1, name


def test_smallest_sizes_accepted():
    print("checking that w 0.42, l 0.5, 2 units and no dummies are accepted")
    cell = matched_pair("small", w=kit.MOS_5V_WMIN, l=kit.MOS_5V_LMIN, fingers=2, dummies=0)
    assert len(cell.devices) == 4


@pytest.mark.parametrize("arguments, error, message", [
    ({"w": 0.41}, ValueError, "width"),
    ({"l": 0.49}, ValueError, "length"),
    ({"fingers": 3}, ValueError, "even"),
    ({"fingers": 0}, ValueError, "even"),
    ({"fingers": 4.0}, ValueError, "even"),
    ({"dummies": -1}, ValueError, "dummies"),
    ({"device": "resistor"}, ValueError, "device"),
    ({"kit_name": "nokit"}, kit.KitError, "nokit"),
])
def test_bad_parameters_are_refused(arguments, error, message):
    print(f"checking that {arguments} is refused")
    with pytest.raises(error, match=message):
        matched_pair("pair", **arguments)


def test_mismatch_coefficients_follow_the_kit():
    print("checking the threshold mismatch coefficients against models_global.spice")
    path = os.path.join(kit.pdk_root(), kit.NAME, "libs.tech", "combined", "continuous",
                        "models_global.spice")
    with open(path) as handle:
        text = handle.read()
    for device, model in (("nfet", kit.NFET_5V), ("pfet", kit.PFET_5V)):
        match = re.search(rf"sw_mm_vth0_{model}\s*=\s*(\S+)", text)
        assert match, model
        print(f"  {model}: {match.group(1)} V um")
        assert float(match.group(1)) == pytest.approx(VTH_MISMATCH[device])


def offset_deck(cell):
    """Both halves diode-connected from 10 uA, with sample k drawn again under seed k.

    The kit's AGAUSS terms are drawn as the deck is read, where the rndseed of the run's
    .spiceinit does not reach in ngspice 45, so each sample sets its seed and sources the
    circuit again with mc_source.
    """
    return "\n".join([
        "pair offset mismatch",
        f".lib {kit.spice_library()} tt_mm",
        cell.spice(),
        ".temp 27",
        "vdd vdd 0 3.3",
        "ia vdd ga 10u",
        "ib vdd gb 10u",
        f"xdut ga ga gb gb 0 0 {cell.name}",
        ".control",
        "let sample = 1",
        f"dowhile sample <= {SAMPLES}",
        "  setseed $&sample",
        "  mc_source",
        "  op",
        "  let offset_mv = 1000 * (v(ga) - v(gb))",
        "  print offset_mv",
        "  setplot const",
        "  let sample = sample + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def test_offset_sigma_near_the_hand_estimate(tmp_path):
    print(f"running {SAMPLES} mismatch samples of pair_nfet5 at tt, seeds 1 to {SAMPLES}")
    cell = pair_nfet5()
    output = run_batch(offset_deck(cell), tmp_path / "offset", "offset.cir", seed=1)
    values = [float(value) for value in re.findall(r"^offset_mv = (\S+)", output, re.MULTILINE)]
    assert len(values) == SAMPLES, output[-2000:]
    assert len(set(values)) == SAMPLES, "samples repeat, the mismatch was not drawn again"

    # compare with the estimate of the drawn 16 um by 1 um per device
    measured = statistics.stdev(values)
    estimate = offset_sigma_mv("nfet", 4.0, 1.0, 4)
    print(f"  sigma {measured:.3f} mV, mean {statistics.mean(values):.3f} mV, "
          f"hand estimate {estimate:.3f} mV")
    assert estimate == pytest.approx(2.899, abs=1e-3)
    assert measured == pytest.approx(estimate, rel=TOLERANCE)
