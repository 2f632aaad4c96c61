"""ngspice runs of the sizing"""

import hashlib
import json
import math
import os
import re
import shutil
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lusgen.sizing.limits import SizingError
from lusgen.sizing.resistor import SEED
from lusgen.spice import KIT_SETTINGS, run_batch

# outputs of decks already run in this process, by program and deck text
finished_runs = {}

# folder of the sizing's run store, or None; see keep_runs_in
store_folder = None
STORE_FORMAT = 1
INCLUDED = re.compile(r"^\.(?:lib|include)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def keep_runs_in(folder):
    """Keep each run's output in folder under a key of everything that the run reads.

    The key is a hash of the deck's text, the start-up settings and seed of run_batch, the
    ngspice program's path, size and time, and the path, size and time of every file that the
    deck names on a .lib or .include line. A later sizing whose deck has the same key takes the
    output from the store and runs nothing; a changed deck, program or named file runs again.
    Files that a named file includes in turn (the kit's model files behind its library) are not
    in the key, so a kit changed in place needs make clean. None turns the store off.
    """
    global store_folder
    store_folder = None if folder is None else Path(folder)


def file_stamp(path):
    try:
        status = os.stat(path)
    except OSError:
        return f"{path} missing"
    return f"{os.path.realpath(path)} {status.st_size} {status.st_mtime_ns}"


def run_key(program, deck):
    parts = [f"format {STORE_FORMAT}", KIT_SETTINGS, f"seed {SEED}", file_stamp(program), deck,
             *(file_stamp(path) for path in INCLUDED.findall(deck))]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def stored_run(key):
    """The stored output under key, or None where there is none or it cannot be read whole."""
    if store_folder is None:
        return None
    try:
        run = json.loads((store_folder / f"{key}.json").read_text())
    except (OSError, ValueError):
        return None
    if not (isinstance(run, dict) and isinstance(run.get("output"), str)
            and isinstance(run.get("files"), dict) and isinstance(run.get("seconds"), (int, float))):
        return None
    return run


def store_run(key, run):
    if store_folder is None:
        return
    store_folder.mkdir(parents=True, exist_ok=True)
    temporary = store_folder / f"{key}.part"
    temporary.write_text(json.dumps(run))
    temporary.replace(store_folder / f"{key}.json")


def ngspice_program():
    name = os.environ.get("NGSPICE", "ngspice")
    path = shutil.which(name)
    if path is None:
        raise SizingError(f"ngspice not found: {name!r} is not an executable on the PATH, and the "
                          "switch sizing measures the kit's transistors with it")
    return path


def run_one(program, label, deck, folder):
    folder.mkdir(parents=True, exist_ok=True)

    # clear the tables of an earlier run in a kept folder, so that a missing one is noticed
    for stale in folder.glob("*.txt"):
        stale.unlink()
    start = time.monotonic()
    try:
        output = run_batch(deck, folder, "deck.cir", program, seed=SEED, error=SizingError)
    except SizingError as problem:
        raise SizingError(f"{label}: {problem}") from None
    seconds = time.monotonic() - start
    files = {path.name: path.read_text() for path in folder.glob("*.txt")}
    print(f"ngspice {label}: {seconds:.1f} s", flush=True)
    return {"output": output, "files": files, "seconds": seconds}


def run_decks(decks, work=None):
    """Run each deck in its own folder, one ngspice per CPU at a time; outputs by label."""
    program = ngspice_program()
    waiting = {label: deck for label, deck in decks.items() if (program, deck) not in finished_runs}
    keys = {label: run_key(program, deck) for label, deck in waiting.items()}

    # a run whose folder is to be kept is always run
    for label, key in keys.items():
        run = stored_run(key) if work is None else None
        if run is not None:
            print(f"ngspice {label}: taken from the run store ({run['seconds']:.1f} s when it ran)", flush=True)
            finished_runs[(program, waiting.pop(label))] = run
    if waiting:
        workers = min(len(waiting), len(os.sched_getaffinity(0)))
        with tempfile.TemporaryDirectory(prefix="lusgen_sizing_") as scratch:
            base = Path(work) if work is not None else Path(scratch)
            with ThreadPoolExecutor(max_workers=workers) as pool:
                jobs = {label: pool.submit(run_one, program, label, deck, base / label)
                        for label, deck in waiting.items()}
                for label, job in jobs.items():
                    finished_runs[(program, waiting[label])] = job.result()
                    if work is None:
                        store_run(keys[label], finished_runs[(program, waiting[label])])
    return {label: finished_runs[(program, deck)] for label, deck in decks.items()}


def garbled(label, run, problem):
    tail = "\n    ".join(run["output"].strip().splitlines()[-3:])
    return SizingError(f"ngspice output of {label} is garbled: {problem}\n  last lines:\n    {tail}")


def read_points(label, run, temps, vdds, names):
    """The printed values at every temperature and supply of a .control loop.

    Each point's block starts with a line 'point TEMP VDD' and holds lines 'name = value'.
    """
    blocks = {}
    current = None
    for line in run["output"].splitlines():
        line = line.strip()
        header = re.fullmatch(r"point (\S+) (\S+)", line)
        if header:
            try:
                current = blocks.setdefault((float(header[1]), float(header[2])), {})
            except ValueError:
                raise garbled(label, run,
                              f"the point line {line!r} does not hold two numbers") from None
            continue
        value = re.fullmatch(r"(\S+) = (\S+)", line)
        if value and current is not None:
            try:
                current[value[1]] = float(value[2])
            except ValueError:
                raise garbled(label, run, f"{value[1]} = {value[2]!r} is not a number") from None

    points = {}
    for temp in temps:
        for vdd in vdds:
            block = blocks.get((temp, vdd))
            if block is None:
                raise garbled(label, run, f"no values at {temp:g} C and {vdd:g} V")
            missing = [name for name in names if name not in block]
            if missing:
                raise garbled(label, run, f"no value of {missing[0]} at {temp:g} C and {vdd:g} V")
            bad = [name for name in names if not math.isfinite(block[name])]
            if bad:
                raise garbled(label, run, f"{bad[0]} is {block[bad[0]]} at {temp:g} C and {vdd:g} V")
            points[(temp, vdd)] = block
    return points


def control_loop(temps, vdds, steps):
    """A .control block that runs the steps at every temperature and supply."""
    return [".control",
            "foreach t " + " ".join(f"{temp:g}" for temp in temps),
            "option temp=$t",
            "foreach v " + " ".join(f"{vdd:g}" for vdd in vdds),
            "alter vsup dc=$v",
            'echo "point $t $v"',
            *steps,
            "destroy all",
            "end",
            "end",
            ".endc",
            ".end",
            ""]


def prints(names, per_line=4):
    return ["print " + " ".join(names[first:first + per_line])
            for first in range(0, len(names), per_line)]


def read_table(label, run, name, columns, rows=None):
    """The numbers of a file written by wrdata, checked for shape."""
    text = run["files"].get(name)
    if text is None:
        raise garbled(label, run, f"it wrote no {name}")
    try:
        table = np.array([[float(value) for value in line.split()]
                          for line in text.splitlines() if line.strip()])
    except ValueError as error:
        raise garbled(label, run, f"{name} holds a value that is not a number ({error})") from None
    if table.ndim != 2 or table.shape[1] != columns or (rows is not None and len(table) != rows):
        raise garbled(label, run, f"{name} has {table.shape} values, expected "
                                  f"{rows if rows is not None else 'some'} rows of {columns}")
    if not np.all(np.isfinite(table)):
        raise garbled(label, run, f"{name} holds a value that is not finite")
    return table
