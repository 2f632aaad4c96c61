"""Mismatch Monte Carlo of r2r_dac8"""

import argparse
import csv
import json
import math
import re
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lusgen import kit, linearity
from lusgen.benches import linearity as linearity_bench
from lusgen.benches.data import BenchError, read_wrdata
from lusgen.datasheet import plots, standin
from lusgen.datasheet import source
from lusgen.datasheet.source import output_of
from lusgen.datasheet.spec import LIMITS, DatasheetError, corner, read_limits, relative
from lusgen.sizing import resistor
from lusgen.spice import run_batch

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "mc400"
BENCH = ROOT / "build" / "benches" / "tb_linearity.spice"
EXTRACTED = ROOT / "build" / "extracted"
SIZING = ROOT / "build" / "sizing.json"
# the sign-off's ngspice setup, whose numdgt=10 writes linearity.txt to 11 digits as the sign-off's runs
SPICEINIT = ROOT / "cace" / "spiceinit"
DOCUMENT = ROOT / "doc" / "mc400.md"
IMAGE = ROOT / "doc" / "mc400.png"
BLOCK = "r2r_dac8"
CORNER = "tt"
RUN_NAME = "run.sp"
SAMPLES = "samples.csv"
RUN_FACTS = "run.json"
SUMMARY = "summary.json"

# apart from the sign-off's own seeds 1 to 40
FIRST_SEED = 1001
LAST_SEED = 1400

# units of the numpy ladder: two per leg, one per rung, two for the termination
UNITS = 2 * resistor.BITS + (resistor.BITS - 1) + 2

COLUMNS = ("seed", "dnl_max_lsb", "dnl_worst_code", "inl_max_lsb", "inl_worst_code", "monotonic",
           "iref_max_ua")
INTEGER_COLUMNS = ("seed", "dnl_worst_code", "inl_worst_code", "monotonic")
FIGURES = {"dnl_max_lsb": "dnl", "inl_max_lsb": "inl"}
PERCENTILES = (50, 90, 99)

STATISTIC_NAMES = {"p50": "median", "p90": "90th percentile", "p99": "99th percentile", "mean": "mean"}

# the share by which the two 99th percentiles may differ before the difference needs a cause
AGREEMENT = 0.2

# the sizing's own numpy figures
STORED = ("dnl_p95_lsb", "dnl_p99_lsb", "share_over_limit")

# the spread of a 99th percentile, by resampling the run and by drawing sets from the numpy model
BOOTSTRAP_RESAMPLES = 2000
BOOTSTRAP_SEED = 400
MODEL_SETS = 200
MODEL_SEED = 401
SPREAD = (5, 95)

# the major carries, where the largest DNL sits
CARRIES = (127, 63, 191)

# a resistor unit of the kit is two instances in ngspice's show table
UNIT_PART = re.compile(r"r\.xdut\.(x\d+)\.x0\.(rbody|rhead)$")

# the recompute's summary of the samples, written by make mc400 before the report
RECOMPUTE = "recompute.md"


class MonteCarloError(Exception):
    pass


def progress(text):
    print(f"mc400: {text}", flush=True)


# decks and runs

def deck(seed, limits, bench=BENCH, extracted=EXTRACTED):
    """The linearity bench on the extracted block at the tt corner's own point, as the stand-in makes it.

    A seed of None gives the nominal run, with the kit's mismatch switch off.
    """
    netlist = Path(extracted) / f"{BLOCK}.spice"
    if not netlist.is_file():
        raise MonteCarloError(f"{netlist} is missing; run make extract first")
    place = corner(limits, CORNER)
    point = {"corner": CORNER, "temp": place["temp"], "vdd": place["vdd"]}
    try:
        return standin.deck("linearity", limits, point, netlist, seed, benches=Path(bench).parent)
    except DatasheetError as error:
        raise MonteCarloError(str(error)) from None


def tasks(limits, folder, seeds, bench=BENCH, extracted=EXTRACTED):
    """One run for each seed, and the nominal run under the key None."""
    vdd = corner(limits, CORNER)["vdd"]
    found = {}
    for seed in [None, *seeds]:
        name = f"seed_{seed}" if seed is not None else "nominal"
        found[seed] = {"seed": seed, "vdd": vdd, "folder": Path(folder) / name,
                       "deck": deck(seed, limits, bench, extracted)}
    return found


def run_sample(task):
    """Run one deck in a fresh folder, one thread, and read its figures with the bench's post code."""
    folder = task["folder"]
    label = f"seed {task['seed']}" if task["seed"] is not None else "the nominal run"
    if folder.exists():
        shutil.rmtree(folder)
    try:
        run_batch(task["deck"], folder, RUN_NAME, error=MonteCarloError, init=SPICEINIT.read_text())
        figures = linearity_bench.measure(folder, task["vdd"])
        (folder / "post.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))
    except (MonteCarloError, BenchError, OSError) as error:
        raise MonteCarloError(f"{label} in {folder}: {error}") from None
    row = {"seed": task["seed"]}
    for column in COLUMNS[1:]:
        value = figures.get(column)
        if value is None or not math.isfinite(float(value)):
            raise MonteCarloError(f"{label} in {folder}: figure {column} is {value!r}, not a number")
        row[column] = int(value) if column in INTEGER_COLUMNS else float(value)
    return row


def run_all(runs, jobs, runner=run_sample):
    """Every run on a pool of jobs workers. A failed run fails the whole once the others finish."""
    done = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(runner, task) for key, task in runs.items()}
        for count, (key, future) in enumerate(futures.items(), start=1):
            try:
                done[key] = future.result()
            except MonteCarloError as error:
                failures.append(str(error))
            if count % 25 == 0 or count == len(futures):
                progress(f"{count} of {len(futures)} runs done, {len(failures)} failed")
    if failures:
        listed = "\n  ".join(failures[:5])
        more = f"\n  and {len(failures) - 5} more" if len(failures) > 5 else ""
        raise MonteCarloError(f"{len(failures)} of {len(runs)} runs failed:\n  {listed}{more}")
    return done


