"""Resistor choice of the ladder"""

import numpy as np

from lusgen import kit, linearity, nodal
from lusgen.sizing.limits import GRID_ROWS

BITS = 8
DEVICE = "res_high_po"
WIDTHS = (0.69, 1.41, 2.85)
DUMMIES_PER_END = 2

# unit length: nearest multiple of the step to the unit resistance that balances
# the VREF current and settling margins
TARGET_UNIT_OHM = 57e3
LENGTH_STEP_UM = 5.0

# mismatch Monte Carlo
SAMPLES = 1000
SEED = 130
TARGET_PERCENTILE = 99.0


# ladder

def resistor_corner(corner, temp):
    return kit.ResistorCorner(process=corner["process"], res=corner["res"], temp=temp)


def unit_resistance(width, length, corner=None, temp=27.0):
    if corner is None:
        return kit.high_po_resistance(width, length, kit.ResistorCorner(temp=temp))
    return kit.high_po_resistance(width, length, resistor_corner(corner, temp))


def choose_length(width, target=TARGET_UNIT_OHM, step=LENGTH_STEP_UM):
    """The multiple of step whose unit resistance at tt and 27 C lies nearest the target."""
    per_step = unit_resistance(width, 2 * step) - unit_resistance(width, step)
    guess = max(1, round((target - unit_resistance(width, step)) / per_step) + 1)
    candidates = [step * count for count in range(max(1, guess - 2), guess + 3)]
    return min(candidates, key=lambda length: abs(unit_resistance(width, length) - target))


def ladder_outputs(legs, rungs, termination):
    """Unloaded output at every code for a batch of ladders, VREFH = 1 and VREFL = 0.

    legs (samples, n), rungs (samples, n-1) and termination (samples,) are in ohm;
    returns (samples, 2^n).
    """
    legs = np.atleast_2d(np.asarray(legs, dtype=float))
    rungs = np.atleast_2d(np.asarray(rungs, dtype=float))
    termination = np.atleast_1d(np.asarray(termination, dtype=float))
    samples, count = legs.shape
    nodes = np.arange(count)
    links = np.arange(count - 1)

    # stamp conductances of the nodes A0 .. A(n-1)
    conductance = np.zeros((samples, count, count))
    conductance[:, nodes, nodes] += 1.0 / legs
    conductance[:, 0, 0] += 1.0 / termination
    rung = 1.0 / rungs
    conductance[:, links, links] += rung
    conductance[:, links + 1, links + 1] += rung
    conductance[:, links, links + 1] -= rung
    conductance[:, links + 1, links] -= rung

    # weight of each leg at the output, then every code
    drive = np.zeros((samples, count, count))
    drive[:, nodes, nodes] = 1.0 / legs
    weights = np.linalg.solve(conductance, drive)[:, -1, :]
    codes = np.arange(2 ** count)
    high = ((codes[:, None] >> nodes[None, :]) & 1).astype(float)
    return weights @ high.T


def mismatch_draws(bits=BITS, samples=SAMPLES, seed=SEED):
    """Standard normal draws of every unit: two per leg, one per rung, two for the termination."""
    return np.random.default_rng(seed).standard_normal((samples, 2 * bits + (bits - 1) + 2))


def mismatch_dnl(sigma, draws, bits=BITS):
    """Largest |DNL| of each Monte Carlo ladder whose units are 1 + sigma * draw."""
    units = 1.0 + sigma * draws
    legs = units[:, 0:2 * bits:2] + units[:, 1:2 * bits:2]
    rungs = units[:, 2 * bits:3 * bits - 1]
    termination = units[:, -2] + units[:, -1]
    return linearity.dnl_max(ladder_outputs(legs, rungs, termination)).value


