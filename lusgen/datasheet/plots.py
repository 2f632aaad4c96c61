"""Plots of the datasheet"""

from pathlib import Path

import numpy as np

from lusgen import linearity
from lusgen.benches import settling as settling_bench
from lusgen.benches.data import last_at_or_before, read_wrdata
from lusgen.datasheet.report import PLOTS, row_figure, worst_point
from lusgen.datasheet.spec import ROOT, DatasheetError, point_label

DPI = 85
CODES = 256
COLOURS = ["tab:blue", "tab:red"]


def pyplot(target="make datasheet"):
    # matplotlib comes with the datasheet environment, not with the project's
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError(f"matplotlib is missing, so run this through {target}, whose "
                             "environment has it") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def row_named(limits, name):
    return next(row for row in limits["rows"] if row["name"] == name)


def run_folder(point):
    return ROOT / point["run"]


def transfer(point):
    _, (volts, _) = read_wrdata(run_folder(point), "linearity.txt", ["v(out)", "i(vrefh)"], rows=CODES)
    return volts


def linearity_plot(plt, limits, summary, path):
    nominal = summary["parameters"]["check_linearity_tt"]["points"][0]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for axis, name, function, label in ((axes[0], "dnl", linearity.dnl, "DNL (LSB)"),
                                        (axes[1], "inl", linearity.inl, "INL (LSB)")):
        row = row_named(limits, name)
        worst = worst_point(row, summary["parameters"][name]["points"])
        for colour, point in zip(COLOURS, (nominal, worst)):
            errors = function(transfer(point))
            axis.plot(np.arange(len(errors)), errors, color=colour, linewidth=0.8,
                      label=f"{point_label(point)}, largest {np.max(np.abs(errors)):.3g} LSB")
        axis.set_ylabel(label)
        axis.legend(loc="upper right", fontsize=7)
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, CODES - 1)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def step_errors(point):
    """Time from each input edge in us and OUT less its final value in LSB, rising then falling."""
    time, (volts,) = read_wrdata(run_folder(point), "settling.txt", ["v(out)"])
    rise_first = last_at_or_before(time, settling_bench.RISE_START)
    fall_first = last_at_or_before(time, settling_bench.FALL_START)
    last = len(time) - 1
    high, low = volts[fall_first], volts[last]
    step = (high - low) / settling_bench.STEPS
    edges = []
    for start, first, end, final in ((settling_bench.RISE_START, rise_first, fall_first, high),
                                     (settling_bench.FALL_START, fall_first, last, low)):
        middle = start + settling_bench.EDGE / 2
        edges.append(((time[first:end + 1] - middle) * 1e6, (volts[first:end + 1] - final) / step))
    return edges


def settling_plot(plt, limits, summary, path):
    nominal = summary["parameters"]["check_settling_tt"]["points"][0]
    row = row_named(limits, "settling")
    worst = worst_point(row, summary["parameters"]["settling"]["points"])
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for colour, point in zip(COLOURS, (nominal, worst)):
        for axis, (times, errors), edge in zip(axes, step_errors(point), ("rise", "fall")):
            settle = point["values"][f"t_settle_{edge}_us"]
            axis.plot(times, errors, color=colour, linewidth=0.8,
                      label=f"{point_label(point)}, {settle:.3g} us")
            axis.axvline(settle, color=colour, linewidth=0.6, linestyle=":")
    for axis, title in zip(axes, ("code 0 to 255", "code 255 to 0")):
        for level in (-settling_bench.BAND_LSB, settling_bench.BAND_LSB):
            axis.axhline(level, color="black", linewidth=0.6, linestyle="--")
        axis.set_ylim(-4, 4)
        axis.set_xlim(-0.05, 1.45)
        axis.set_title(title)
        axis.set_xlabel("time after the input edge (us)")
        axis.legend(loc="upper right", fontsize=7)
    axes[0].set_ylabel("OUT less its final value (LSB)")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def corners_plot(plt, limits, summary, path):
    names = [corner["name"] for corner in limits["corners"]]
    rows = [row for row in limits["rows"] if row["kind"] != "layout"]
    columns = 3
    figure, axes = plt.subplots((len(rows) + columns - 1) // columns, columns, figsize=(7.2, 6.0))
    axes = np.atleast_1d(axes).ravel()
    for axis, row in zip(axes, rows):
        points = summary["parameters"][row["name"]]["points"]
        values = []
        for name in names:
            here = [point for point in points if point["corner"] == name]
            values.append(worst_point(row, here)["values"][row_figure(row)] if here else np.nan)
        axis.plot(range(len(names)), values, "o", color="tab:blue", markersize=4)
        limits_of_row = [row[key] for key in ("max", "min") if key in row]
        for limit in limits_of_row:
            axis.axhline(limit, color="tab:red", linewidth=1, linestyle="--")

        # a limit far above the values needs a log scale to show both
        if limits_of_row and max(limits_of_row) > 20 * np.nanmin(values):
            axis.set_yscale("log")
        else:
            axis.set_ylim(0, 1.15 * max([*limits_of_row, np.nanmax(values)]))
        title = f"{row['name']} ({row['unit']})" + (", stretch" if row["stretch"] else "")
        axis.set_title(title, fontsize=8)
        axis.set_xticks(range(len(names)), names, rotation=45, fontsize=7)
        axis.set_xlim(-0.5, len(names) - 0.5)
    for axis in axes[len(rows):]:
        axis.set_visible(False)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def save(figure, path):
    """A PNG of few colours, which keeps the noisy DNL curves small."""
    from io import BytesIO

    from PIL import Image
    buffer = BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=16)
    image.save(path, optimize=True)


def write_plots(limits, summary, folder):
    """Every plot of the datasheet, as small PNG files."""
    plt = pyplot()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for key, function in (("linearity", linearity_plot), ("settling", settling_plot),
                          ("corners", corners_plot)):
        path = folder / PLOTS[key]
        function(plt, limits, summary, path)
        paths.append(path)
        print(f"datasheet: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
    return paths