# samples file

def write_samples(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in sorted(rows, key=lambda row: row["seed"]):
            writer.writerow([row[column] if column in INTEGER_COLUMNS else f"{row[column]:.9g}"
                             for column in COLUMNS])


def read_samples(path):
    """The rows of a samples file, every value checked."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing; run make mc400")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise MonteCarloError(f"{path}: the header is not {','.join(COLUMNS)}")

    # read every row
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise MonteCarloError(f"{path}, line {number}: {len(words)} values where {len(COLUMNS)} belong")
        row = {}
        for column, word in zip(COLUMNS, words):
            try:
                value = int(word) if column in INTEGER_COLUMNS else float(word)
            except ValueError:
                raise MonteCarloError(f"{path}, line {number}: {column} {word!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise MonteCarloError(f"{path}, line {number}: {column} is {word}, not a finite "
                                      "number of at least 0")
            row[column] = value
        if row["monotonic"] != int(row["dnl_max_lsb"] < 1.0):
            raise MonteCarloError(f"{path}, line {number}: monotonic is {row['monotonic']} with a "
                                  f"largest |DNL| of {row['dnl_max_lsb']:g} LSB")
        rows.append(row)

    # check the seeds
    if not rows:
        raise MonteCarloError(f"{path} holds no samples")
    seeds = [row["seed"] for row in rows]
    twice = sorted({seed for seed in seeds if seeds.count(seed) > 1})
    if twice:
        raise MonteCarloError(f"{path}: seed {twice[0]} is there twice")
    return rows


# statistics

def percentiles(values):
    """The 50th, 90th and 99th percentiles, interpolated linearly between the sorted values."""
    values = np.asarray(values, dtype=float)
    return {f"p{level}": float(np.percentile(values, level)) for level in PERCENTILES}


def share_above(values, limit):
    """The share of values strictly above the limit."""
    return float(np.mean(np.asarray(values, dtype=float) > limit))


def worst(rows, figure):
    """The row with the largest figure, the lowest seed on a tie."""
    return min(rows, key=lambda row: (-row[figure], row["seed"]))


def row_limit(limits, name):
    for row in limits["rows"]:
        if row["name"] == name:
            return row["max"]
    raise MonteCarloError(f"the limits have no row named {name}")


def statistics(rows, limits):
    """Percentiles, shares above the row limits, the worst sample and the share monotonic."""
    found = {}
    for figure, name in FIGURES.items():
        values = [row[figure] for row in rows]
        limit = row_limit(limits, name)
        top = worst(rows, figure)
        code = figure.replace("max_lsb", "worst_code")
        found[figure] = {**percentiles(values), "mean": float(np.mean(values)), "limit_lsb": limit,
                         "share_over_limit": share_above(values, limit), "largest": top[figure],
                         "worst_seed": top["seed"], "worst_code": top[code]}
    found["monotonic_share"] = float(np.mean([row["monotonic"] for row in rows]))
    found["samples"] = len(rows)
    return found


def check_distinct(rows):
    """Two seeds with equal figures to every digit mean that the seed did not reach the draws."""
    seen = {}
    for row in rows:
        key = (row["dnl_max_lsb"], row["inl_max_lsb"], row["iref_max_ua"])
        if key in seen:
            raise MonteCarloError(f"seeds {seen[key]} and {row['seed']} give the same figures, so the "
                                  "seed does not set the mismatch draws")
        seen[key] = row["seed"]


# numpy estimate of the sizing

def numpy_outputs(sigma, draws):
    """Output at every code of numpy ladders, the units arranged as resistor.mismatch_dnl does."""
    bits = resistor.BITS
    units = 1.0 + sigma * draws
    legs = units[:, 0:2 * bits:2] + units[:, 1:2 * bits:2]
    rungs = units[:, 2 * bits:3 * bits - 1]
    termination = units[:, -2] + units[:, -1]
    return resistor.ladder_outputs(legs, rungs, termination)


def numpy_ladders(sigma, draws):
    """Largest |DNL| and |INL| of numpy ladders."""
    outputs = numpy_outputs(sigma, draws)
    return linearity.dnl_max(outputs).value, linearity.inl_max(outputs).value


def read_sizing(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing; run make sizing first")
    try:
        sizing = json.loads(path.read_text())
        width = sizing["resistor"]["width"]
        search = sizing["estimates"]["unit_width"]
        tried = next(entry for entry in search["tried"] if entry["width"] == width)
        return {"width": width, "length": sizing["resistor"]["length"],
                "sigma_unit": sizing["resistor"]["sigma_unit"], "samples": search["samples"],
                "seed": search["seed"], "tried": tried}
    except (json.JSONDecodeError, KeyError, TypeError, StopIteration):
        raise MonteCarloError(f"{path} has no unit-width estimate of its own unit width") from None


def numpy_estimate(sizing, limits):
    """The sizing's numpy figures, with the INL recomputed from the same draws."""
    draws = resistor.mismatch_draws(samples=sizing["samples"], seed=sizing["seed"])
    dnl, inl = numpy_ladders(sizing["sigma_unit"], draws)

    # the recomputed DNL must be the sizing's
    stored = sizing["tried"]["dnl_p99_lsb"]
    again = float(np.percentile(dnl, 99))
    if not math.isclose(again, stored, rel_tol=1e-9):
        raise MonteCarloError(f"the numpy ladders give a DNL p99 of {again:.6g} LSB where the sizing "
                              f"holds {stored:.6g} LSB, so they are not the sizing's ladders")

    found = {"samples": sizing["samples"], "seed": sizing["seed"], "sigma_unit": sizing["sigma_unit"],
             "stored": {key: sizing["tried"][key] for key in STORED}}
    for figure, values in (("dnl_max_lsb", dnl), ("inl_max_lsb", inl)):
        limit = row_limit(limits, FIGURES[figure])
        found[figure] = {**percentiles(values), "mean": float(np.mean(values)),
                         "share_over_limit": share_above(values, limit), "largest": float(np.max(values))}
    found["monotonic_share"] = float(np.mean(dnl < 1.0))
    return found, {"dnl_max_lsb": dnl, "inl_max_lsb": inl}


# causes of a difference

def set_statistics(values):
    """The percentiles and the mean of each row of a (sets, samples) array."""
    found = {f"p{level}": np.percentile(values, level, axis=1) for level in PERCENTILES}
    found["mean"] = np.mean(values, axis=1)
    return found


def spread(found):
    return {name: [float(value) for value in np.percentile(values, SPREAD)] for name, values in found.items()}


def bootstrap_spread(values, seed=BOOTSTRAP_SEED, resamples=BOOTSTRAP_RESAMPLES):
    """The 5th and 95th percentiles of each statistic over resamples of the values."""
    values = np.asarray(values, dtype=float)
    picks = np.random.default_rng(seed).integers(0, len(values), (resamples, len(values)))
    return spread(set_statistics(values[picks]))


def model_sets(sigma, samples, seed=MODEL_SEED, sets=MODEL_SETS):
    """Largest |DNL| and |INL| of numpy sets as large as the run, and their signed DNL at the carries."""
    generator = np.random.default_rng(seed)
    found = {figure: [] for figure in FIGURES}
    carries = []
    for _ in range(sets):
        outputs = numpy_outputs(sigma, generator.standard_normal((samples, UNITS)))
        errors = linearity.dnl(outputs)
        found["dnl_max_lsb"].append(linearity.worst(errors).value)
        found["inl_max_lsb"].append(linearity.inl_max(outputs).value)
        carries.append(errors[:, list(CARRIES)])
    return {figure: np.array(values) for figure, values in found.items()}, np.concatenate(carries)


def tail(values, sets):
    """How the run's largest samples stand against the pooled numpy sets."""
    values = np.asarray(values, dtype=float)
    pooled = float(np.percentile(sets, 99))
    run_p99 = float(np.percentile(values, 99))
    return {"pooled_p99": pooled, "above_pooled_p99": int(np.sum(values > pooled)),
            "expected_above": 0.01 * len(values),
            "share_of_sets_as_high": float(np.mean(np.percentile(sets, 99, axis=1) >= run_p99))}


def run_carries(folders, model_carries):
    """Spread of the signed DNL at the major carries over the runs, beside the numpy sets'."""
    volts = []
    for folder in folders:
        try:
            _, (out, _) = read_wrdata(folder, linearity_bench.FILE, ["v(out)", "i(vrefh)"],
                                      rows=linearity_bench.CODES)
        except BenchError as error:
            raise MonteCarloError(str(error)) from None
        volts.append(out)
    errors = linearity.dnl(np.array(volts))
    at_carries = np.isin(linearity.worst(errors).code, CARRIES)
    errors = errors[:, list(CARRIES)]
    run_sigma = np.std(errors, axis=0, ddof=1)
    model_sigma = np.std(model_carries, axis=0, ddof=1)
    return {"codes": list(CARRIES), "run_sigma_lsb": [float(value) for value in run_sigma],
            "numpy_sigma_lsb": [float(value) for value in model_sigma],
            "ratio": [float(value) for value in run_sigma / model_sigma],
            "relative_error": 1.0 / math.sqrt(2 * (len(folders) - 1)),
            "share_worst_at_carries": float(np.mean(at_carries))}


def show_table(path):
    """Body and head resistance of every kit resistor unit in a run log's show r table."""
    parts = {}
    names = []
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] == ["r"] and names:
            if len(words) - 1 != len(names):
                raise MonteCarloError(f"{path}: a show r row has {len(words) - 1} values for "
                                      f"{len(names)} devices")
            for name, word in zip(names, words[1:]):
                match = UNIT_PART.match(name)
                if match:
                    parts.setdefault(match.group(1), {})[match.group(2)] = float(word)
            names = []
    units = {name: part for name, part in parts.items() if set(part) == {"rbody", "rhead"}}
    if not units or len(units) != len(parts):
        raise MonteCarloError(f"{path} has no show r table of whole resistor units")
    return units


