"""Bench decks of opamp5v"""

from pathlib import Path

from lusgen import kit
from lusgen.files import write_text
from lusgen.benches import opamp_ac, opamp_swing

GENERATOR = "lusgen.benches.opamp_decks"
CELL = "opamp5v"
NAMES = ("opamp_ac", "opamp_swing", "opamp_offset")

# AC sweep of the loop; its first point is the DC gain
SWEEP = "dec 20 1 1g"

# the open-loop copy holds its inverting input at the operating point through these
SERVO_OHM = 1e9
HOLD_FARAD = 1.0

SWEEP_STEP = 0.002
STEP_TIME = 5e-9
STEP_EDGE = 2e-9


def network(sizing):
    """The unit resistor's model and length, and the code-0 network of the opamp5v entry."""
    resistor = sizing["resistor"]
    entry = sizing["opamp5v"]["network"]
    return (kit.resistor_name(resistor["device"], resistor["width"]), resistor["length"],
            entry["feedback_cap"], entry["summing_node_f"], entry["load_f"],
            sizing["opamp5v"]["currents"]["ibias_a"])


def feedback_lines(suffix, out, summing, sizing, with_cap=True):
    """R_f from OUT to the summing node, with C_f across it, and R_o = 2R to VREFL (ground)."""
    model, length, cap, _, _, _ = network(sizing)
    lines = [f"xrf{suffix} {out} {summing} 0 {model} l={length:g}"]
    if with_cap:
        lines.append(f"xcf{suffix} {out} {summing} {kit.MIM['model']} w={cap['w']:g} l={cap['l']:g}")
    lines += [f"xro{suffix}a {summing} ro_mid{suffix} 0 {model} l={length:g}",
              f"xro{suffix}b ro_mid{suffix} 0 0 {model} l={length:g}"]
    return lines


def ac_control():
    voltages = " ".join(opamp_ac.VOLTAGES)
    currents = " ".join(opamp_ac.CURRENTS)
    return ["op",
            "alter vinject ac = 1",
            f"ac {SWEEP}",
            f"wrdata {opamp_ac.VOLTAGE_FILE} {voltages}",
            "alter vinject ac = 0",
            "alter iinject ac = 1",
            f"ac {SWEEP}",
            f"wrdata {opamp_ac.CURRENT_FILE} {currents}"]


def ac_deck(sizing, control=None):
    """Loop gain at code 0 by Middlebrook's double injection, and the open-loop gain.

    control replaces the steps of the .control block, for an operating point of the same circuit.
    """
    _, _, _, summing, load, ibias = network(sizing)
    lines = [
        "opamp_ac: loop gain of opamp5v in the feedback network of r2r_dac8_bipolar at code 0",
        f"* written by {GENERATOR} from the sizing; figures by lusgen.benches.opamp_ac",
        "",
        "vvdd vdd 0 {vdd}",
        "vcm vcm 0 {vdd/2}",
        f"ibias vdd bias {ibias:g}",
        f"ibias_open vdd bias_open {ibias:g}",
        "",
        "* the loop, broken at INN by a series voltage source and a shunt current source",
        f"xdut vcm inn out bias vdd 0 {CELL}",
        "vinject inn sum dc 0 ac 0",
        "iinject 0 sum dc 0 ac 0",
        *feedback_lines("", "out", "sum", sizing),
        f"csum sum 0 {summing:g}",
        f"cload out 0 {load:g}",
        "",
        "* open loop, R_f to the summing node held at its operating point, 2 pF on OUT",
        f"xopen vcm inn_open out_open bias_open vdd 0 {CELL}",
        f"rservo inn_open sum_open {SERVO_OHM:g}",
        f"cdrive inn_open drive {HOLD_FARAD:g}",
        "vdrive drive 0 dc 0 ac 1",
        f"chold sum_open 0 {HOLD_FARAD:g}",
        *feedback_lines("_open", "out_open", "sum_open", sizing, with_cap=False),
        f"cload_open out_open 0 {load:g}",
        "",
        ".control",
        *(ac_control() if control is None else control),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def swing_deck(sizing):
    """An inverting stage of gain -1 about vdd/2 with unit resistors, swept and stepped."""
    model, length, _, _, load, ibias = network(sizing)
    swing = opamp_swing
    half = swing.STEP_HALF_V
    period = 2 * (swing.RISE_AT - swing.FALL_AT)
    width = swing.RISE_AT - swing.FALL_AT - STEP_EDGE
    pulse = (f"pulse({{0.5 - {half:g}/vdd}} {{0.5 + {half:g}/vdd}} {swing.FALL_AT:g} "
             f"{STEP_EDGE:g} {STEP_EDGE:g} {width:g} {period:g})")
    lines = [
        "opamp_swing: output swing and slew of opamp5v as an inverting stage of gain -1",
        f"* written by {GENERATOR} from the sizing; figures by lusgen.benches.opamp_swing",
        "",
        "vvdd vdd 0 {vdd}",
        "vcm vcm 0 {vdd/2}",
        f"ibias vdd bias {ibias:g}",
        f"vshare share 0 dc 0.5 {pulse}",
        "ein in 0 share 0 {vdd}",
        f"xdut vcm inn out bias vdd 0 {CELL}",
        f"xrin in inn 0 {model} l={length:g}",
        f"xrf out inn 0 {model} l={length:g}",
        f"cload out 0 {load:g}",
        "",
        ".control",
        f"dc vshare 0 1 {SWEEP_STEP:g}",
        f"wrdata {swing.SWEEP_FILE} v(out)",
        f"tran {STEP_TIME:g} {swing.STOP:g} 0 {STEP_TIME:g}",
        f"wrdata {swing.STEP_FILE} v(out)",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_deck(sizing):
    _, _, _, _, load, ibias = network(sizing)
    lines = [
        "opamp_offset: input offset of opamp5v as a unity follower at vdd/2",
        f"* written by {GENERATOR} from the sizing",
        "",
        "vvdd vdd 0 {vdd}",
        "vcm inp 0 {vdd/2}",
        f"ibias vdd bias {ibias:g}",
        f"xdut inp out out bias vdd 0 {CELL}",
        f"cload out 0 {load:g}",
        "",
        ".control",
        "op",
        "let offset_mv = 1000 * (v(out) - v(inp))",
        "print offset_mv",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_decks(sizing, folder):
    """build/benches/NAME.spice for every bench of opamp5v."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = {"opamp_ac": ac_deck(sizing), "opamp_swing": swing_deck(sizing),
             "opamp_offset": offset_deck(sizing)}
    paths = []
    for name in NAMES:
        path = folder / f"{name}.spice"
        write_text(path, decks[name])
        paths.append(path)
    return paths
