"""Switch characterisation"""

import math

import numpy as np

from lusgen import kit, linearity, nodal
from lusgen.fingers import GRID_UM, split_exact
from lusgen.sizing.limits import SizingError, grid_values, on_grid
from lusgen.sizing.resistor import BITS, unit_resistance
from lusgen.sizing.runs import control_loop, garbled, prints, read_points, run_decks

# unit transmission gate: the nfet stays at its start width and the pfet width is chosen
NFET_UNIT_W = 0.5
PFET_START_W = 1.5
GATE_L = kit.MOS_5V_LMIN
WIDTH_GRID_UM = 0.01
PFET_CANDIDATES = tuple(round(1.0 + 0.25 * step, 2) for step in range(21))

# switch measurement: the leg sits this far from its rail, the node capacitance is read at
# this frequency, and the switches may take this share of the dnl and inl limits
LEG_OFFSET_V = 0.005
AC_FREQUENCY_HZ = 1e6
SWITCH_SHARE = {"dnl": 0.1, "inl": 0.1}


# finger cap: a gate contacted at one end has a mean distributed delay of R C / 3, which must
# stay under GATE_DELAY_LIMIT_S; the gate capacitance is read on a probe device at tt
GATE_DELAY_LIMIT_S = 10e-12
PROBE_FINGER_W = 10.0
PROBE_POINT = {"process": "tt", "temp": 27.0, "vdd": 3.3}

# ngspice picks a model bin by the total width unless told to use the finger width. By total
# width the 4-finger nfet is 8 % off four units and the 16-finger nfet falls in a bin that
# stops ngspice (Pclm < 0), so every deck with multi-finger devices sets this.
FINGER_BINNING = ".option wnflag=1"


# unit transmission gate

