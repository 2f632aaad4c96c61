"""Ladder nodal solver"""

import re
import shutil

import numpy as np
import pytest

from lusgen import linearity, nodal
from lusgen.spice import run_batch

BITS = 8
UNIT_OHM = 57e3
SWITCH_UNIT_OHM = 2e3
VREFH = 3.3
VREFL = 0.4
SPICE_CODE = 0b10110101


def spread_ladder(seed):
    """A ladder of 57 kohm units with 0.3 % spread and switches with 5 % spread, unequal sides."""
    rng = np.random.default_rng(seed)
    scale = SWITCH_UNIT_OHM / 2.0 ** np.arange(BITS)
    return {
        "legs": 2 * UNIT_OHM * (1 + 0.003 * rng.standard_normal(BITS)),
        "rungs": UNIT_OHM * (1 + 0.003 * rng.standard_normal(BITS - 1)),
        "termination": 2 * UNIT_OHM * (1 + 0.003 * rng.standard_normal()),
        "switch_high": scale * (1.1 + 0.05 * rng.standard_normal(BITS)),
        "switch_low": scale * (0.9 + 0.05 * rng.standard_normal(BITS)),
        "switch_termination": SWITCH_UNIT_OHM * (0.9 + 0.05 * rng.standard_normal()),
    }


def code_resistors(ladder, code):
    """The ladder at one code as a resistor list, each leg through its own switch resistor."""
    resistors = []
    for bit in range(BITS):
        source, switch = ("VH", ladder["switch_high"][bit]) if code >> bit & 1 else ("VL", ladder["switch_low"][bit])
        if switch > 0:
            resistors += [(source, f"S{bit}", switch), (f"S{bit}", f"A{bit}", ladder["legs"][bit])]
        else:
            resistors.append((source, f"A{bit}", ladder["legs"][bit]))
    resistors += [(f"A{bit}", f"A{bit + 1}", ladder["rungs"][bit]) for bit in range(BITS - 1)]
    if ladder["switch_termination"] > 0:
        resistors += [("VL", "ST", ladder["switch_termination"]), ("ST", "A0", ladder["termination"])]
    else:
        resistors.append(("VL", "A0", ladder["termination"]))
    return resistors


def test_switchless_matches_network_solve():
    print("checking the switchless ladder against a resistor-list solve of every code")
    ladder = spread_ladder(11)
    outputs, current = nodal.ladder_transfer(ladder["legs"], ladder["rungs"], ladder["termination"],
                                             VREFH, VREFL)
    plain = dict(ladder, switch_high=np.zeros(BITS), switch_low=np.zeros(BITS), switch_termination=0.0)
    for code in range(2 ** BITS):
        voltages, sourced = nodal.solve_network(code_resistors(plain, code), {"VH": VREFH, "VL": VREFL})
        assert outputs[code] == pytest.approx(voltages[f"A{BITS - 1}"], abs=1e-12)
        assert current[code] == pytest.approx(sourced["VH"], rel=1e-10, abs=1e-18)


def test_switches_match_network_solve():
    print("checking the ladder with unequal switches against a resistor-list solve of every code")
    ladder = spread_ladder(12)
    outputs, current = nodal.ladder_transfer(vrefh=VREFH, vrefl=VREFL, **ladder)
    largest = 0.0
    for code in range(2 ** BITS):
        voltages, sourced = nodal.solve_network(code_resistors(ladder, code), {"VH": VREFH, "VL": VREFL})
        largest = max(largest, abs(outputs[code] - voltages[f"A{BITS - 1}"]))
        assert current[code] == pytest.approx(sourced["VH"], rel=1e-10, abs=1e-18)
    print(f"largest output difference {largest:.2e} V")
    assert largest < 1e-12


