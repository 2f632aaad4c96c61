"""Benches against the hand models"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from lusgen import kit, linearity, nodal
from lusgen.benches import settling as settling_bench
from lusgen.benches.data import BenchError, read_wrdata
from lusgen.benches.deck import with_cells
from lusgen.spice import run_batch

POINT = {"corner": "tt", "process": "tt", "temp": 27.0, "vdd": 3.0}
CELLS = ["r2r_dac8", "r2r_ladder8", "sw_term"] + [f"sw_bit{bit}" for bit in range(8)]
BITS = 8
CODE_LIMIT_LSB = 0.05
FIGURE_LIMIT_LSB = 0.03
SETTLING_LIMIT = 0.20


class CompareError(RuntimeError):
    pass


def wrapper(bench, spice, point=POINT):
    """The bench deck with the models, supply, temperature and cells that the sign-off supplies."""
    head = [f".lib {kit.spice_library()} {point['process']}", ".option wnflag=1",
            f".param vdd={point['vdd']:g}", f".temp {point['temp']:g}"]
    return with_cells(bench, head, spice, CELLS, CompareError)


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing; run make sizing first")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise CompareError(f"{path} is garbled: {error}") from None


def switch_point(sizing, point=POINT):
    """The measured switch resistances of the sizing at one grid point."""
    try:
        points = sizing["estimates"]["switch_measurement"]["points"]
    except (KeyError, TypeError):
        raise CompareError("the sizing holds no switch measurement") from None
    for entry in points:
        if (entry["corner"], entry["temp"], entry["vdd"]) == (point["corner"], point["temp"],
                                                              point["vdd"]):
            return entry
    raise CompareError(f"the sizing has no switch measurement at {point['corner']}, "
                       f"{point['temp']:g} C, {point['vdd']:g} V")


def nodal_outputs(sizing, point=POINT):
    """OUT at every code from the kit's resistor formula and the measured switches."""
    resistor = sizing["resistor"]
    corner = kit.ResistorCorner(process=point["process"], res="nom", temp=point["temp"])
    ohm = kit.high_po_resistance(resistor["width"], resistor["length"], corner)
    switches = switch_point(sizing, point)
    high = [entry["high_ohm"] for entry in switches["bits"]]
    low = [entry["low_ohm"] for entry in switches["bits"]]
    volts, _ = nodal.ladder_transfer([2 * ohm] * BITS, [ohm] * (BITS - 1), 2 * ohm,
                                     vrefh=point["vdd"], vrefl=0.0, switch_high=high,
                                     switch_low=low, switch_termination=switches["term_ohm"])
    return np.asarray(volts, dtype=float)


def compare_codes(bench, model, limit=CODE_LIMIT_LSB):
    """Largest difference between two transfers in LSB of the first, its code and a verdict."""
    bench, model = np.asarray(bench, dtype=float), np.asarray(model, dtype=float)
    if bench.shape != model.shape or bench.ndim != 1:
        raise CompareError(f"transfers of {bench.shape} and {model.shape} codes cannot be compared")
    step = float(linearity.lsb(bench))
    difference = (bench - model) / step
    code = int(np.argmax(np.abs(difference)))
    return {"lsb_v": step, "worst_lsb": float(difference[code]), "worst_code": code,
            "agrees": bool(abs(difference[code]) <= limit)}


def compare_figures(bench, model, limit=FIGURE_LIMIT_LSB):
    """The DNL and INL figures of both transfers, each pair within the limit."""
    rows = []
    for name, function in (("dnl_max_lsb", linearity.dnl_max), ("inl_max_lsb", linearity.inl_max)):
        first, second = function(bench), function(model)
        rows.append({"figure": name, "bench": float(first.value), "model": float(second.value),
                     "bench_code": int(first.code), "model_code": int(second.code),
                     "agrees": bool(abs(first.value - second.value) <= limit)})
    return rows


def compare_settling(bench_us, estimate_us, limit=SETTLING_LIMIT):
    if not bench_us > 0 or not estimate_us > 0:
        raise CompareError(f"settling times of {bench_us} and {estimate_us} us cannot be compared")
    error = estimate_us / bench_us - 1
    return {"bench_us": bench_us, "estimate_us": estimate_us, "error": error,
            "agrees": bool(abs(error) <= limit)}


def settling_estimate(sizing, point=POINT):
    try:
        points = sizing["estimates"]["settling"]["points"]
    except (KeyError, TypeError):
        raise CompareError("the sizing holds no settling estimate") from None
    for entry in points:
        if (entry["corner"], entry["temp"], entry["vdd"]) == (point["corner"], point["temp"],
                                                              point["vdd"]):
            return entry["settle_us"]
    raise CompareError(f"the sizing has no settling estimate at {point['corner']}, "
                       f"{point['temp']:g} C, {point['vdd']:g} V")


def run_bench(name, benches, spice, folder):
    deck = wrapper(Path(benches) / f"tb_{name}.spice", spice)
    start = time.monotonic()
    run_batch(deck, folder, f"tb_{name}.spice", error=CompareError)
    print(f"ran tb_{name} in {time.monotonic() - start:.1f} s in {folder}", flush=True)
    return Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Linearity bench against the nodal solve and "
                                                 "settling bench against the sizing estimate")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--spice", default="build/spice")
    parser.add_argument("--benches", default="build/benches")
    parser.add_argument("--run-dir", default="build/bench_compare")
    args = parser.parse_args(argv)
    point = POINT
    print(f"comparing at {point['corner']}, {point['temp']:g} C, {point['vdd']:g} V")
    failures = []
    try:
        sizing = read_sizing(args.sizing)

        # linearity against the nodal solve
        folder = run_bench("linearity", args.benches, args.spice, Path(args.run_dir) / "linearity")
        _, (volts, _) = read_wrdata(folder, "linearity.txt", ["v(out)", "i(vrefh)"], rows=2 ** BITS)
        model = nodal_outputs(sizing, point)
        codes = compare_codes(volts, model)
        print(f"OUT, bench against nodal: largest difference {codes['worst_lsb']:+.5f} LSB at code "
              f"{codes['worst_code']}, limit {CODE_LIMIT_LSB} LSB")
        if not codes["agrees"]:
            failures.append(f"OUT differs by {codes['worst_lsb']:+.5f} LSB at code {codes['worst_code']}")
        for row in compare_figures(volts, model):
            print(f"{row['figure']}: bench {row['bench']:.5f} LSB at code {row['bench_code']}, "
                  f"nodal {row['model']:.5f} LSB at code {row['model_code']}")
            if not row["agrees"]:
                failures.append(f"{row['figure']} differs by more than {FIGURE_LIMIT_LSB} LSB")

        # settling against the estimate
        folder = run_bench("settling", args.benches, args.spice, Path(args.run_dir) / "settling")
        simulated = settling_bench.measure(folder, point["vdd"])["t_settle_us"]
        settling = compare_settling(simulated, settling_estimate(sizing, point))
        print(f"settling: bench {settling['bench_us']:.4f} us, sizing estimate "
              f"{settling['estimate_us']:.4f} us, {settling['error'] * 100:+.1f} %, limit "
              f"{SETTLING_LIMIT * 100:g} %")
        if not settling["agrees"]:
            failures.append(f"settling estimate is {settling['error'] * 100:+.1f} % off the bench")
    except (CompareError, BenchError, ValueError, kit.KitError) as error:
        print(f"bench_compare: {error}")
        print("FAIL")
        return 1
    for line in failures:
        print(line)
    print("FAIL" if failures else "PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
