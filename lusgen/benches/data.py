"""wrdata files of the benches"""

import math
from pathlib import Path

import numpy as np


class BenchError(Exception):
    pass


def read_table(path, columns):
    """The numbers of a whitespace-separated file as a (rows, columns) float array, checked."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the deck did not write it")

    # parse every line
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise BenchError(f"{path}, line {number}: {len(words)} columns where {columns} belong")
        values = []
        for word in words:
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path}, line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}, line {number}: {word!r} is not a finite number")
            values.append(value)
        rows.append(values)

    if not rows:
        raise BenchError(f"{path} holds no data")
    return np.array(rows, dtype=float)


def read_wrdata(folder, name, vectors, rows=None):
    """The scale and the vectors of a file written by wrdata NAME with the vectors given.

    wrdata writes the scale before every vector, so each row holds two columns a vector and
    every scale column must repeat the first. Returns the scale and a list of the vectors.
    """
    path = Path(folder) / name
    table = read_table(path, 2 * len(vectors))
    if rows is not None and len(table) != rows:
        raise BenchError(f"{path}: {len(table)} rows where {rows} belong")
    if len(table) < 2:
        raise BenchError(f"{path}: {len(table)} row, too few to measure")

    # check the repeated scale
    scale = table[:, 0]
    for index, vector in enumerate(vectors[1:], start=1):
        differ = np.flatnonzero(table[:, 2 * index] != scale)
        if differ.size:
            row = differ[0]
            raise BenchError(f"{path}, row {row + 1}: the scale before {vector} is "
                             f"{table[row, 2 * index]:g}, not {scale[row]:g} as in the first column")
    return scale, [table[:, 2 * index + 1] for index in range(len(vectors))]


def check_time(path, time, start, stop, tolerance=1e-12):
    """Check that a transient's time runs forward and covers start to stop."""
    back = np.flatnonzero(np.diff(time) < 0)
    if back.size:
        row = back[0] + 1
        raise BenchError(f"{path}, row {row + 1}: time goes back from {time[row - 1]:g} s "
                         f"to {time[row]:g} s")
    if time[0] > start:
        raise BenchError(f"{path}: the run starts at {time[0] * 1e6:.6g} us, after the first "
                         f"edge at {start * 1e6:.6g} us")
    if time[-1] < stop - tolerance:
        raise BenchError(f"{path}: the run ends at {time[-1] * 1e6:.6g} us, before its stop "
                         f"time of {stop * 1e6:.6g} us")


def last_at_or_before(time, instant):
    """Index of the last sample at or before the instant."""
    return int(np.searchsorted(time, instant, side="right")) - 1