def drawn_sigma(folders, nominal, width, length):
    """The relative spread of the units' body, head and total over the runs, against the kit's.

    The nominal run's show table gives each part without mismatch, as the show table prints it.
    """
    log = f"{Path(RUN_NAME).stem}.log"
    tables = [show_table(Path(folder) / log) for folder in folders]
    plain = show_table(Path(nominal) / log)
    if sorted(plain) != sorted(tables[0]):
        raise MonteCarloError(f"the nominal run in {nominal} shows other resistor units than the samples")
    names = sorted(tables[0])
    if any(sorted(table) != names for table in tables):
        raise MonteCarloError("the run logs do not all show the same resistor units")
    body = np.array([[table[name]["rbody"] for name in names] for table in tables])
    head = np.array([[table[name]["rhead"] for name in names] for table in tables])

    # spread of each unit over the runs, pooled over the units
    def unit_spread(values):
        return float(np.sqrt(np.mean((np.std(values, axis=0, ddof=1) / np.mean(values, axis=0)) ** 2)))

    total = body + head
    nominal_body, nominal_head = kit.high_po_parts(width, length)
    kit_body_sigma = kit.HIGH_PO["mismatch"] / math.sqrt(width * length)
    kit_head_sigma = kit.HIGH_PO["head_mismatch"] / math.sqrt(width)
    plain_body = np.array([plain[name]["rbody"] for name in names])
    plain_head = np.array([plain[name]["rhead"] for name in names])

    # each draw in units of the kit's sigma
    def shape(values, nominal, sigma):
        scores = ((values / nominal - 1) / sigma).ravel()
        centred = scores - np.mean(scores)
        return {"kurtosis": float(np.mean(centred ** 4) / np.mean(centred ** 2) ** 2),
                "beyond_3": float(np.mean(np.abs(scores) > 3))}

    return {"units": len(names), "runs": len(tables),
            "body_ohm": float(np.mean(body)), "head_ohm": float(np.mean(head)),
            "nominal_body_ohm": float(np.mean(plain_body)), "nominal_head_ohm": float(np.mean(plain_head)),
            "body_shape": shape(body, plain_body, kit_body_sigma),
            "head_shape": shape(head, plain_head, kit_head_sigma),
            "body_sigma": unit_spread(body), "head_sigma": unit_spread(head),
            "unit_sigma": unit_spread(total),
            "kit_body_ohm": nominal_body, "kit_head_ohm": nominal_head,
            "kit_body_sigma": kit_body_sigma, "kit_head_sigma": kit_head_sigma,
            "kit_unit_sigma": kit.high_po_sigma(width, length)}


