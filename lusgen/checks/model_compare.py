"""Verilog-A model against the extracted block"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lusgen.benches import settling
from lusgen.benches.data import BenchError, read_wrdata
from lusgen.benches.deck import with_cells
from lusgen.datasheet import standin
from lusgen.datasheet.spec import DatasheetError, read_limits
from lusgen.spice import run_batch
from lusgen.views import model_params
from lusgen.views.model_params import ModelError

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build" / "osdi" / "r2r_dac8.osdi"
EXTRACTED = ROOT / "build" / "extracted"
BENCHES = ROOT / "build" / "benches"
WORK = ROOT / "build" / "model_compare"
LIMITS = ROOT / "signoff" / "r2r_dac8.limits.toml"
SPICEINIT = ROOT / "cace" / "spiceinit"
CELL = "r2r_dac8"
PORTS = "D0 D1 D2 D3 D4 D5 D6 D7 VREFH VREFL OUT VDD VSS"
CODES = 256

# agreement the model must show
VOLTAGE_LIMIT_LSB = 0.05
CURRENT_LIMIT = 0.02
SETTLING_LIMIT = 0.10

BENCH_NAMES = ("linearity", "settling")
SAYS = "the model differs from the extracted block"


class CompareError(Exception):
    pass


@dataclass
class Outcome:
    """What one bench printed on one device at one point."""
    volts: np.ndarray = None
    current: np.ndarray = None
    settle_us: float = None


@dataclass
class Row:
    point: str
    figure: str
    block: float
    model: float
    difference: float
    limit: float
    unit: str
    where: str

    @property
    def agrees(self):
        return abs(self.difference) <= self.limit


def block_deck(bench, limits, point, benches=BENCHES, extracted=EXTRACTED):
    """The bench on the extracted block, as the datasheet's stand-in and make mc400 make it."""
    name, temp, vdd = point
    try:
        return standin.deck(bench, limits, {"corner": name, "temp": temp, "vdd": vdd},
                            Path(extracted) / f"{CELL}.spice", benches=benches)
    except DatasheetError as error:
        raise CompareError(str(error)) from None


def model_card(values):
    return f".model {CELL}_model {CELL} " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


def model_deck(bench, point, values, osdi=OSDI, benches=BENCHES):
    """The same bench with the compiled model in place of the block, its parameters set for the point."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise CompareError(f"{osdi} is missing; run make views first")
    _, temp, vdd = point
    head = [f"* tb_{bench} on the Verilog-A model of {CELL} at {model_params.label(*point)}",
            ".control", f"pre_osdi {osdi.resolve()}", ".endc", f".temp {temp:g}", f".param vdd={vdd:g}",
            f".subckt {CELL} {PORTS}", f"nmodel {PORTS} {CELL}_model", ".ends", model_card(values)]
    return with_cells(Path(benches) / f"tb_{bench}.spice", head, None, [], CompareError)


def read_linearity(folder):
    codes, (volts, current) = read_wrdata(folder, "linearity.txt", ["v(out)", "i(vrefh)"], rows=CODES)
    if np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise BenchError(f"{folder}/linearity.txt does not step the codes 0 to {CODES - 1}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current))):
        raise BenchError(f"{folder}/linearity.txt holds a value that is not finite")
    return Outcome(volts=volts, current=current)


def read_settling(folder, vdd):
    """The settling time in us, infinite where OUT has not settled within the bench's hold."""
    try:
        figures = settling.measure(Path(folder), vdd)
    except settling.NotSettled as error:
        settling.progress(settling.BENCH, f"not settled: {error}")
        return Outcome(settle_us=math.inf)
    value = figures.get("t_settle_us")
    if value is None or not np.isfinite(value) or value <= 0:
        raise BenchError(f"{folder}: the settling bench gives no settling time ({value!r})")
    return Outcome(settle_us=float(value))


def run_one(task):
    """One deck in its own folder, one ngspice thread, read as its bench."""
    folder = Path(task["folder"])
    try:
        run_batch(task["deck"], folder, f"tb_{task['bench']}.spice", error=CompareError, init=SPICEINIT.read_text())
        if task["bench"] == "linearity":
            return read_linearity(folder)
        return read_settling(folder, task["vdd"])
    except (BenchError, OSError) as error:
        raise CompareError(f"{folder}: {error}") from None


def run_tasks(tasks, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(tasks, pool.map(run_one, tasks.values())))
    return found


def block_tasks(limits, points, work, benches=BENCHES, extracted=EXTRACTED):
    tasks = {}
    for point in points:
        for bench in BENCH_NAMES:
            folder = Path(work) / "block" / bench / folder_name(point)
            tasks[("block", bench, point)] = {"bench": bench, "vdd": point[2], "folder": folder,
                                              "deck": block_deck(bench, limits, point, benches, extracted)}
    return tasks


def model_tasks(points, parameters, work, osdi=OSDI, benches=BENCHES, name="model"):
    tasks = {}
    for point in points:
        values = parameters[model_params.label(*point)]
        for bench in BENCH_NAMES:
            folder = Path(work) / name / bench / folder_name(point)
            tasks[(name, bench, point)] = {"bench": bench, "vdd": point[2], "folder": folder,
                                           "deck": model_deck(bench, point, values, osdi, benches)}
    return tasks


def folder_name(point):
    name, temp, vdd = point
    return f"{name}_temp_{temp:g}_vdd_{vdd:g}"


