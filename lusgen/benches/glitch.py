"""Glitch bench post script"""

import sys

import numpy as np

from lusgen.benches.command import progress, run
from lusgen.benches.data import BenchError, check_time, last_at_or_before, read_wrdata

BENCH = "glitch"
FILE = "glitch.txt"

# input edges of the deck, code 127 to 128 and back
UP_START = 100e-9
DOWN_START = 1.101e-6
STOP = 2.1e-6
CODES = 256

# a step smaller than this share of the ideal LSB means that OUT did not follow the code
MIN_STEP_LSB = 0.1


def excess(time, over):
    """Time integral of max(over, 0) for over linear between samples.

    This is the trapezoid rule with each interval cut where over crosses zero, so it is exact
    for the waveform as ngspice interpolates it.
    """
    before, after = over[:-1], over[1:]
    width = np.diff(time)
    high = np.maximum(before, after)
    low = np.minimum(before, after)
    area = np.where(low >= 0, (before + after) / 2 * width, 0.0)

    # the triangle up to a zero crossing
    crossing = (high > 0) & (low < 0)
    area[crossing] = high[crossing] ** 2 / (high[crossing] - low[crossing]) / 2 * width[crossing]
    return float(area.sum())


def outside_area(time, volts, bottom, top):
    """Time integral of how far OUT lies outside the band from bottom to top."""
    return excess(time, volts - top) + excess(time, bottom - volts)


def transition_energy(path, time, volts, name, first, last, direction, lsb):
    """Glitch area of one transition in V*s, over samples first to last."""
    start, final = volts[first], volts[last]
    step = (final - start) * direction
    if step < MIN_STEP_LSB * lsb:
        raise BenchError(f"{path}: OUT goes from {start:.6g} V to {final:.6g} V over the {name} "
                         f"transition, so it did not follow the code")
    area = outside_area(time[first:last + 1], volts[first:last + 1], min(start, final),
                        max(start, final))
    progress(BENCH, f"{name} transition from {start:.6g} V to {final:.6g} V")
    return area


def measure(folder, vdd):
    path = folder / FILE
    time, (volts,) = read_wrdata(folder, FILE, ["v(out)"])
    check_time(path, time, UP_START, STOP)
    progress(BENCH, f"{len(time)} time points read from {path}")

    # windows from each edge start to the next or to the end
    up_first = last_at_or_before(time, UP_START)
    down_first = last_at_or_before(time, DOWN_START)
    last = len(time) - 1
    lsb = vdd / CODES
    up = transition_energy(path, time, volts, "up", up_first, down_first, 1.0, lsb)
    down = transition_energy(path, time, volts, "down", down_first, last, -1.0, lsb)
    return {
        "energy_nvs": max(up, down) * 1e9,
        "energy_up_nvs": up * 1e9,
        "energy_down_nvs": down * 1e9,
    }


def main(argv=None):
    return run(BENCH, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