def ladder_units(netlist):
    """Resistor units of the extracted block, and the dummies among them with both ends on one net."""
    units = dummies = 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 5 and words[0].upper().startswith("X") and "res_high_po" in words[4]:
            units += 1
            dummies += words[1] == words[2]
    return {"units": units, "dummies": dummies, "active": units - dummies, "numpy": UNITS}


def comparison(figures, estimate, bootstrap, model, tails):
    """Each statistic of the run beside the numpy one, and the 99th percentiles' agreement."""
    found = {}
    for figure in FIGURES:
        run, numpy = figures[figure]["p99"], estimate[figure]["p99"]
        statistics = {}
        for name in model[figure]:
            low, high = model[figure][name]
            statistics[name] = {"run": figures[figure][name], "numpy": estimate[figure][name],
                                "run_spread": bootstrap[figure][name], "model_spread": [low, high],
                                "inside_model_spread": low <= figures[figure][name] <= high}
        found[figure] = {"run_p99": run, "numpy_p99": numpy, "difference": run / numpy - 1,
                         "agrees": abs(run / numpy - 1) <= AGREEMENT, "statistics": statistics,
                         "tail": tails[figure]}
    return found


# git and tools

def ngspice_version():
    found = re.search(r"ngspice-\S+", output_of(["ngspice", "--version"]) or "")
    return found.group(0) if found else None


def tree_state():
    state = source.tree_state()
    changed = state["changed_files"]
    return {"commit": state["commit"], "uncommitted_changes": None if changed is None else changed > 0}


# run step

def run(args, command):
    limits = read_limits(LIMITS)
    read_sizing(args.sizing)
    folder = Path(args.folder)
    seeds = range(args.first_seed, args.last_seed + 1)
    if len(seeds) < 2:
        raise MonteCarloError("give at least two seeds")

    # clear the last run's results
    folder.mkdir(parents=True, exist_ok=True)
    for name in (SAMPLES, RUN_FACTS, SUMMARY):
        (folder / name).unlink(missing_ok=True)

    # run the samples
    place = corner(limits, CORNER)
    runs = tasks(limits, folder, seeds, args.bench, args.extracted)
    state = {**tree_state(), "date": output_of(["date"])}
    progress(f"{len(runs) - 1} samples with seeds {seeds[0]} to {seeds[-1]} and one nominal run at "
             f"{CORNER}, {place['temp']:g} C, {place['vdd']:g} V on {args.jobs} workers in {relative(folder)}")
    start = time.monotonic()
    done = run_all(runs, args.jobs)
    seconds = time.monotonic() - start
    progress(f"runs took {seconds:.0f} s")

    # write the samples and the run's facts
    nominal = done.pop(None)
    rows = [done[seed] for seed in seeds]
    check_distinct(rows)
    write_samples(folder / SAMPLES, rows)
    progress(f"wrote {relative(folder / SAMPLES)}")
    facts = {"command": command, "make": args.make, **state, "seconds": round(seconds, 1), "jobs": args.jobs,
             "ngspice": ngspice_version(), "corner": CORNER, "temp": place["temp"], "vdd": place["vdd"],
             "seeds": [seeds[0], seeds[-1]], "folder": relative(folder),
             "extracted": relative(Path(args.extracted) / f"{BLOCK}.spice"), "bench": relative(args.bench),
             "nominal": {key: value for key, value in nominal.items() if key != "seed"}}
    (folder / RUN_FACTS).write_text(json.dumps(facts, indent=1) + "\n")
    return summarise(args)


