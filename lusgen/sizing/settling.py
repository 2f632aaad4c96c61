"""Settling estimate of the ladder"""

import math

import numpy as np

from lusgen import kit
from lusgen.sizing.limits import SizingError
from lusgen.sizing.resistor import (BITS, DUMMIES_PER_END, LENGTH_STEP_UM, unit_resistance,
                                    vref_currents)

# settling bench load
LOAD_F = 2e-12

# lengths each side in the tradeoff
LENGTH_CANDIDATES = 2


def lumped_ladder(bits, unit_ohm, unit_farad, load, switch_ohm=None, switch_farad=None):
    """Conductance and capacitance of the ladder's free nodes, legs driven by ideal sources.

    Each unit carries its capacitance half at each terminal, as the kit model places it.
    switch_ohm and switch_farad hold each leg's switch and the capacitance at its end, n values
    and then the termination's; without them every leg end is driven directly.
    Nodes: A0 .. A(n-1), the middle of each leg, the middle of the termination, and with
    switches the end of each leg and of the termination.
    Returns the conductance, the capacitance, the drive of each leg and the output index.
    """
    switched = switch_ohm is not None
    count = 2 * bits + 1 + (bits + 1 if switched else 0)
    conductance = np.zeros((count, count))
    capacitance = np.zeros(count)
    drive = np.zeros((count, bits))
    half = unit_farad * kit.P2PS["terminal_share"]

    def join(a, b, g=1.0 / unit_ohm, farad=half):
        for node in (a, b):
            if node is not None:
                conductance[node, node] += g
                capacitance[node] += farad
        if a is not None and b is not None:
            conductance[a, b] -= g
            conductance[b, a] -= g

    # legs, rungs, termination, each leg end through its switch when there is one
    ends = list(range(2 * bits + 1, count)) if switched else [None] * (bits + 1)
    for bit in range(bits):
        middle = bits + bit
        join(bit, middle)
        join(middle, ends[bit])
        node = ends[bit] if switched else middle
        g = 1.0 / switch_ohm[bit] if switched else 1.0 / unit_ohm
        drive[node, bit] = g
        if switched:
            join(node, None, g, switch_farad[bit])
    for bit in range(bits - 1):
        join(bit, bit + 1)
    join(0, 2 * bits)
    join(2 * bits, ends[bits])
    if switched:
        join(ends[bits], None, 1.0 / switch_ohm[bits], switch_farad[bits])
    capacitance[bits - 1] += load
    return conductance, capacitance, drive, bits - 1


def ladder_modes(bits, unit_ohm, unit_farad, load, switch_ohm=None, switch_farad=None):
    """Time constants of the lumped ladder and the output's share of a full-scale step in each."""
    conductance, capacitance, drive, out = lumped_ladder(bits, unit_ohm, unit_farad, load,
                                                         switch_ohm, switch_farad)
    scale = 1.0 / np.sqrt(capacitance)
    rates, vectors = np.linalg.eigh(conductance * scale[:, None] * scale[None, :])

    # step of every leg from 0 to 1: x(t) = final - sum of modes
    final = np.linalg.solve(conductance, drive.sum(axis=1))
    amplitude = vectors.T @ (final / scale)
    weights = scale[out] * vectors[out, :] * amplitude
    return 1.0 / rates, weights, final[out]


def lumped_settling(bits, unit_ohm, unit_farad, load, switch_ohm=None, switch_farad=None):
    """Time for the lumped ladder's output to stay within 0.5 LSB after a full-scale step."""
    taus, weights, final = ladder_modes(bits, unit_ohm, unit_farad, load, switch_ohm, switch_farad)
    band = 0.5 * final / (2 ** bits - 1)
    times = np.linspace(0.0, 20 * taus.max(), 20001)
    error = np.abs(np.exp(-times[:, None] / taus[None, :]) @ weights)
    outside = np.flatnonzero(error > band)
    return float(times[outside[-1] + 1]) if outside.size else 0.0


def switch_arrays(point, side):
    """Switch resistances and leg-end capacitances of one point, bits and then the termination."""
    ohms = [entry[f"{side}_ohm"] for entry in point["bits"]] + [point["term_ohm"]]
    farads = [entry[f"{side}_farad"] for entry in point["bits"]] + [point["term_farad"]]
    return ohms, farads


