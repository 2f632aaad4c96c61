"""Settling bench post script"""

import sys

import numpy as np

from lusgen.benches.command import progress, run
from lusgen.benches.data import BenchError, check_time, last_at_or_before, read_wrdata

BENCH = "settling"
FILE = "settling.txt"

# input edges of the deck, pulse(0 {vdd} 50n 1n 1n 1.5u 10u)
RISE_START = 50e-9
FALL_START = 1.551e-6
EDGE = 1e-9
STOP = 3.1e-6

STEPS = 255
BAND_LSB = 0.5

# The final value is OUT at the end of a hold, so OUT always ends inside the band. It must
# have stayed there over the last tenth of the hold, or it is still moving and that value
# is no final value.
QUIET_SHARE = 0.1


class NotSettled(BenchError):
    """OUT is still outside the band late in a hold."""


def band_entry(time, volts, first, last, final, half_band):
    """The instant from which OUT stays within half_band of final, over samples first to last."""
    outside = np.flatnonzero(np.abs(volts[first:last + 1] - final) > half_band)
    index = first + outside[-1]

    # crossing of the band edge on the side of the last sample outside
    edge = final + np.copysign(half_band, volts[index] - final)
    share = (edge - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge_settling(path, time, volts, name, start, first, last, half_band):
    """Settling time of one edge in seconds, from the middle of its input edge."""
    final = volts[last]
    hold_end = time[last]
    if abs(volts[first] - final) <= half_band:
        raise BenchError(f"{path}: OUT is {volts[first]:.6g} V at the start of the {name} edge, "
                         f"already within {BAND_LSB:g} LSB of its final value of {final:.6g} V, "
                         f"so it did not step")

    entry = band_entry(time, volts, first, last, final, half_band)
    quiet = hold_end - entry
    if quiet < QUIET_SHARE * (hold_end - start):
        raise NotSettled(f"{path}: OUT has not settled after the {name} edge. It enters "
                         f"{BAND_LSB:g} LSB of its value at the end of the hold only "
                         f"{quiet * 1e9:.4g} ns before that end, inside the last tenth of the hold")

    middle = start + EDGE / 2
    if entry < middle:
        raise BenchError(f"{path}: OUT settles at {entry * 1e6:.6g} us, before the middle of the "
                         f"{name} input edge at {middle * 1e6:.6g} us")
    return entry - middle


def measure(folder, vdd):
    path = folder / FILE
    time, (volts,) = read_wrdata(folder, FILE, ["v(out)"])
    check_time(path, time, RISE_START, STOP)
    progress(BENCH, f"{len(time)} time points read from {path}")

    # final values at the end of each hold
    rise_first = last_at_or_before(time, RISE_START)
    fall_first = last_at_or_before(time, FALL_START)
    last = len(time) - 1
    high, low = volts[fall_first], volts[last]
    if high <= low:
        raise BenchError(f"{path}: OUT ends the code-255 hold at {high:.6g} V, not above its "
                         f"code-0 value of {low:.6g} V, so the step is no full-scale step")
    half_band = BAND_LSB * (high - low) / STEPS
    progress(BENCH, f"step from {low:.6g} V to {high:.6g} V, band of {half_band * 1e3:.4g} mV "
                    f"each side")

    # both edges
    rise = edge_settling(path, time, volts, "rising", RISE_START, rise_first, fall_first, half_band)
    fall = edge_settling(path, time, volts, "falling", FALL_START, fall_first, last, half_band)
    return {
        "t_settle_us": max(rise, fall) * 1e6,
        "t_settle_rise_us": rise * 1e6,
        "t_settle_fall_us": fall * 1e6,
    }


def main(argv=None):
    return run(BENCH, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