def summarise(args):
    """The summary of a finished run, from its samples file, run logs and result files."""
    limits = read_limits(LIMITS)
    sizing = read_sizing(args.sizing)
    folder = Path(args.folder)
    facts_path = folder / RUN_FACTS
    if not facts_path.is_file():
        raise MonteCarloError(f"{facts_path} is missing; run make mc400")
    facts = json.loads(facts_path.read_text())
    (folder / SUMMARY).unlink(missing_ok=True)

    # the samples as written
    rows = read_samples(folder / SAMPLES)
    first, last = facts["seeds"]
    if sorted(row["seed"] for row in rows) != list(range(first, last + 1)):
        raise MonteCarloError(f"{folder / SAMPLES} does not hold every seed from {first} to {last}")
    figures = statistics(rows, limits)
    progress("numpy estimate of the sizing")
    estimate, _ = numpy_estimate(sizing, limits)

    # statistics of the comparison
    progress(f"{MODEL_SETS} numpy sets of {len(rows)} ladders, resamples of the run and the kit's unit draws")
    sets, model_carries = model_sets(sizing["sigma_unit"], len(rows))
    bootstrap = {figure: bootstrap_spread([row[figure] for row in rows]) for figure in FIGURES}
    model = {figure: spread(set_statistics(sets[figure])) for figure in FIGURES}
    tails = {figure: tail([row[figure] for row in rows], sets[figure]) for figure in FIGURES}
    seed_folders = [folder / f"seed_{row['seed']}" for row in rows]
    drawn = drawn_sigma(seed_folders, folder / "nominal", sizing["width"], sizing["length"])

    summary = {
        "run": {key: value for key, value in facts.items() if key != "nominal"},
        "figures": figures,
        "nominal": facts["nominal"],
        "numpy": estimate,
        "comparison": comparison(figures, estimate, bootstrap, model, tails),
        "carries": run_carries(seed_folders, model_carries),
        "drawn": drawn,
        "ladder_units": ladder_units(ROOT / facts["extracted"]),
    }
    (folder / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
    progress(f"wrote {relative(folder / SUMMARY)}")
    for figure in FIGURES:
        entry = figures[figure]
        progress(f"{figure}: p50 {entry['p50']:.3f}, p90 {entry['p90']:.3f}, p99 {entry['p99']:.3f} LSB, "
                 f"{entry['share_over_limit']:.1%} above {entry['limit_lsb']:g} LSB, numpy p99 "
                 f"{estimate[figure]['p99']:.3f} LSB")
    progress(f"monotonic share {figures['monotonic_share']:.1%}")
    return 0


# report step

def pyplot():
    try:
        return plots.pyplot("the report step of make mc400, which runs in .venv-cace")
    except DatasheetError as error:
        raise MonteCarloError(str(error)) from None


def write_histogram(rows, summary, numpy_values, path):
    from lusgen.datasheet.plots import save
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0))
    for axis, (name, label) in zip(axes, FIGURES.items()):
        values = np.array([row[name] for row in rows])
        model = numpy_values[name]
        limit = summary["figures"][name]["limit_lsb"]
        top = max(limit, values.max(), model.max()) * 1.05
        bins = np.arange(0.0, top + 0.02, 0.02)

        # the numpy ladders scaled to the run's sample count
        axis.hist(values, bins=bins, color="tab:blue", alpha=0.7, label=f"extracted, {len(values)} samples")
        axis.hist(model, bins=bins, weights=np.full(len(model), len(values) / len(model)), histtype="step",
                  color="black", linewidth=0.9, label=f"numpy, {len(model)} ladders, scaled")
        axis.axvline(summary["figures"][name]["p99"], color="tab:blue", linestyle=":", linewidth=1.0,
                     label=f"p99 extracted {summary['figures'][name]['p99']:.3f}")
        axis.axvline(summary["numpy"][name]["p99"], color="black", linestyle=":", linewidth=1.0,
                     label=f"p99 numpy {summary['numpy'][name]['p99']:.3f}")
        axis.axvline(limit, color="tab:red", linestyle="--", linewidth=1.0, label=f"limit {limit:g}")
        axis.set_xlabel(f"largest |{label.upper()}| of a sample (LSB)")
        axis.set_xlim(0, top)
        axis.legend(loc="upper right", fontsize=6)
    axes[0].set_ylabel("samples")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def recompute_paragraph(path):
    """The agreement of the nodal recompute with the samples, from its summary lines."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing; make mc400 runs the recompute before the report")
    text = path.read_text()
    agreed = re.search(r"^(\d+) of (\d+) runs agree$", text, re.MULTILINE)
    largest = {name: re.search(rf"^largest {name} difference: (\S+) LSB at (.+)$", text, re.MULTILINE)
               for name in ("dnl_max_lsb", "inl_max_lsb", "output")}
    if agreed is None or not all(largest.values()):
        raise MonteCarloError(f"{path} has no summary of the recompute")
    dnl, inl, output = (largest[name] for name in ("dnl_max_lsb", "inl_max_lsb", "output"))
    return (f"`lusgen.checks.recompute` solved the ladder of every sample again with numpy, from the resistor "
            "values that its run log shows and the on-resistance of the switch fingers, and held it to the "
            f"bench. {agreed[1]} of {agreed[2]} samples agree within 0.05 LSB at every code and 0.03 LSB in "
            f"each figure. The largest differences are {dnl[1]} LSB in the largest |DNL| ({dnl[2]}), "
            f"{inl[1]} LSB in the largest |INL| ({inl[2]}) and {output[1]} LSB in an output voltage "
            f"({output[2]}). The recompute leaves out the transistor mismatch of the switches, so whatever "
            "that mismatch adds to a sample's figures is part of these differences.")


def percent(value):
    return f"{100 * value:.1f} %"


def verdict(entry, name, samples):
    """The sentences that say whether the 99th percentiles agree, and how the run's tail stands."""
    difference = entry["difference"]
    low, high = entry["statistics"]["p99"]["model_spread"]
    facts = entry["tail"]
    outside = [STATISTIC_NAMES[key] for key, value in entry["statistics"].items()
               if not value["inside_model_spread"]]
    said = (f"The {name} 99th percentile of the run, {entry['run_p99']:.3f} LSB, is "
            f"{percent(abs(difference))} {'above' if difference > 0 else 'below'} the numpy one of "
            f"{entry['numpy_p99']:.3f} LSB, ")
    said += f"{'within' if entry['agrees'] else 'more than'} the {percent(AGREEMENT)} that this page allows."
    if not outside:
        said += (f" It lies inside the {low:.3f} to {high:.3f} LSB in which 90 % of the numpy sets of "
                 f"{samples} put their 99th percentile, and so do the other statistics.")
        if not entry["agrees"]:
            said += " The statistics of the sample count explain the difference."
        return said
    count = round(facts["share_of_sets_as_high"] * MODEL_SETS)
    said += (f" The {' and the '.join(outside)} of the run {'lies' if len(outside) == 1 else 'lie'} outside "
             f"the range of the numpy sets of {samples}. Of the {MODEL_SETS} sets, {count} "
             f"{'reaches' if count == 1 else 'reach'} a 99th "
             f"percentile as high, and {facts['above_pooled_p99']} samples of the run lie above the 99th "
             f"percentile of all sets pooled, {facts['pooled_p99']:.3f} LSB, where {facts['expected_above']:g} "
             "are expected.")
    if not entry["agrees"]:
        said += " **This is a miss that no cause on this page explains.**"
    return said