def settling_times(width, length, limits, switch, bits=BITS):
    """Settling of a full-scale step to 0.5 LSB at every point, from the ladder's slowest mode.

    The ladder is lumped as the kit model lumps each unit, with each bit's measured switch and
    leg capacitance in the final state of the step (high for the rising step, low for the
    falling one).
    """
    row = limits["rows"]["settling"]
    constants = math.log(2 * 2 ** bits)
    units = 3 * bits + 1
    measured = {(point["corner"], point["temp"], point["vdd"]): point for point in switch["points"]}

    # share of the row's capacitance that loads OUT, from the dominant time constant
    unit_farad = kit.high_po_capacitance(width, length)
    unit_ohm = unit_resistance(width, length)
    taus, _, _ = ladder_modes(bits, unit_ohm, unit_farad, LOAD_F)
    fraction = (taus.max() / unit_ohm - LOAD_F) / (units * unit_farad)

    points = []
    for corner in limits["corners"]:
        farad = kit.high_po_capacitance(width, length, corner["process"], corner["cap"])
        for temp in row["temps"]:
            ohm = unit_resistance(width, length, corner, temp)
            ideal = ladder_modes(bits, ohm, farad, LOAD_F)[0].max()
            for vdd in row["vdds"]:
                point = measured.get((corner["name"], temp, vdd))
                if point is None:
                    raise SizingError(f"no switch measurement at {corner['name']}, {temp:g} C, "
                                      f"{vdd:g} V")
                slowest = {side: ladder_modes(bits, ohm, farad, LOAD_F,
                                              *switch_arrays(point, side))[0].max()
                           for side in ("high", "low")}
                side = max(slowest, key=slowest.get)
                tau = slowest[side]
                points.append({"corner": corner["name"], "temp": temp, "vdd": vdd, "ohm": ohm,
                               "unit_farad": farad, "out_farad": tau / ohm,
                               "switch_farad_at_out": (tau - ideal) / ohm,
                               "switch_farad_total": sum(switch_arrays(point, side)[1]),
                               "step": "rising" if side == "high" else "falling",
                               "tau_s": tau, "settle_us": constants * tau * 1e6})
    worst = max(points, key=lambda point: point["settle_us"])
    switched = measured[(worst["corner"], worst["temp"], worst["vdd"])]
    lumped = max(lumped_settling(bits, worst["ohm"], worst["unit_farad"], LOAD_F,
                                 *switch_arrays(switched, side)) for side in ("high", "low")) * 1e6
    return {
        "limit_us": row["max"],
        "load_farad": LOAD_F,
        "time_constants": constants,
        "unit_farad_tt": unit_farad,
        "row_farad_tt": units * unit_farad,
        "strips_farad_tt": (units + 2 * DUMMIES_PER_END) * unit_farad,
        "fraction_at_out": fraction,
        "points": points,
        "worst": worst,
        "worst_lumped_step_us": lumped,
        "margin_us": row["max"] - worst["settle_us"],
    }


def ideal_settling(width, length, corner, temp, bits=BITS):
    """Settling estimate of the ladder with ideal switches, as compared with the transient."""
    ohm = unit_resistance(width, length, corner, temp)
    farad = kit.high_po_capacitance(width, length, corner["process"], corner["cap"])
    tau = ladder_modes(bits, ohm, farad, LOAD_F)[0].max()
    return {"ohm": ohm, "unit_farad": farad, "tau_s": tau,
            "settle_us": math.log(2 * 2 ** bits) * tau * 1e6,
            "lumped_step_us": lumped_settling(bits, ohm, farad, LOAD_F) * 1e6}


def length_tradeoff(width, length, limits, switch):
    """Worst VREF current and settling at neighbouring unit lengths."""
    rows = []
    for count in range(-LENGTH_CANDIDATES, LENGTH_CANDIDATES + 1):
        candidate = length + count * LENGTH_STEP_UM
        current = vref_currents(width, candidate, limits)
        settling = settling_times(width, candidate, limits, switch)
        rows.append({"length": candidate, "unit_ohm_tt": unit_resistance(width, candidate),
                     "vref_current_ua": current["worst"]["current_ua"],
                     "margin_ua": current["margin_ua"],
                     "settle_us": settling["worst"]["settle_us"],
                     "margin_us": settling["margin_us"]})
    return rows
