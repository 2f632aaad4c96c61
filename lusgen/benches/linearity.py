"""Linearity bench post script"""

import sys

import numpy as np

from lusgen import linearity
from lusgen.benches.command import progress, run
from lusgen.benches.data import BenchError, read_wrdata

BENCH = "linearity"
FILE = "linearity.txt"
CODES = 256

# the sweep prints its codes as floats
CODE_TOLERANCE = 1e-6


def measure(folder, vdd):
    path = folder / FILE
    codes, (volts, current) = read_wrdata(folder, FILE, ["v(out)", "i(vrefh)"], rows=CODES)

    # check the sweep
    off = np.flatnonzero(np.abs(codes - np.arange(CODES)) > CODE_TOLERANCE)
    if off.size:
        row = off[0]
        raise BenchError(f"{path}, row {row + 1}: code {codes[row]:g} where code {row} belongs, "
                         f"so the sweep does not run from 0 to {CODES - 1} in steps of 1")
    progress(BENCH, f"{CODES} codes read from {path}")

    # the source's current is negative when it delivers current
    try:
        return linearity.figures(volts, vrefh=vdd, vrefl=0.0, vrefh_current=-current)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None


def main(argv=None):
    return run(BENCH, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