def model_matched(summary):
    """Whether the run's draws, carries and every statistic but the 99th percentile match the model.

    A drawn sigma or a carry spread counts as matched within twice its relative standard error.
    """
    drawn, carries = summary["drawn"], summary["carries"]
    bound = 2 * carries["relative_error"]
    sigma_bound = 2 / math.sqrt(2 * (drawn["runs"] * drawn["units"] - 1))
    sigma = abs(drawn["unit_sigma"] / drawn["kit_unit_sigma"] - 1) <= sigma_bound
    carry = all(abs(ratio - 1) <= bound for ratio in carries["ratio"])
    others = all(value["inside_model_spread"] for entry in summary["comparison"].values()
                 for key, value in entry["statistics"].items() if key != "p99")
    return sigma and carry and others


def closing(summary, samples):
    compared = summary["comparison"]
    agree = all(entry["agrees"] for entry in compared.values())
    inside = all(value["inside_model_spread"] for entry in compared.values()
                 for value in entry["statistics"].values())
    matched = model_matched(summary)
    said = (f"The two estimates agree within {percent(AGREEMENT)} in their 99th percentiles." if agree else
            f"The two estimates differ by more than {percent(AGREEMENT)} in a 99th percentile.")
    if inside and matched:
        return said + f" Every statistic of the run lies where numpy sets of {samples} ladders put it."
    if matched:
        return (said + " The run's largest samples reach further than the numpy sets make likely. Its other "
                "statistics, the spread of the signed DNL at the major carries and the drawn unit sigma all "
                "match the model, so nothing on this page shows a cause other than the draws of these "
                f"{samples} seeds. The transistor mismatch of the switches is the one cause that this page "
                "does not measure. The nodal recompute below solves each sample's drawn resistors again, so a "
                "gap between it and the bench at the largest samples would point at the switches."
                + ("" if agree else " **Until then the difference is listed as a miss.**"))
    return said + (" **The run differs from the numpy model beyond its statistics, and this page lists that "
                   "as a miss.**")


