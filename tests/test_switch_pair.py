"""Switch pair primitive"""

import pytest

from lusgen import kit
from lusgen.primitives.switch_pair import SwitchSize, device_frame, switch_pair

# a bit of 2 nfet fingers of 8 um and 4 pfet fingers of 12.24 um
BIT = SwitchSize(2, 8.0, 4, 12.24, 0.5)
SMALLEST = SwitchSize(1, kit.MOS_5V_WMIN, 1, kit.MOS_5V_WMIN, kit.MOS_5V_LMIN)
GATES = ("NH", "PH", "NL", "PL")


def fields(line):
    return dict(token.split("=") for token in line.split()[6:])



def test_netlist_of_a_two_sided_pair():
    print("checking the devices and ports of a pair of 2 x 8 um nfet and 4 x 12.24 um pfet fingers")
    cell = switch_pair("pair", BIT)
    assert cell.ports == ["NH", "PH", "NL", "PL", "VREFH", "VREFL", "LEG", "VDD", "VSS"]
    assert len(cell.devices) == 4
    for line in cell.devices:
        assert " m=" not in line and "mult" not in line, line
        assert set(fields(line)) == {"w", "l", "nf"}, line
        assert fields(line)["l"] == "0.5", line

    # total width and finger count of each device
    nfet = [line for line in cell.devices if line.split()[5] == kit.NFET_5V]
    pfet = [line for line in cell.devices if line.split()[5] == kit.PFET_5V]
    assert len(nfet) == 2 and len(pfet) == 2
    for line in nfet:
        assert fields(line)["w"] == "16" and fields(line)["nf"] == "2", line
        assert line.split()[4] == "VSS", line
    for line in pfet:
        assert fields(line)["w"] == "48.96" and fields(line)["nf"] == "4", line
        assert line.split()[4] == "VDD", line

    # each gate between LEG and its reference
    nets = {line.split()[0]: line.split()[1:4] for line in cell.devices}
    assert nets == {"XNH": ["LEG", "NH", "VREFH"], "XPH": ["LEG", "PH", "VREFH"],
                    "XNL": ["LEG", "NL", "VREFL"], "XPL": ["LEG", "PL", "VREFL"]}


def test_fingers_drawn_at_their_own_width():
    print("checking that the layout draws each device as its fingers of the finger width")
    script = switch_pair("pair", BIT).magic_script()
    drafts = [line for line in script.splitlines() if "magic::gencell" in line]
    assert len(drafts) == 4
    for line in drafts:
        tokens = line.split()
        kind = "n" if tokens[1].endswith(kit.NFET_5V) else "p"
        parameters = dict(zip(tokens[3::2], tokens[4::2]))
        expected = {"n": ("8", "2"), "p": ("12.24", "4")}[kind]
        assert (parameters["w"], parameters["nf"], parameters["l"]) == expected + ("0.5",), line


def test_two_rows_high_side_at_the_left():
    print("checking that the NMOS row lies below the PMOS row, NH and PH left of NL and PL")
    cell = switch_pair("pair", BIT)
    origin = cell.placements()
    assert set(origin) == set(GATES)
    assert origin["NH"][1] == pytest.approx(origin["NL"][1])
    assert origin["PH"][1] == pytest.approx(origin["PL"][1])
    assert origin["NH"][1] < origin["PH"][1]
    assert origin["NH"][0] < origin["NL"][0] and origin["PH"][0] < origin["PL"][0]

    # p-tap ring on VSS below the n-tap ring on VDD
    rings = [child for child in cell.subcells if child.name.startswith("pair_ring")]
    assert [ring.ports for ring in rings] == [["VSS"], ["VDD"]]
    assert rings[0].bounds[3] < rings[1].bounds[1]
    assert rings[0].bounds[1] < origin["NH"][1] < rings[0].bounds[3]
    assert rings[1].bounds[1] < origin["PH"][1] < rings[1].bounds[3]


def test_one_sided_pair_for_the_termination():
    print("checking that a pair drawn with the L side only has no VREFH")
    cell = switch_pair("term", SMALLEST, sides=("L",))
    assert cell.ports == ["NL", "PL", "VREFL", "LEG", "VDD", "VSS"]
    assert [line.split()[0] for line in cell.devices] == ["XNL", "XPL"]
    assert all("VREFH" not in line for line in cell.devices)
    assert set(cell.placements()) == {"NL", "PL"}
    assert set(cell.pins) == set(cell.ports)


def test_pins_cover_every_port():
    print("checking the pin boxes: gates on metal 2 at the left edge, VREFH left, VREFL and LEG right")
    for size in (BIT, SMALLEST):
        cell = switch_pair("pair", size)
        assert set(cell.pins) == set(cell.ports)
        x0, y0, x1, y1 = cell.bounds
        assert x0 < x1 and y0 < y1
        for net, (layer, a0, b0, a1, b1) in cell.pins.items():
            assert x0 <= a0 < a1 <= x1 and y0 <= b0 < b1 <= y1, (size, net)
        for net in GATES:
            assert cell.pins[net][0] == "metal2" and cell.pins[net][1] == x0, (size, net)
        for net in ("VREFH", "VREFL", "LEG"):
            assert cell.pins[net][0] == "metal3", (size, net)
        assert cell.pins["VREFH"][3] < cell.pins["VREFL"][1] < cell.pins["LEG"][1], size
        assert cell.pins["LEG"][3] == x1, size
        assert cell.pins["VDD"][0] == "metal1" and cell.pins["VSS"][0] == "metal1", size


def test_device_frame_matches_the_generator():
    print("checking the diffusion and gate pad of the generator's w=1 nfet and w=3 pfet")
    cases = [
        (("n", 1.0, True), (-0.655, 0.345, 0.62)),
        (("n", 1.0, False), (-0.345, 0.655, -0.62)),
        (("p", 3.0, True), (-1.68, 1.32, 1.64)),
        (("p", 3.0, False), (-1.32, 1.68, -1.64)),
    ]
    for arguments, expected in cases:
        (low, high), pad = device_frame(*arguments, 0.0)
        assert (low, high, pad) == pytest.approx(expected), arguments


def test_smallest_size_is_drawn():
    print("checking that one finger of 0.42 um at l 0.5 um is accepted on both sides")
    cell = switch_pair("small", SMALLEST)
    assert all(fields(line)["w"] == "0.42" and fields(line)["nf"] == "1" for line in cell.devices)


@pytest.mark.parametrize("size, sides, message", [
    (SwitchSize(0, 8.0, 4, 12.24, 0.5), ("H", "L"), "finger"),
    (SwitchSize(2, 8.0, 0, 12.24, 0.5), ("H", "L"), "finger"),
    (SwitchSize(2.0, 8.0, 4, 12.24, 0.5), ("H", "L"), "finger"),
    (SwitchSize(2, 8.0, True, 12.24, 0.5), ("H", "L"), "finger"),
    (BIT, ("X",), "sides"),
    (BIT, ("H", "H"), "sides"),
    (BIT, ("L", "L"), "sides"),
    (BIT, (), "sides"),
    (SwitchSize(2, 8.0, 4, 12.24, 0.49), ("H", "L"), "minimum"),
    (SwitchSize(2, 0.41, 4, 12.24, 0.5), ("H", "L"), "minimum"),
    (SwitchSize(2, 8.0, 4, 0.41, 0.5), ("H", "L"), "minimum"),
])
def test_bad_parameters_are_refused(size, sides, message):
    print(f"checking that {size} with sides {sides} is refused")
    with pytest.raises(ValueError, match=message):
        switch_pair("bad", size, sides=sides)
