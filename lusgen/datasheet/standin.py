"""Plain ngspice stand-in for CACE"""

import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from lusgen.datasheet.cace_hook import post_script
from lusgen.datasheet.cace_run import tool_version
from lusgen.datasheet.corners import library_lines
from lusgen.datasheet.spec import ROOT, DatasheetError, corner, parameters, point_label, relative
from lusgen.datasheet.summary import new_summary
from lusgen.benches.deck import with_cells
from lusgen.spice import run_batch

FOLDER = Path("build") / "datasheet" / "standin"
BENCHES = Path("build") / "benches"
SPICEINIT = ROOT / "cace" / "spiceinit"


def deck(bench, limits, point, extracted, seed=None, benches=BENCHES):
    """The xschem deck of a bench with the lines that CACE's template adds, filled in."""
    place = corner(limits, point["corner"])
    head = [f"* stand-in run of tb_{bench} at {point_label(point)}", *library_lines(place, seed is not None)]
    head.append(f".option seed={seed} wnflag=1" if seed is not None else ".option wnflag=1")
    head += [f".temp {point['temp']:g}", f".param vdd={point['vdd']:g}"]
    return with_cells(ROOT / benches / f"tb_{bench}.spice", head, Path(extracted).parent,
                      [Path(extracted).stem], DatasheetError)


def run_deck(task):
    """Run one deck in its folder with the datasheet's ngspice setup, one thread."""
    folder = Path(task["folder"])
    name = f"tb_{task['bench']}.spice"
    run_batch(task["deck"], folder, name, error=DatasheetError, init=SPICEINIT.read_text())
    return post_script(task["bench"], folder, task["vdd"])


def tasks(limits, folder, extracted):
    """One run for each bench and point that some parameter needs, and for each mismatch sample."""
    found = {}
    for entry in parameters(limits).values():
        row = entry["row"]
        for point in entry["points"]:
            if row is not None and row["kind"] == "mismatch":
                place = corner(limits, point["corner"])
                seeds = range(1, row["samples"] + 1)
                base = {"corner": point["corner"], "temp": place["temp"], "vdd": place["vdd"]}
            else:
                seeds, base = [None], point
            for seed in seeds:
                key = (entry["bench"], base["corner"], base["temp"], base["vdd"], seed)
                if key in found:
                    continue
                label = f"{base['corner']}_temp_{base['temp']:g}_vdd_{base['vdd']:g}"
                label += f"_seed_{seed}" if seed is not None else ""
                run = Path(folder) / entry["bench"] / label
                found[key] = {"bench": entry["bench"], "vdd": base["vdd"], "folder": run,
                              "deck": deck(entry["bench"], limits, base, extracted, seed)}
    return found


def assemble(limits, done, runs):
    """The summary's parameters from the figures of every run."""
    found = {}
    for name, entry in parameters(limits).items():
        row = entry["row"]
        points = []
        for point in entry["points"]:
            if row is not None and row["kind"] == "mismatch":
                place = corner(limits, point["corner"])
                seeds = list(range(1, row["samples"] + 1))
                keys = [(entry["bench"], point["corner"], place["temp"], place["vdd"], seed) for seed in seeds]
                monotonic = [done[key]["monotonic"] for key in keys]
                dnl = [done[key]["dnl_max_lsb"] for key in keys]
                worst = max(range(len(dnl)), key=lambda index: dnl[index])
                values = {"monotonic_yield": sum(monotonic) / len(monotonic), "samples": float(len(keys)),
                          "dnl_max_lsb": dnl[worst], "worst_sample": float(seeds[worst])}
                run = runs[keys[worst]]["folder"]
            else:
                key = (entry["bench"], point["corner"], point["temp"], point["vdd"], None)
                values = {figure: done[key][figure] for figure in entry["figures"]}
                run = runs[key]["folder"]
            points.append({**point, "values": values, "run": relative(run)})
        found[name] = {"status": status(row, points), "points": points}
    return found


def status(row, points):
    """Pass or Fail as CACE gives it: a stretch row fails nothing."""
    if row is None or row["stretch"]:
        return "Pass"
    figure = "monotonic_yield" if row["kind"] == "mismatch" else row["figure"]
    values = [point["values"][figure] for point in points]
    if "max" in row and max(values) > row["max"]:
        return "Fail"
    if "min" in row and min(values) < row["min"]:
        return "Fail"
    return "Pass"


def run_standin(limits, jobs, command, extracted, source, folder=FOLDER):
    """Run every bench and point on the extraction with plain ngspice and the post scripts."""
    ngspice = tool_version(["ngspice", "--version"])
    folder = ROOT / folder
    runs = tasks(limits, folder, extracted)
    print(f"stand-in: {len(runs)} ngspice runs on {jobs} cores in {relative(folder)}", flush=True)
    date = datetime.now(timezone.utc).astimezone()
    start = time.monotonic()

    # run in parallel
    done = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_deck, task) for key, task in runs.items()}
        for count, (key, future) in enumerate(futures.items(), start=1):
            try:
                done[key] = future.result()
            except DatasheetError as error:
                failures.append(str(error))
            if count % 25 == 0 or count == len(futures):
                print(f"stand-in: {count} of {len(futures)} runs done", flush=True)
    if failures:
        raise DatasheetError(f"{len(failures)} stand-in runs failed, the first: {failures[0]}")
    seconds = time.monotonic() - start

    summary = new_summary({"name": "stand-in", "command": command, "version": ngspice, "ngspice": ngspice,
                           "date": date.isoformat(timespec="seconds"), "seconds": round(seconds, 1),
                           "jobs": jobs, "runs": len(runs), "folder": relative(folder)}, source)
    summary["parameters"] = assemble(limits, done, runs)
    return summary