def document(summary, recompute):
    facts = summary["run"]
    figures, estimate = summary["figures"], summary["numpy"]
    drawn, units, nominal = summary["drawn"], summary["ladder_units"], summary["nominal"]
    carries = summary["carries"]
    samples = figures["samples"]
    limit = figures["dnl_max_lsb"]["limit_lsb"]
    folder = facts["folder"]
    first, last = facts["seeds"]
    if facts["uncommitted_changes"] is None:
        tree = "not known, since git could not be asked"
    else:
        tree = "yes" if facts["uncommitted_changes"] else "no"

    # results
    result_rows = []
    for name, label in FIGURES.items():
        entry = figures[name]
        worst_text = f"{entry['largest']:.3f} (seed {entry['worst_seed']}, code {entry['worst_code']})"
        result_rows.append([f"largest \\|{label.upper()}\\|", f"{entry['p50']:.3f}", f"{entry['p90']:.3f}",
                            f"{entry['p99']:.3f}", percent(entry["share_over_limit"]), worst_text])
    nominal_rows = [["monotonic samples", percent(figures["monotonic_share"])]]
    for name, label in FIGURES.items():
        code = nominal[name.replace("max_lsb", "worst_code")]
        nominal_rows.append([f"largest \\|{label.upper()}\\| without mismatch",
                             f"{nominal[name]:.4f} LSB at code {code}"])

    # comparison
    compare_rows = []
    for name, label in FIGURES.items():
        for source, entry in (("extracted, ngspice", figures[name]), ("numpy ladders", estimate[name])):
            compare_rows.append([f"\\|{label.upper()}\\|, {source}", f"{entry['p50']:.3f}",
                                 f"{entry['p90']:.3f}", f"{entry['p99']:.3f}",
                                 percent(entry["share_over_limit"])])
    spread_rows = []
    for name, label in FIGURES.items():
        for key, entry in summary["comparison"][name]["statistics"].items():
            run_low, run_high = entry["run_spread"]
            model_low, model_high = entry["model_spread"]
            spread_rows.append([label.upper(), STATISTIC_NAMES[key], f"{entry['run']:.3f}",
                                f"{run_low:.3f} to {run_high:.3f}", f"{entry['numpy']:.3f}",
                                f"{model_low:.3f} to {model_high:.3f}",
                                "yes" if entry["inside_model_spread"] else "**no**"])

    # draws and carries
    sigma_rows = []
    for part, digits in (("body", 4), ("head", 3)):
        shape = drawn[f"{part}_shape"]
        sigma_rows.append([part, f"{drawn[f'{part}_ohm']:.1f}", f"{drawn[f'nominal_{part}_ohm']:.1f}",
                           f"{drawn[f'kit_{part}_ohm']:.1f}", f"{100 * drawn[f'{part}_sigma']:.{digits}f} %",
                           f"{100 * drawn[f'kit_{part}_sigma']:.{digits}f} %", f"{shape['kurtosis']:.3f}",
                           f"{100 * shape['beyond_3']:.2f} %"])
    sigma_rows.append(["unit, body and head", f"{drawn['body_ohm'] + drawn['head_ohm']:.1f}",
                       f"{drawn['nominal_body_ohm'] + drawn['nominal_head_ohm']:.1f}",
                       f"{drawn['kit_body_ohm'] + drawn['kit_head_ohm']:.1f}",
                       f"{100 * drawn['unit_sigma']:.4f} %", f"{100 * drawn['kit_unit_sigma']:.4f} %", "", ""])
    carry_rows = []
    for code, run_sigma, numpy_sigma, ratio in zip(carries["codes"], carries["run_sigma_lsb"],
                                                   carries["numpy_sigma_lsb"], carries["ratio"]):
        carry_rows.append([code, f"{run_sigma:.4f}", f"{numpy_sigma:.4f}", f"{100 * (ratio - 1):+.1f} %"])
    tnom_shift = drawn["nominal_body_ohm"] / drawn["kit_body_ohm"] - 1

    file_rows = [[f"`{folder}/seed_N/run.sp`", "the deck of seed N"],
                 [f"`{folder}/seed_N/run.log`", "ngspice's output, with the `show r : r` table of every "
                                                "resistor as drawn"],
                 [f"`{folder}/seed_N/linearity.txt`", "OUT and the VREFH current at every code"],
                 [f"`{folder}/nominal/`", "the same run with the kit's mismatch switch off"],
                 [f"`{folder}/samples.csv`", "the figures of every seed"],
                 [f"`{folder}/run.json`", "the date, commit, time and nominal figures of the run"],
                 [f"`{folder}/summary.json`", "everything on this page"]]

    lines = [
        "# Mismatch Monte Carlo of r2r_dac8",
        "",
        "r2r_dac8 is the 8-bit voltage-mode R-2R ladder DAC of lusgen. Each data bit drives one 2R leg of "
        "res_high_po units from VREFH or VREFL through a pair of thick-oxide switches. This page gives the "
        f"spread of its largest DNL and end-point INL over {samples} mismatch samples of the extracted block, "
        "and sets it beside the numpy estimate with which the sizing chose the unit width.",
        "",
        "## What was run",
        "",
        f"Each sample is the linearity bench `{facts['bench']}` on the extracted netlist "
        f"`{facts['extracted']}`, at {facts['corner']}, {facts['temp']:g} C and {facts['vdd']:g} V, with VREFH "
        "at VDD, VREFL at ground and 2 pF on OUT. The deck is made as the datasheet's stand-in makes its "
        f"decks. It holds the {facts['corner']} section of the kit's library with the mismatch switch "
        f"MC_MM_SWITCH at 1, `.option seed=N wnflag=1`, `.temp {facts['temp']:g}` and "
        f"`.param vdd={facts['vdd']:g}`. The seeds "
        f"run from {first} to {last}, apart from the sign-off's seeds 1 to 40. Each run has its own folder and "
        "one ngspice thread with the sign-off's setup in `cace/spiceinit`. The bench's own post code, "
        "`lusgen.benches.linearity.measure`, reads the figures of each run. A failed run fails the target "
        "once the other runs have finished, and so does a samples file with a value that can't be read.",
        "",
        "A deck from `lusgen.mc400.deck` with seed 1 wrote the same linearity.txt as the sign-off's "
        "`tt_sample_1` run, byte for byte, in a check made once when the target was written. A seed here "
        "therefore draws as the same seed in the sign-off.",
        "",
        "You make it again with the command below. The runs go to a pool of JOBS workers, 2 by default, and "
        "the report step runs in the datasheet environment `.venv-cace`, which has matplotlib.",
        "",
        "```",
        facts["make"] or facts["command"],
        "```",
        "",
        table(["Run", "Value"], [
            ["date", facts["date"] or "not known"],
            ["commit", facts["commit"] or "not known"],
            ["uncommitted changes in the work tree", tree],
            ["samples", f"{samples}, seeds {first} to {last}"],
            ["workers", facts["jobs"]],
            ["time of the runs", f"{facts['seconds']:.0f} s"],
            ["ngspice", facts["ngspice"] or "not known"],
            ["run step", f"`{facts['command']}`"],
        ]),
        "",
        "## Results",
        "",
        f"The percentiles interpolate linearly between the sorted values of the {samples} samples. A sample "
        f"counts above the limit when its figure is larger than {limit:g} LSB, and a value of exactly "
        f"{limit:g} LSB does not count. A sample is monotonic when every |DNL| is below 1 LSB.",
        "",
        table(["Figure", "50th percentile (LSB)", "90th (LSB)", "99th (LSB)", f"above {limit:g} LSB",
               "largest (LSB)"], result_rows),
        "",
        table(["Figure", "Value"], nominal_rows),
        "",
        "![Largest DNL and INL of each sample](mc400.png)",
        "",
        "The bars are the samples of the extracted block. The black outline is the sizing's numpy ladders, "
        "scaled to the same number of samples, and the dotted lines are the two 99th percentiles.",
        "",
        "## Against the sizing's estimate",
        "",
        f"The sizing drew {estimate['samples']} numpy ladders with seed {estimate['seed']} "
        "(`lusgen.sizing.resistor`). Every unit is 1 + sigma x a standard normal draw with a sigma of "
        f"{100 * estimate['sigma_unit']:.4f} % from `build/sizing.json`. Each leg is two units, each rung one "
        "unit and the termination two units, and the switches are ideal. The sizing holds the DNL percentiles "
        f"(p95 {estimate['stored']['dnl_p95_lsb']:.3f} LSB, p99 {estimate['stored']['dnl_p99_lsb']:.3f} LSB, "
        f"{percent(estimate['stored']['share_over_limit'])} above the limit) but no INL. Both were made again "
        "here from the same draws with `mismatch_draws`, `ladder_outputs` and the sizing's unit sigma, and "
        "the DNL 99th percentile came out as the sizing's.",
        "",
        table(["Figure and source", "50th percentile (LSB)", "90th (LSB)", "99th (LSB)",
               f"above {limit:g} LSB"], compare_rows),
        "",
        verdict(summary["comparison"]["dnl_max_lsb"], "DNL", samples),
        "",
        verdict(summary["comparison"]["inl_max_lsb"], "INL", samples),
        "",
        "A 99th percentile rests on the few largest samples, so it moves from one set of samples to the "
        f"next. The table gives two ranges for each statistic. The first comes from {BOOTSTRAP_RESAMPLES} "
        f"resamples of the run's own samples (seed {BOOTSTRAP_SEED}), the second from {MODEL_SETS} numpy sets "
        f"of {samples} ladders each (seed {MODEL_SEED}), drawn as the sizing draws its ladders. Each range "
        "holds the middle 90 % of the statistic. The last column says whether the run lies inside the range "
        "of the numpy sets.",
        "",
        table(["Figure", "Statistic", "run (LSB)", "range by resampling the run (LSB)", "numpy, 1000 (LSB)",
               f"range of numpy sets of {samples} (LSB)", "run inside"], spread_rows),
        "",
        "The kit's model draws the body and the head of each unit on their own, while the numpy ladders draw "
        "one number per unit. The `show r : r` table in each run log gives every body and head as drawn, and "
        f"over the {drawn['runs']} runs and {drawn['units']} units they spread as below. The kit's sigma is "
        "that of its model file, 2.06 % / sqrt(W L) for the body and 6.3 % / sqrt(W) for the head with W and "
        "L in um, which the sizing also uses. The nominal column is the show table of the run without "
        "mismatch, and the kit column is `lusgen.kit` at 27 C.",
        "",
        table(["Part", "mean ohm drawn", "nominal ohm in the show table", "kit ohm at 27 C", "sigma drawn",
               "sigma of the kit", "kurtosis of the draws", "draws beyond 3 sigma"], sigma_rows),
        "",
        "A normal draw has a kurtosis of 3 and lies beyond 3 sigma in 0.27 % of cases. The largest DNL of "
        f"{percent(carries['share_worst_at_carries'])} of the samples sits at one of the major carries below, "
        "so the spread of the signed DNL there shows whether the run and the model scatter alike. Over "
        f"{samples} samples a spread is known to about {percent(carries['relative_error'])}.",
        "",
        table(["Code", "sigma of the signed DNL, run (LSB)", f"numpy, {MODEL_SETS} sets pooled (LSB)",
               "difference"], carry_rows),
        "",
        f"The show table gives the body {100 * tnom_shift:.2f} % above the kit's value at 27 C. The nominal "
        "body there equals the kit's body at the model's tnom of 30 C, so the table gives each body before "
        "its temperature coefficients act, and the head has none. A recompute from the show table that wants "
        "the resistance at 27 C has to apply them itself. The shift is common to every body, so the relative "
        "mismatch is the same either way.",
        "",
        f"The extracted block has {units['units']} resistor units, {units['dummies']} of them dummies with "
        f"both ends on one net. The other {units['active']} make the ladder, where the numpy ladder has "
        f"{units['numpy']}. Without mismatch the extracted block has a largest |DNL| of "
        f"{nominal['dnl_max_lsb']:.4f} LSB and |INL| of {nominal['inl_max_lsb']:.4f} LSB from its switches "
        "and its wiring, where the numpy ladder has none.",
        "",
        closing(summary, samples),
        "",
        "## Agreement with the nodal recompute",
        "",
        recompute,
        "",
        "## Files",
        "",
        table(["File", "Holds"], file_rows),
        "",
    ]
    return "\n".join(lines)


