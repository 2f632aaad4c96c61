"""Post scripts behind CACE"""

import os
import re
import subprocess
import sys
from pathlib import Path

from lusgen.datasheet.spec import DatasheetError, cace_name, corner, read_limits
from lusgen.datasheet.templates import bench_of

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE_FOLDER = re.compile(r"^run_(\d+)$")
ROOT = Path(os.environ.get("CACE_ROOT", Path(__file__).resolve().parents[2]))


def post_script(bench, folder, vdd, python=sys.executable):
    """The figures that lusgen.benches.BENCH prints for one run folder, by name.

    Its output is kept in figures.txt and post.log in the run folder.
    """
    folder = Path(folder)
    command = [python, "-m", f"lusgen.benches.{bench}", "--dir", str(folder), "--vdd", f"{vdd:g}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "figures.txt").write_text(done.stdout)
    (folder / "post.log").write_text(done.stderr)
    if done.returncode != 0:
        tail = " ".join(done.stderr.strip().splitlines()[-2:])
        raise DatasheetError(f"lusgen.benches.{bench} failed on {folder}: {tail}")

    # parse the figures
    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise DatasheetError(f"lusgen.benches.{bench} printed {line!r} for {folder}, not a figure")
        values[match.group(1)] = float(match.group(2))
    if not values:
        raise DatasheetError(f"lusgen.benches.{bench} printed no figure for {folder}")
    return values


def sample_folders(folder, count):
    """The folders of a collated run's samples, in the order of the samples."""
    found = {}
    for path in Path(folder).parent.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    if sorted(found) != list(range(count)):
        raise DatasheetError(f"{Path(folder).parent} holds sample folders {sorted(found)}, "
                             f"where {count} belong")
    return [found[index] for index in range(count)]


def mismatch_figures(conditions):
    """Yield of one corner over its samples, with the largest |DNL| and its seed."""
    point = corner(read_limits(), conditions["corner"])
    seeds = conditions["sample"]
    folders = sample_folders(conditions["simpath"], len(seeds))
    monotonic, dnl = [], []
    for seed, folder in zip(seeds, folders):
        values = post_script("linearity", folder, point["vdd"])
        monotonic.append(values["monotonic"])
        dnl.append(values["dnl_max_lsb"])
    worst = max(range(len(dnl)), key=lambda index: dnl[index])
    return {"monotonic_yield": [sum(monotonic) / len(monotonic)], "samples": [len(monotonic)],
            "dnl_max_lsb": [dnl[worst]], "worst_sample": [float(seeds[worst])]}


def figures(conditions):
    """CACE's results of one run: every figure of the bench, in CACE's units."""
    bench, mismatch = bench_of(conditions["filename"])
    if mismatch:
        return mismatch_figures(conditions)
    values = post_script(bench, conditions["simpath"], float(conditions["vdd"]))
    results = {}
    for name, value in values.items():
        result, scale = cace_name(name)
        results[result] = [value * scale]
    return results