def diffusion(width, fingers, side):
    """Area and perimeter (without gate edges) of the drain or source of a multi-finger device.

    The leg is on the drains. With an even finger count they are the inner strips, and with one
    finger the drain is an end strip.
    """
    strip = kit.MOS_5V_DIFF_STRIP
    if fingers % 2 == 0:
        count, ends = (fingers // 2, 0) if side == "drain" else (fingers // 2 + 1, 2)
    else:
        count, ends = (fingers + 1) // 2, 1
    return count * strip * width, count * 2 * strip + ends * width


def device_line(name, kind, drain, gate, source, body, width, fingers):
    """An instance of the kit's thick-oxide subcircuit: w is the total width over nf fingers."""
    model = kit.NFET_5V if kind == "n" else kit.PFET_5V
    drain_area, drain_perimeter = diffusion(width, fingers, "drain")
    source_area, source_perimeter = diffusion(width, fingers, "source")
    return (f"x{name} {drain} {gate} {source} {body} {model} w={width * fingers:.6g} "
            f"l={GATE_L:g} nf={fingers} ad={drain_area:.6g} as={source_area:.6g} "
            f"pd={drain_perimeter:.6g} ps={source_perimeter:.6g}")


def single_finger(nfet_w, pfet_w):
    return {"nfet_fingers": 1, "nfet_w": nfet_w, "pfet_fingers": 1, "pfet_w": pfet_w}


def gate_lines(name, leg, rail, on, size):
    """A transmission gate from leg to rail, on or off as the driver sets it."""
    high, low = ("vdd", "0") if on else ("0", "vdd")
    return [device_line(f"n{name}", "n", leg, high, rail, "0", size["nfet_w"], size["nfet_fingers"]),
            device_line(f"p{name}", "p", leg, low, rail, "vdd", size["pfet_w"], size["pfet_fingers"])]


# finger cap and finger table

def probe_deck():
    """One finger of each kind, on, with its gate driven by an AC source."""
    vdd = PROBE_POINT["vdd"]
    width = PROBE_FINGER_W
    lines = [f"gate capacitance of one finger at {PROBE_POINT['process']}",
             f".lib {kit.spice_library()} {PROBE_POINT['process']}", FINGER_BINNING,
             f"vsup vdd 0 {vdd:g}",
             f"vgn gn 0 dc {vdd:g} ac 1",
             device_line("nprobe", "n", "0", "gn", "0", "0", width, 1),
             "vgp gp 0 dc 0 ac 1",
             device_line("pprobe", "p", "vdd", "gp", "vdd", "vdd", width, 1),
             ".control", f"option temp={PROBE_POINT['temp']:g}",
             f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
             'echo "point 0 0"', "print imag(i(vgn)) imag(i(vgp))", ".endc", ".end", ""]
    return "\n".join(lines), ["imag(i(vgn))", "imag(i(vgp))"]


def finger_cap(work=None):
    """Widest finger of each kind whose one-end distributed gate delay R C / 3 meets the limit."""
    deck, names = probe_deck()
    print("measuring the gate capacitance of one finger: 1 ngspice run", flush=True)
    run = run_decks({"finger_probe": deck}, work)["finger_probe"]
    values = read_points("finger_probe", run, [0.0], [0.0], names)[(0.0, 0.0)]
    omega = 2 * math.pi * AC_FREQUENCY_HZ
    area = PROBE_FINGER_W * GATE_L
    kinds = {}
    for kind, name in (("n", "imag(i(vgn))"), ("p", "imag(i(vgp))")):
        farad_per_um2 = abs(values[name]) / omega / area
        if not farad_per_um2 > 0:
            raise garbled("finger_probe", run, f"the {kind}fet gate shows no capacitance")
        cap = math.sqrt(3 * GATE_DELAY_LIMIT_S / (kit.POLY_SHEET_OHM * farad_per_um2))
        kinds[kind] = {"farad_per_um2": farad_per_um2, "cap_um": cap,
                       "oxide_farad_per_um2": kit.MOS_5V_OXIDE_F_PER_UM2}
    limit = math.floor(min(entry["cap_um"] for entry in kinds.values()) / GRID_UM) * GRID_UM
    return {"delay_limit_s": GATE_DELAY_LIMIT_S, "poly_sheet_ohm": kit.POLY_SHEET_OHM,
            "probe_w": PROBE_FINGER_W, "point": dict(PROBE_POINT), "kinds": kinds,
            "limit_um": round(limit, 6),
            "delay_at_limit_s": {kind: kit.POLY_SHEET_OHM * entry["farad_per_um2"] * limit ** 2 / 3
                                 for kind, entry in kinds.items()}}


def finger_table(unit, limit, bits=BITS):
    """Fingers of every bit's devices, exactly 2^i unit widths each, under the finger limit."""
    def entry(units):
        found = {"units": units}
        for kind in ("nfet", "pfet"):
            try:
                count, width = split_exact(units * unit[f"{kind}_w"], limit)
            except ValueError as error:
                raise SizingError(f"bit of {units} units: {error}") from None
            found[f"{kind}_fingers"], found[f"{kind}_w"] = count, width
        return found

    return {"bits": [entry(2 ** bit) for bit in range(bits)], "term": entry(1)}


def choice_deck(process, temps, vdds, candidates):
    lines = [f"unit gate candidates at {process}",
             f".lib {kit.spice_library()} {process}", FINGER_BINNING,
             f"vsup vdd 0 {vdds[0]:g}"]
    names = []
    for number, pfet_w in enumerate(candidates):
        lines.append(f"vh{number} h{number} vdd dc {-LEG_OFFSET_V:g}")
        lines += gate_lines(f"h{number}", f"h{number}", "vdd", True, single_finger(NFET_UNIT_W, pfet_w))
        lines.append(f"vl{number} l{number} 0 dc {LEG_OFFSET_V:g}")
        lines += gate_lines(f"l{number}", f"l{number}", "0", True, single_finger(NFET_UNIT_W, pfet_w))
        names += [f"i(vh{number})", f"i(vl{number})"]
    return "\n".join(lines + control_loop(temps, vdds, ["op", *prints(names)])), names


def choose_unit(limits, work=None):
    """The pfet width on the grid that makes |r_H - r_L| of the unit gate smallest at every point."""
    temps, vdds = grid_values(limits, "temps"), grid_values(limits, "vdds")
    processes = list(dict.fromkeys(corner["process"] for corner in limits["corners"]))
    decks, names = {}, None
    for process in processes:
        decks[f"choice_{process}"], names = choice_deck(process, temps, vdds, PFET_CANDIDATES)
    print(f"choosing the unit gate: {len(decks)} ngspice runs, pfet widths "
          f"{PFET_CANDIDATES[0]:g} to {PFET_CANDIDATES[-1]:g} um", flush=True)
    runs = run_decks(decks, work)

    # conductance of each side at every point and candidate
    high, low = [], []
    for process in processes:
        label = f"choice_{process}"
        points = read_points(label, runs[label], temps, vdds, names)
        for values in points.values():
            numbers = range(len(PFET_CANDIDATES))
            high.append([values[f"i(vh{number})"] / LEG_OFFSET_V for number in numbers])
            low.append([-values[f"i(vl{number})"] / LEG_OFFSET_V for number in numbers])
    high, low = np.array(high), np.array(low)
    if np.any(high <= 0) or np.any(low <= 0):
        raise SizingError("a candidate unit gate conducts no current in ngspice; the choice "
                          "of the pfet width needs every gate on")

    # interpolate each side on the width grid, then take the smallest worst difference
    count = round((PFET_CANDIDATES[-1] - PFET_CANDIDATES[0]) / WIDTH_GRID_UM)
    widths = np.round(PFET_CANDIDATES[0] + WIDTH_GRID_UM * np.arange(count + 1), 2)
    difference = np.stack([np.abs(1.0 / np.interp(widths, PFET_CANDIDATES, high[point])
                                  - 1.0 / np.interp(widths, PFET_CANDIDATES, low[point]))
                           for point in range(len(high))])
    worst = difference.max(axis=0)
    best = int(np.argmin(worst))
    if best in (0, len(widths) - 1):
        raise SizingError(f"the pfet width that balances the unit gate lies at the edge of the "
                          f"candidates ({widths[best]:g} um); widen PFET_CANDIDATES")
    start = int(np.argmin(np.abs(widths - PFET_START_W)))
    return {
        "candidates": list(PFET_CANDIDATES),
        "grid_um": WIDTH_GRID_UM,
        "nfet_w": NFET_UNIT_W,
        "pfet_w": float(widths[best]),
        "ratio": float(widths[best]) / NFET_UNIT_W,
        "predicted_max_difference_ohm": float(worst[best]),
        "start_pfet_w": PFET_START_W,
        "start_max_difference_ohm": float(worst[start]),
        "runs": len(decks),
    }


def switch_deck(corner, temps, vdds, unit, table, bits=BITS):
    """Every bit's switch pair high and low as drawn, the termination gate and a mid-rail unit gate."""
    single = single_finger(unit["nfet_w"], unit["pfet_w"])
    lines = [f"switch pairs at corner {corner['name']}",
             f".lib {kit.spice_library()} {corner['process']}", FINGER_BINNING,
             f"vsup vdd 0 {vdds[0]:g}"]
    currents, charges = [], []
    for bit in range(bits):
        size = table["bits"][bit]

        # leg driven high: the gate to VREFH on, the gate to VREFL off
        lines.append(f"vh{bit} sh{bit} vdd dc {-LEG_OFFSET_V:g} ac 1")
        lines += gate_lines(f"hh{bit}", f"sh{bit}", "vdd", True, size)
        lines += gate_lines(f"hl{bit}", f"sh{bit}", "0", False, size)

        # leg driven low
        lines.append(f"vl{bit} sl{bit} 0 dc {LEG_OFFSET_V:g} ac 1")
        lines += gate_lines(f"lh{bit}", f"sl{bit}", "vdd", False, size)
        lines += gate_lines(f"ll{bit}", f"sl{bit}", "0", True, size)
        currents += [f"i(vh{bit})", f"i(vl{bit})"]
        charges += [f"imag(i(vh{bit}))", f"imag(i(vl{bit}))"]

    # termination gate, always on to VREFL, and a unit gate to VREFH at half the supply
    lines.append(f"vt st 0 dc {LEG_OFFSET_V:g} ac 1")
    lines += gate_lines("t", "st", "0", True, table["term"])
    lines += ["emid mid 0 vdd 0 0.5", f"vm sm mid dc {-LEG_OFFSET_V:g}"]
    lines += gate_lines("m", "sm", "mid", True, single)
    currents += ["i(vt)", "i(vm)"]
    charges += ["imag(i(vt))"]
    steps = ["op", *prints(currents), f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
             *prints(charges)]
    return "\n".join(lines + control_loop(temps, vdds, steps)), currents + charges


def measure_switches(limits, unit, table, work=None, bits=BITS):
    """Resistance and leg capacitance of every switch at every corner, temperature and supply.

    Bit 0 is one finger of the unit on each device, so its resistances are the unit's.
    """
    temps, vdds = grid_values(limits, "temps"), grid_values(limits, "vdds")
    decks, names = {}, None
    for corner in limits["corners"]:
        decks[f"switch_{corner['name']}"], names = switch_deck(corner, temps, vdds, unit, table,
                                                               bits)
    print(f"measuring the switches: {len(decks)} ngspice runs", flush=True)
    runs = run_decks(decks, work)
    omega = 2 * math.pi * AC_FREQUENCY_HZ

    points = []
    for corner in limits["corners"]:
        label = f"switch_{corner['name']}"
        for (temp, vdd), values in read_points(label, runs[label], temps, vdds, names).items():
            switches = []
            for bit in range(bits):
                high, low = values[f"i(vh{bit})"], -values[f"i(vl{bit})"]
                if high <= 0 or low <= 0:
                    raise garbled(label, runs[label], f"the switch of bit {bit} conducts no current "
                                                      f"at {temp:g} C and {vdd:g} V")
                switches.append({"units": 2 ** bit, "high_ohm": LEG_OFFSET_V / high,
                                 "low_ohm": LEG_OFFSET_V / low,
                                 "high_farad": -values[f"imag(i(vh{bit}))"] / omega,
                                 "low_farad": -values[f"imag(i(vl{bit}))"] / omega})
            points.append({
                "corner": corner["name"], "process": corner["process"], "temp": temp, "vdd": vdd,
                "unit_high_ohm": switches[0]["high_ohm"], "unit_low_ohm": switches[0]["low_ohm"],
                "term_ohm": -LEG_OFFSET_V / values["i(vt)"],
                "term_farad": -values["imag(i(vt))"] / omega,
                "mid_ohm": LEG_OFFSET_V / values["i(vm)"],
                "bits": switches})

    largest = max(points, key=lambda point: max(point["unit_high_ohm"], point["unit_low_ohm"]))
    spread = max(points, key=lambda point: abs(point["unit_high_ohm"] - point["unit_low_ohm"]))
    mid = max(points, key=lambda point: point["mid_ohm"])
    sides = {side: [point[f"unit_{side}_ohm"] for point in points] for side in ("high", "low")}
    drift = {side: max(values) - min(values) for side, values in sides.items()}
    return {
        "leg_offset_v": LEG_OFFSET_V,
        "ac_frequency_hz": AC_FREQUENCY_HZ,
        "temps": temps,
        "vdds": vdds,
        "points": points,
        "largest": {key: largest[key] for key in ("corner", "process", "temp", "vdd",
                                                  "unit_high_ohm", "unit_low_ohm")},
        "max_difference": {"corner": spread["corner"], "temp": spread["temp"], "vdd": spread["vdd"],
                           "ohm": abs(spread["unit_high_ohm"] - spread["unit_low_ohm"])},
        "mid_worst": {key: mid[key] for key in ("corner", "temp", "vdd", "mid_ohm",
                                                "unit_high_ohm", "unit_low_ohm")},
        "drift_ohm": max(drift.values()),
        "drift_side": max(drift, key=drift.get),
        "runs": len(decks),
    }


# switch-induced linearity

def both(entry, key):
    """The larger of a figure's scaled and drawn values at one point."""
    return max(entry["scaled"][key], entry["drawn"][key])


def ladder_figures(ohms, high, low, termination_switch, vdds):
    """Linearity figures of ideal ladders of unit R with the given switches, VREFH = vdd.

    ohms, termination_switch and vdds have one value per ladder, high and low n per ladder.
    """
    ohms, vdds = np.asarray(ohms, dtype=float), np.asarray(vdds, dtype=float)
    bits = np.shape(high)[1]
    result = {}
    for vdd in sorted(set(vdds.tolist())):
        rows = np.flatnonzero(vdds == vdd)
        legs = 2 * ohms[rows, None] * np.ones(bits)
        rungs = ohms[rows, None] * np.ones(bits - 1)
        volts, current = nodal.ladder_transfer(
            legs, rungs, 2 * ohms[rows], vrefh=float(vdd), vrefl=0.0,
            switch_high=np.asarray(high)[rows], switch_low=np.asarray(low)[rows],
            switch_termination=np.asarray(termination_switch, dtype=float)[rows])
        for key, values in linearity.figures(volts, float(vdd), 0.0, current).items():
            result.setdefault(key, np.zeros(len(ohms), dtype=np.asarray(values).dtype))[rows] = values
    return result


def switch_linearity(width, length, limits, switch, bits=BITS):
    """DNL, INL, gain error and VREF current of the ladder with measured switches at every point.

    scaled: bit i has the unit gate's resistances divided by 2^i and the termination the unit's
    resistance to VREFL. drawn: each bit's multi-finger devices as measured. alone: only bit b
    differs between its two sides, every other switch at the unit's resistance to VREFL scaled.
    """
    corners = {corner["name"]: corner for corner in limits["corners"]}
    points = switch["points"]
    scale = 2.0 ** -np.arange(bits)
    ohms = np.array([unit_resistance(width, length, corners[point["corner"]], point["temp"])
                     for point in points])
    vdds = np.array([point["vdd"] for point in points])
    unit_high = np.array([point["unit_high_ohm"] for point in points])
    unit_low = np.array([point["unit_low_ohm"] for point in points])

    scaled = ladder_figures(ohms, unit_high[:, None] * scale, unit_low[:, None] * scale,
                            unit_low, vdds)
    drawn = ladder_figures(
        ohms, [[entry["high_ohm"] for entry in point["bits"]] for point in points],
        [[entry["low_ohm"] for entry in point["bits"]] for point in points],
        [point["term_ohm"] for point in points], vdds)

    # one bit at a time
    count = len(points)
    low = np.repeat(unit_low[:, None] * scale, bits, axis=0)
    high = low.copy()
    rows = np.arange(count * bits)
    high[rows, rows % bits] = (np.repeat(unit_high, bits) * np.tile(scale, count))
    alone = ladder_figures(np.repeat(ohms, bits), high, low, np.repeat(unit_low, bits),
                           np.repeat(vdds, bits))
    alone_dnl = alone["dnl_max_lsb"].reshape(count, bits)

    entries = []
    for number, point in enumerate(points):
        entry = {key: point[key] for key in ("corner", "temp", "vdd")}
        entry["ohm"] = float(ohms[number])
        for name, figures in (("scaled", scaled), ("drawn", drawn)):
            entry[name] = {key: float(figures[key][number]) if "code" not in key
                           else int(figures[key][number]) for key in figures}
        entry["bit_alone_dnl_lsb"] = [float(value) for value in alone_dnl[number]]
        entries.append(entry)

    def worst(key, row):
        chosen = [entry for entry in entries if on_grid(entry, limits["rows"][row])]
        best = max(chosen, key=lambda entry: both(entry, key))
        form = max(("scaled", "drawn"), key=lambda name: best[name][key])
        return {"corner": best["corner"], "temp": best["temp"], "vdd": best["vdd"], "form": form,
                "value": best[form][key], "code": best[form][key.replace("max_lsb", "worst_code")],
                "scaled": best["scaled"][key], "drawn": best["drawn"][key]}

    dnl_limit = limits["rows"]["dnl"]["max"] * SWITCH_SHARE["dnl"]
    inl_limit = limits["rows"]["inl"]["max"] * SWITCH_SHARE["inl"]
    dnl, inl = worst("dnl_max_lsb", "dnl"), worst("inl_max_lsb", "inl")
    gain = max(entries, key=lambda entry: both(entry, "gain_error_lsb"))
    current = max((entry for entry in entries if on_grid(entry, limits["rows"]["vref_current"])),
                  key=lambda entry: entry["scaled"]["iref_max_ua"])
    return {
        "share": dict(SWITCH_SHARE),
        "row_limits_lsb": {row: limits["rows"][row]["max"] for row in ("dnl", "inl")},
        "points": entries,
        "dnl": dnl,
        "inl": inl,
        "dnl_limit_lsb": dnl_limit,
        "inl_limit_lsb": inl_limit,
        "dnl_margin_lsb": dnl_limit - dnl["value"],
        "inl_margin_lsb": inl_limit - inl["value"],
        "gain_error": {"corner": gain["corner"], "temp": gain["temp"], "vdd": gain["vdd"],
                       "scaled": gain["scaled"]["gain_error_signed_lsb"],
                       "drawn": gain["drawn"]["gain_error_signed_lsb"]},
        "vref_current": {"corner": current["corner"], "temp": current["temp"],
                         "vdd": current["vdd"], "current_ua": current["scaled"]["iref_max_ua"],
                         "code": current["scaled"]["iref_worst_code"]},
    }


def inequality_table(switch, linearity_points, bits=BITS):
    """Inequality 16.22, 2R >= (2/3) 2^(n+1) dr, per bit at its worst point, and for the drift."""
    factor = 2.0 / 3.0 * 2 ** (bits + 1)
    rows = []
    for bit in range(bits):
        candidates = []
        for point, entry in zip(switch["points"], linearity_points):
            drawn = point["bits"][bit]
            difference = abs(drawn["high_ohm"] - drawn["low_ohm"])
            candidates.append({"corner": point["corner"], "temp": point["temp"],
                               "vdd": point["vdd"], "dr_ohm": difference,
                               "two_r_ohm": 2 * entry["ohm"], "needed_ohm": factor * difference,
                               "bit_alone_dnl_lsb": entry["bit_alone_dnl_lsb"][bit],
                               "ladder_dnl_lsb": entry["scaled"]["dnl_max_lsb"]})
        worst = max(candidates, key=lambda candidate: candidate["needed_ohm"] / candidate["two_r_ohm"])
        worst.update({"bit": bit, "units": 2 ** bit,
                      "ratio": worst["needed_ohm"] / worst["two_r_ohm"]})
        worst["holds"] = bool(worst["ratio"] <= 1.0)
        rows.append(worst)

    # the drift of a unit gate over the grid taken as dr
    two_r = [2 * entry["ohm"] for entry in linearity_points]
    needed = factor * switch["drift_ohm"]
    return {
        "factor": factor,
        "bits": rows,
        "drift": {"dr_ohm": switch["drift_ohm"], "side": switch["drift_side"], "needed_ohm": needed,
                  "two_r_min_ohm": min(two_r), "two_r_max_ohm": max(two_r),
                  "ratio_min": needed / max(two_r), "ratio_max": needed / min(two_r),
                  "allowed_min_ohm": min(two_r) / factor, "allowed_max_ohm": max(two_r) / factor},
    }
