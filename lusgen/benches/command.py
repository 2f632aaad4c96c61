"""Command line of the bench post scripts"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lusgen.benches.data import BenchError


def progress(bench, text):
    # stderr, so that no progress line is taken for a figure
    print(f"{bench}: {text}", file=sys.stderr)


def options(bench, argv):
    """The run folder and the supply, from the options or the sign-off's environment."""
    parser = argparse.ArgumentParser(prog=f"python -m lusgen.benches.{bench}",
                                     description=f"figures of the {bench} bench of r2r_dac8")
    parser.add_argument("--dir", help="run folder with the deck's wrdata files (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    # run folder
    folder = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder, so give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} does not exist")

    # supply
    text = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        raise BenchError("no supply, so give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"supply {text!r} is not a number of volts") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"supply {text!r} is not a positive voltage")
    return folder, vdd


def figure_line(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"figure {name} came out as {value}, not a finite number")
    return f"{name} = {value:.6g}"


def run(bench, measure, argv=None):
    """Print the figures that measure(folder, vdd) returns, or say on stderr why it can't run.

    Every figure is formatted before the first is printed, so a failed run prints none.
    """
    try:
        folder, vdd = options(bench, argv)
        progress(bench, f"reading {folder} at a supply of {vdd:g} V")
        figures = measure(folder, vdd)
        lines = [figure_line(name, value) for name, value in figures.items()]
    except BenchError as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    progress(bench, f"{len(lines)} figures printed")
    return 0
