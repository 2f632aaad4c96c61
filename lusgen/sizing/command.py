"""Sizing command"""

import argparse
import json
import sys
from pathlib import Path

from lusgen.files import write_text
from lusgen.sizing.area import block_area
from lusgen.sizing.compare import second_simulations
from lusgen.sizing.limits import LIMITS, SizingError, read_limits
from lusgen.sizing.opamp import BIPOLAR_LIMITS, compare_model, size_opamp
from lusgen.sizing.report import misses, report
from lusgen.sizing.runs import keep_runs_in
from lusgen.sizing.resistor import (BITS, DEVICE, DUMMIES_PER_END, LENGTH_STEP_UM, SAMPLES, SEED,
                                    TARGET_PERCENTILE, TARGET_UNIT_OHM, choose_width,
                                    device_choice, mismatch_draws, resistance_grid, vref_currents)
from lusgen.sizing.settling import length_tradeoff, settling_times
from lusgen.sizing.switches import (GATE_L, choose_unit, finger_cap, finger_table,
                                    inequality_table, measure_switches, switch_linearity)


# whole sizing

def size(limits, work=None, compare=False, opamp_limits=BIPOLAR_LIMITS):
    draws = mismatch_draws()
    tried, chosen = choose_width(limits, draws)
    if chosen is None:
        widest = tried[-1]
        raise SizingError(
            f"dnl: no kit width meets the sizing target; at {widest['width']} um the "
            f"{TARGET_PERCENTILE:g}th percentile of the largest |DNL| is "
            f"{widest['dnl_p99_lsb']:.3f} LSB against the dnl limit of "
            f"{limits['rows']['dnl']['max']:g} LSB")
    width, length = chosen["width"], chosen["length"]

    # switch unit, then every switch at every point
    choice = choose_unit(limits, work)
    unit = {"nfet_w": choice["nfet_w"], "pfet_w": choice["pfet_w"], "l": GATE_L}
    cap = finger_cap(work)
    caps = {"n": cap["limit_um"], "p": cap["limit_um"]}
    fingers = finger_table(unit, cap["limit_um"])
    drawn = {**unit, **fingers, "finger_cap_um": caps}
    switch = measure_switches(limits, unit, fingers, work)
    switched = switch_linearity(width, length, limits, switch)
    current = vref_currents(width, length, limits)
    current["worst_with_switches"] = switched["vref_current"]
    estimates = {
        "device_choice": device_choice(width, length, draws, limits),
        "unit_width": {"samples": SAMPLES, "seed": SEED, "percentile": TARGET_PERCENTILE,
                       "limit_lsb": limits["rows"]["dnl"]["max"], "tried": tried,
                       "width": width},
        "monotonic": {"samples": SAMPLES, "yield": chosen["monotonic_yield"],
                      "limit": limits["rows"]["monotonic"]["min"],
                      "margin": chosen["monotonic_yield"] - limits["rows"]["monotonic"]["min"]},
        "unit_length": {"target_ohm": TARGET_UNIT_OHM, "step_um": LENGTH_STEP_UM,
                        "length": length,
                        "tradeoff": length_tradeoff(width, length, limits, switch)},
        "resistance": resistance_grid(width, length, limits),
        "vref_current": current,
        "settling": settling_times(width, length, limits, switch),
        "area": block_area(width, length, limits, drawn, caps),
        "finger_cap": cap,
        "switch_choice": choice,
        "switch_measurement": switch,
        "switch_linearity": switched,
        "inequality_16_22": inequality_table(switch, switched["points"]),
    }
    sizing = {
        "bits": BITS,
        "resistor": {"device": DEVICE, "width": width, "length": length,
                     "dummies_per_end": DUMMIES_PER_END,
                     "unit_ohm_tt": estimates["resistance"]["tt_27_ohm"],
                     "sigma_unit": chosen["sigma_unit"]},
        "switch": drawn,
        "limits_file": limits["path"],
        "estimates": estimates,
    }
    if compare:
        sizing["second_simulations"] = second_simulations(sizing, limits, work)

    # op-amp of the bipolar option, checked against the AC bench every time
    if opamp_limits is not None:
        sizing["opamp5v"], opamp = size_opamp(sizing, work, opamp_limits)
        estimates["opamp5v"] = opamp
        opamp["comparison"] = compare_model(sizing, opamp, work)
    return sizing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand sizing of the R-2R ladder DAC")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--bipolar-limits", default=str(BIPOLAR_LIMITS),
                        help="limits of the bipolar option, whose op-amp rows size opamp5v")
    parser.add_argument("--json", default="build/sizing.json")
    parser.add_argument("--report", default="build/sizing.md")
    parser.add_argument("--compare", action="store_true",
                        help="run the second simulations of settling, VREF current and switches")
    parser.add_argument("--work", help="keep the ngspice run folders under this folder (each run is then run)")
    args = parser.parse_args(argv)

    # unchanged decks are taken from the run store beside the sizing
    keep_runs_in(Path(args.json).parent / "sizing_runs")
    try:
        limits = read_limits(args.limits)
        sizing = size(limits, args.work, args.compare, args.bipolar_limits)
    except SizingError as error:
        sys.exit(f"error: {error}")
    finally:
        keep_runs_in(None)
    failures = misses(sizing)
    text = report(sizing, failures)
    print(text)

    # write the report always, the sizing only when every figure meets its limit
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    if failures:
        sys.exit("error: sizing misses the specification:\n  " + "\n  ".join(failures)
                 + f"\n{args.json} was not written")
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    if write_text(args.json, json.dumps(sizing, indent=2) + "\n"):
        print(f"wrote {args.json} and {args.report}")
    else:
        print(f"wrote {args.report}; {args.json} holds this sizing already and was left as it was")
