"""Multiplier bench post script"""

import sys

import numpy as np

from lusgen.benches.command import progress, run
from lusgen.benches.data import BenchError, read_wrdata

BENCH = "multiplier"
FILES = ("multiplier0.txt", "multiplier255.txt")
CODES = 256
MIN_SPAN_V = 0.5

# VREFH is an ideal source at vdd x frac, so a larger difference means another supply
VREFH_TOLERANCE_V = 1e-3

# both runs share one sweep
SAME_TOLERANCE_V = 1e-6


def measure(folder, vdd):
    low_path, high_path = (folder / name for name in FILES)
    frac, (vrefh, out_low) = read_wrdata(folder, FILES[0], ["v(vrefh)", "v(out)"])
    frac_high, (vrefh_high, out_high) = read_wrdata(folder, FILES[1], ["v(vrefh)", "v(out)"])
    progress(BENCH, f"{len(frac)} points at code 0 and {len(frac_high)} at code 255")

    # check that the two sweeps agree
    if len(frac) != len(frac_high):
        raise BenchError(f"{low_path} holds {len(frac)} rows and {high_path} {len(frac_high)}, "
                         f"so the two sweeps differ")
    differ = np.flatnonzero(np.abs(vrefh - vrefh_high) > SAME_TOLERANCE_V)
    if differ.size:
        row = differ[0]
        raise BenchError(f"row {row + 1}: VREFH is {vrefh[row]:.6g} V in {low_path} and "
                         f"{vrefh_high[row]:.6g} V in {high_path}, so the two sweeps differ")
    differ = np.flatnonzero(frac != frac_high)
    if differ.size:
        row = differ[0]
        raise BenchError(f"row {row + 1}: the sweep is at {frac[row]:g} in {low_path} and "
                         f"{frac_high[row]:g} in {high_path}, so the two sweeps differ")

    # check VREFH against the supply
    off = np.flatnonzero(np.abs(vrefh - vdd * frac) > VREFH_TOLERANCE_V)
    if off.size:
        row = off[0]
        raise BenchError(f"{low_path}, row {row + 1}: VREFH is {vrefh[row]:.6g} V at a sweep of "
                         f"{frac[row]:g}, not {frac[row]:g} x {vdd:g} V, so the deck ran at "
                         f"another supply")

    # keep the points far enough from VREFL
    vrefl = vdd / 2
    span = vrefh - vrefl
    kept = np.flatnonzero(np.abs(span) >= MIN_SPAN_V)
    above = np.count_nonzero(span[kept] > 0)
    below = len(kept) - above
    if len(kept) < 2 or above == 0 or below == 0:
        raise BenchError(f"{low_path}: {above} points with VREFH at least {MIN_SPAN_V:g} V above "
                         f"VREFL at {vrefl:g} V and {below} below it, where the two-quadrant "
                         f"figure needs points on both sides")
    progress(BENCH, f"{len(kept)} points kept, {above} above and {below} below VREFL")

    # gain error of each kept point
    ideal = span[kept] / CODES
    error = (out_high[kept] - out_low[kept] - (CODES - 1) * ideal) / ideal
    worst = int(np.argmax(np.abs(error)))
    return {
        "gain_error_lsb": abs(error[worst]),
        "gain_error_worst_vrefh_v": vrefh[kept][worst],
        "gain_error_signed_lsb": error[worst],
    }


def main(argv=None):
    return run(BENCH, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