def test_matches_ngspice(tmp_path):
    print(f"checking code {SPICE_CODE} with unequal switches against an ngspice operating point")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    ladder = spread_ladder(13)
    outputs, current = nodal.ladder_transfer(vrefh=VREFH, vrefl=VREFL, **ladder)

    # write the deck, one switch resistor per leg
    lines = [f"nodal ladder with switches, code {SPICE_CODE}",
             ".option wnflag=1", f"VH vh 0 {VREFH:.17g}", f"VL vl 0 {VREFL:.17g}"]
    for number, (a, b, ohms) in enumerate(code_resistors(ladder, SPICE_CODE)):
        lines.append(f"R{number} {a.lower()} {b.lower()} {ohms:.17g}")
    lines += [".control", "set numdgt=15", "op", f"print v(a{BITS - 1}) i(vh)", ".endc", ".end"]
    output = run_batch("\n".join(lines) + "\n", tmp_path, "ladder.cir", ngspice)
    values = dict(re.findall(r"^(v\(a\d+\)|i\(vh\))\s*=\s*(\S+)", output, re.MULTILINE))
    assert set(values) == {f"v(a{BITS - 1})", "i(vh)"}, f"ngspice printed {values}"
    spice_out = float(values[f"v(a{BITS - 1})"])

    # a SPICE source's current flows in at its positive node
    spice_current = -float(values["i(vh)"])
    print(f"output: numpy {outputs[SPICE_CODE]:.12f} V, ngspice {spice_out:.12f} V, "
          f"difference {abs(outputs[SPICE_CODE] - spice_out):.2e} V")
    print(f"VREFH current: numpy {current[SPICE_CODE] * 1e6:.9f} uA, ngspice {spice_current * 1e6:.9f} uA")
    assert abs(outputs[SPICE_CODE] - spice_out) < 1e-6 * VREFH
    assert current[SPICE_CODE] == pytest.approx(spice_current, rel=1e-6)


@pytest.mark.parametrize("switch_unit", [0.05, 1.0, 20.0])
def test_binary_scaled_switches_drop_out(switch_unit):
    print(f"checking that binary-scaled equal switches of {switch_unit} R leave the ideal transfer")
    # Looking down from A0, the termination 2R + r in parallel with leg 0 (2R + r) is R + r/2,
    # and the rung brings it to 2R + r/2, which is leg 1 with its switch of r/2. Every node
    # repeats this, so each node's Thevenin voltage is the mean of its leg's drive and the
    # node below, and OUT = VREFL + code (VREFH - VREFL) / 2^n whatever r is.
    scaled = switch_unit / 2.0 ** np.arange(BITS)
    outputs, current = nodal.ladder_transfer([2.0] * BITS, [1.0] * (BITS - 1), 2.0, VREFH, VREFL,
                                             switch_high=scaled, switch_low=scaled,
                                             switch_termination=switch_unit)
    ideal = VREFL + (VREFH - VREFL) * np.arange(2 ** BITS) / 2 ** BITS
    assert np.max(np.abs(outputs - ideal)) < 1e-12

    # the same network as fixed legs of 2R + r/2^i, since both sides are equal
    fixed, fixed_current = nodal.ladder_transfer(2.0 + scaled, [1.0] * (BITS - 1), 2.0 + switch_unit,
                                                 VREFH, VREFL)
    assert np.max(np.abs(outputs - fixed)) < 1e-12
    assert np.max(np.abs(current - fixed_current)) < 1e-12

    figures = linearity.figures(outputs, VREFH, VREFL)
    print(f"dnl {figures['dnl_max_lsb']:.1e}, inl {figures['inl_max_lsb']:.1e}, "
          f"gain error {figures['gain_error_lsb']:.1e} LSB")
    assert figures["dnl_max_lsb"] < 1e-9
    assert figures["inl_max_lsb"] < 1e-9
    assert figures["gain_error_lsb"] < 1e-9


def test_unscaled_switches_bend_the_transfer():
    print("checking that an equal, unscaled switch of 0.5 % of 2R in every leg moves DNL(127)")
    switch = np.full(BITS, 0.01)
    outputs, _ = nodal.ladder_transfer([2.0] * BITS, [1.0] * (BITS - 1), 2.0, VREFH, 0.0,
                                       switch_high=switch, switch_low=switch, switch_termination=0.01)
    worst = linearity.dnl_max(outputs)
    print(f"DNL({worst.code}) = {worst.signed:+.4f} LSB")
    assert worst.code == 127
    assert worst.value > 0.3


def test_one_bit_by_hand():
    print("checking a one-bit ladder with unequal switches by hand")
    leg, termination, high, low, end = 2000.0, 2000.0, 100.0, 300.0, 50.0
    outputs, current = nodal.ladder_transfer([leg], [], termination, 3.0, 1.0,
                                             switch_high=[high], switch_low=[low], switch_termination=end)

    # code 0: no current flows, code 1: a divider of 2050 ohm below 2100 ohm above
    assert outputs[0] == pytest.approx(1.0, abs=1e-15)
    assert current[0] == 0.0
    assert outputs[1] == pytest.approx(1.0 + 2.0 * 2050.0 / 4150.0, abs=1e-14)
    assert current[1] == pytest.approx(2.0 / 4150.0, rel=1e-12)


def test_zero_switches_equal_none():
    print("checking that switches of 0 ohm give the switchless ladder")
    ladder = spread_ladder(14)
    plain = nodal.ladder_transfer(ladder["legs"], ladder["rungs"], ladder["termination"], VREFH, VREFL)
    zero = nodal.ladder_transfer(ladder["legs"], ladder["rungs"], ladder["termination"], VREFH, VREFL,
                                 switch_high=np.zeros(BITS), switch_low=np.zeros(BITS))
    assert np.array_equal(plain[0], zero[0])
    assert np.array_equal(plain[1], zero[1])