def report(args):
    folder = Path(args.folder)
    summary_path = folder / SUMMARY
    if not summary_path.is_file():
        raise MonteCarloError(f"{summary_path} is missing; run make mc400")
    summary = json.loads(summary_path.read_text())
    rows = read_samples(folder / SAMPLES)
    limits = read_limits(LIMITS)

    # the numpy ladders again, for the histogram
    _, numpy_values = numpy_estimate(read_sizing(args.sizing), limits)
    Path(args.image).parent.mkdir(parents=True, exist_ok=True)
    write_histogram(rows, summary, numpy_values, args.image)
    progress(f"wrote {relative(args.image)}")
    path = Path(args.document)
    path.write_text(document(summary, recompute_paragraph(folder / RECOMPUTE)))
    progress(f"wrote {relative(path)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="400 mismatch samples of the extracted r2r_dac8, "
                                                 "their summary, histogram and document")
    parser.add_argument("step", choices=("run", "summarise", "report"),
                        help="run the samples and summarise them, summarise a finished run again, or "
                             "draw the histogram and write the document")
    parser.add_argument("--jobs", type=int, default=2, help="workers, one ngspice thread each")
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED)
    parser.add_argument("--last-seed", type=int, default=LAST_SEED)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--document", default=str(DOCUMENT))
    parser.add_argument("--image", default=str(IMAGE))
    parser.add_argument("--make", help="the make command that ran this, for the document")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = "python -m lusgen.mc400 " + shlex.join(argv if argv is not None else sys.argv[1:])

    try:
        steps = {"run": lambda: run(args, command), "summarise": lambda: summarise(args),
                 "report": lambda: report(args)}
        code = steps[args.step]()
    except (MonteCarloError, DatasheetError, kit.KitError, OSError) as error:
        print(f"mc400: error: {error}", file=sys.stderr)
        print("mc400: FAIL")
        return 1
    print("mc400: done")
    return code


if __name__ == "__main__":
    sys.exit(main())