def compare_point(label, vdd, block, model):
    """Rows of one point: the largest output and current differences and the settling time."""
    lsb = vdd / CODES
    volts = (model["linearity"].volts - block["linearity"].volts) / lsb
    worst = int(np.argmax(np.abs(volts)))
    rows = [Row(label, "output voltage", block["linearity"].volts[worst], model["linearity"].volts[worst],
                volts[worst], VOLTAGE_LIMIT_LSB, "LSB", f"code {worst}")]

    # no current flows from VREFH at code 0, so code 1's current scales its difference
    current_block, current_model = block["linearity"].current, model["linearity"].current
    scale = np.abs(current_block).copy()
    scale[0] = abs(current_block[1])
    if np.any(scale <= 0):
        raise CompareError(f"{label}: the block draws no VREFH current at code "
                           f"{int(np.flatnonzero(scale <= 0)[0])}, so the current cannot be compared")
    relative = (current_model - current_block) / scale
    worst = int(np.argmax(np.abs(relative)))
    rows.append(Row(label, "VREFH current", current_block[worst] * 1e6, current_model[worst] * 1e6,
                    relative[worst], CURRENT_LIMIT, "relative", f"code {worst}"))

    # a model that does not settle within the hold differs without bound
    settle_block, settle_model = block["settling"].settle_us, model["settling"].settle_us
    if not math.isfinite(settle_block):
        raise CompareError(f"{label}: the extracted block does not settle within the bench's hold")
    rows.append(Row(label, "settling time", settle_block, settle_model, (settle_model - settle_block) / settle_block,
                    SETTLING_LIMIT, "relative", "0 to 255 and back"))
    return rows


def compare(points, found, model_name="model"):
    rows = []
    for point in points:
        block = {bench: found[("block", bench, point)] for bench in BENCH_NAMES}
        model = {bench: found[(model_name, bench, point)] for bench in BENCH_NAMES}
        rows += compare_point(model_params.label(*point), point[2], block, model)
    return rows


def figure_text(row, value):
    if row.figure == "VREFH current":
        return f"{value:.4f} uA"
    if row.figure == "settling time":
        return f"{value:.4f} us" if math.isfinite(value) else "not settled"
    return f"{value:.6f} V"


def difference_text(row):
    if row.unit == "LSB":
        return f"{row.difference:+.5f} LSB", f"{row.limit:g} LSB"
    if not math.isfinite(row.difference):
        return "beyond the hold", f"{row.limit * 100:g} %"
    return f"{row.difference * 100:+.3f} %", f"{row.limit * 100:g} %"


def table(rows):
    lines = ["| Point | Figure | Where | Extracted block | Model | Difference | Limit | Verdict |",
             "|---|---|---|--:|--:|--:|--:|---|"]
    for row in rows:
        difference, limit = difference_text(row)
        lines.append(f"| {row.point} | {row.figure} | {row.where} | {figure_text(row, row.block)} | "
                     f"{figure_text(row, row.model)} | {difference} | {limit} | "
                     f"{'agrees' if row.agrees else 'differs'} |")
    return "\n".join(lines) + "\n"


def summary(rows):
    lines = []
    for figure in ("output voltage", "VREFH current", "settling time"):
        chosen = [row for row in rows if row.figure == figure]
        if not chosen:
            raise CompareError(f"no row of the {figure}")
        worst = max(chosen, key=lambda row: abs(row.difference))
        lines.append(f"largest {figure} difference: {difference_text(worst)[0]} at {worst.point}, {worst.where}")
    failed = [row for row in rows if not row.agrees]
    for row in failed:
        lines.append(f"differs: {row.figure} at {row.point}, {row.where}: {difference_text(row)[0]} "
                     f"against a limit of {difference_text(row)[1]}")
    if failed:
        lines.append(f"FAIL: {SAYS} in {len(failed)} of {len(rows)} figures")
    else:
        lines.append(f"PASS: the model agrees with the extracted block in all {len(rows)} figures")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the linearity and settling benches with the Verilog-A model "
                                                 "and with the extracted r2r_dac8 at three points")
    parser.add_argument("--osdi", default=str(OSDI))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--markdown", help="write the table here")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    start = time.monotonic()
    points = model_params.POINTS
    try:
        limits = read_limits(LIMITS)
        parameters = model_params.measure(points, Path(args.extracted) / f"{CELL}.spice",
                                          work=Path(args.work) / "params")
        tasks = {**block_tasks(limits, points, args.work, extracted=args.extracted),
                 **model_tasks(points, parameters, args.work, args.osdi)}
        print(f"model compare: {len(tasks)} runs on {args.jobs} workers in {args.work}", flush=True)
        rows = compare(points, run_tasks(tasks, args.jobs))
        lines = summary(rows)
    except (CompareError, ModelError, DatasheetError) as error:
        print(f"model compare: error: {error}")
        print("FAIL: the comparison could not be made")
        return 1
    text = table(rows)
    print(text, end="")
    if args.markdown:
        Path(args.markdown).write_text(text + "\n" + "\n".join(lines[:-1]) + "\n")
    print(f"model compare: {time.monotonic() - start:.1f} s")
    for line in lines:
        print(line)
    return 0 if lines[-1].startswith("PASS") else 1


if __name__ == "__main__":
    sys.exit(main())