def test_samples_axis():
    print("checking that a batch of ladders equals one solve per ladder")
    ladders = [spread_ladder(seed) for seed in (21, 22, 23)]
    batch = {name: np.stack([ladder[name] for ladder in ladders]) for name in ladders[0]}
    outputs, current = nodal.ladder_transfer(vrefh=VREFH, vrefl=VREFL, **batch)
    assert outputs.shape == current.shape == (3, 2 ** BITS)
    for number, ladder in enumerate(ladders):
        single, single_current = nodal.ladder_transfer(vrefh=VREFH, vrefl=VREFL, **ladder)
        assert np.max(np.abs(outputs[number] - single)) < 1e-12
        assert np.max(np.abs(current[number] - single_current)) < 1e-15

    # shared switches beside batched legs
    shared = dict(batch, switch_high=ladders[0]["switch_high"], switch_termination=1000.0)
    outputs, _ = nodal.ladder_transfer(vrefh=VREFH, vrefl=VREFL, **shared)
    single, _ = nodal.ladder_transfer(vrefh=VREFH, vrefl=VREFL,
                                      **dict(ladders[2], switch_high=ladders[0]["switch_high"],
                                             switch_termination=1000.0))
    assert np.max(np.abs(outputs[2] - single)) < 1e-12


def test_batch_larger_than_one_solve():
    print("checking a batch split over several solves")
    rng = np.random.default_rng(31)
    samples = nodal.SYSTEMS_PER_SOLVE // 2 ** 4 + 5
    legs = 2.0 * (1 + 0.01 * rng.standard_normal((samples, 4)))
    outputs, _ = nodal.ladder_transfer(legs, [1.0] * 3, 2.0, switch_high=[0.1] * 4, switch_low=[0.2] * 4)
    for number in (0, samples - 1):
        single, _ = nodal.ladder_transfer(legs[number], [1.0] * 3, 2.0,
                                          switch_high=[0.1] * 4, switch_low=[0.2] * 4)
        assert np.max(np.abs(outputs[number] - single)) < 1e-12


GOOD = {"legs": [2.0] * 4, "rungs": [1.0] * 3, "termination": 2.0,
        "switch_high": [0.1] * 4, "switch_low": [0.1] * 4, "switch_termination": 0.1}


@pytest.mark.parametrize("change, message", [
    ({"legs": [2.0, -2.0, 2.0, 2.0]}, "leg 1 is -2.0 ohm"),
    ({"legs": [2.0, 2.0, 0.0, 2.0]}, "leg 2 is 0.0 ohm"),
    ({"legs": [2.0, 2.0, 2.0, float("nan")]}, "leg 3 is nan ohm"),
    ({"legs": [[2.0] * 4, [2.0, 2.0, -1.0, 2.0]]}, "leg 2 in sample 1"),
    ({"legs": ["2", "2", "2", "2"]}, "numbers"),
    ({"legs": []}, "n >= 1"),
    ({"rungs": [1.0, 0.0, 1.0]}, "rung 1 is 0.0 ohm"),
    ({"rungs": [1.0, 1.0]}, "4 legs need 3 rungs"),
    ({"termination": float("nan")}, "termination is nan ohm"),
    ({"termination": -2.0}, "termination is -2.0 ohm"),
    ({"switch_high": [0.1, -0.1, 0.1, 0.1]}, "switch_high of bit 1 is -0.1 ohm"),
    ({"switch_low": [0.1, 0.1, float("nan"), 0.1]}, "switch_low of bit 2 is nan ohm"),
    ({"switch_high": [0.1] * 3}, "switch_high needs 4 values"),
    ({"switch_low": [0.1] * 5}, "switch_low needs 4 values"),
    ({"switch_low": None}, "together"),
    ({"switch_termination": float("inf")}, "switch_termination is inf ohm"),
    ({"switch_termination": -1.0}, "switch_termination is -1.0 ohm"),
    ({"legs": [[2.0] * 4] * 2, "switch_high": [[0.1] * 4] * 3}, "number of samples"),
    ({"vrefh": float("nan")}, "vrefh"),
    ({"vrefl": "0"}, "vrefl"),
])
def test_bad_input(change, message):
    print(f"checking that {change} is refused with a message naming {message!r}")
    with pytest.raises(nodal.NetworkError, match=re.escape(message)):
        nodal.ladder_transfer(**dict(GOOD, **change))