def mismatch_summary(sigma, draws, limit):
    worst = mismatch_dnl(sigma, draws)
    return {
        "sigma_unit": sigma,
        "dnl_p95_lsb": float(np.percentile(worst, 95)),
        "dnl_p99_lsb": float(np.percentile(worst, TARGET_PERCENTILE)),
        "share_over_limit": float(np.mean(worst > limit)),
        "monotonic_yield": float(np.mean(worst < 1.0)),
    }


# device and unit size

def choose_width(limits, draws):
    """Every kit width with its length and Monte Carlo, and the narrowest that meets the target."""
    limit = limits["rows"]["dnl"]["max"]
    tried = []
    for width in WIDTHS:
        length = choose_length(width)
        entry = {"width": width, "length": length, "unit_ohm_tt": unit_resistance(width, length)}
        entry.update(mismatch_summary(kit.high_po_sigma(width, length), draws, limit))
        entry["meets_target"] = entry["dnl_p99_lsb"] <= limit
        tried.append(entry)
    chosen = next((entry for entry in tried if entry["meets_target"]), None)
    return tried, chosen


def xhigh_length(width, ohm):
    """Length of a res_xhigh_po unit with the given resistance; its model is linear in length."""
    short = kit.xhigh_po_resistance(width, 10.0)
    per_um = (kit.xhigh_po_resistance(width, 20.0) - short) / 10.0
    return 10.0 + (ohm - short) / per_um


def device_choice(width, length, draws, limits):
    limit = limits["rows"]["dnl"]["max"]
    ohm = unit_resistance(width, length)
    high = {"device": "res_high_po", "length": length, "unit_ohm_tt": ohm,
            "area_um2": width * length}
    high.update(mismatch_summary(kit.high_po_sigma(width, length), draws, limit))
    other_length = xhigh_length(width, ohm)
    xhigh = {"device": "res_xhigh_po", "length": other_length,
             "unit_ohm_tt": kit.xhigh_po_resistance(width, other_length),
             "area_um2": width * other_length}
    xhigh.update(mismatch_summary(kit.xhigh_po_sigma(width, other_length), draws, limit))
    ratio = xhigh["sigma_unit"] / high["sigma_unit"]
    return {
        "width": width,
        "devices": [high, xhigh],
        "sigma_ratio": ratio,
        "area_ratio_same_sigma": ratio ** 2 * xhigh["area_um2"] / high["area_um2"],
    }


# figures over the corner grid

def resistance_grid(width, length, limits):
    temps = sorted({temp for name in GRID_ROWS for temp in limits["rows"][name]["temps"]})
    points = [{"corner": corner["name"], "temp": temp,
               "ohm": unit_resistance(width, length, corner, temp)}
              for corner in limits["corners"] for temp in temps]
    low = min(points, key=lambda point: point["ohm"])
    high = max(points, key=lambda point: point["ohm"])
    return {"tt_27_ohm": unit_resistance(width, length), "temps": temps, "points": points,
            "min": low, "max": high}


def vref_currents(width, length, limits, bits=BITS):
    """VREFH current of the ideal ladder at every corner, temperature and supply, VREFH = vdd."""
    row = limits["rows"]["vref_current"]
    points = []
    for corner in limits["corners"]:
        for temp in row["temps"]:
            ohm = unit_resistance(width, length, corner, temp)
            for vdd in row["vdds"]:
                _, current = nodal.ladder_transfer([2 * ohm] * bits, [ohm] * (bits - 1), 2 * ohm,
                                                   vrefh=vdd, vrefl=0.0)
                code = int(np.argmax(current))
                ties = np.flatnonzero(current >= current[code] * (1 - 1e-9))
                points.append({"corner": corner["name"], "temp": temp, "vdd": vdd, "ohm": ohm,
                               "current_ua": float(current[code]) * 1e6, "code": code,
                               "tied_codes": [int(tie) for tie in ties]})
    worst = max(points, key=lambda point: point["current_ua"])
    return {"limit_ua": row["max"], "points": points, "worst": worst,
            "margin_ua": row["max"] - worst["current_ua"]}
