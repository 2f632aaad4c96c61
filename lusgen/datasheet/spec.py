"""Rows of the datasheet"""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "r2r_dac8.limits.toml"
BLOCK = "r2r_dac8"
BENCHES = ("linearity", "settling", "glitch", "multiplier")

# figures that a post script prints beside a row's figure, the worst code first where there is one
COMPANIONS = {
    "linearity.dnl_max_lsb": ["dnl_worst_code"],
    "linearity.inl_max_lsb": ["inl_worst_code"],
    "linearity.inl_bsl_lsb": ["inl_bsl_worst_code"],
    "linearity.iref_max_ua": ["iref_worst_code"],
    "linearity.gain_error_lsb": ["gain_error_signed_lsb"],
    "settling.t_settle_us": ["t_settle_rise_us", "t_settle_fall_us"],
    "glitch.energy_nvs": ["energy_up_nvs", "energy_down_nvs"],
    "multiplier.gain_error_lsb": ["gain_error_worst_vrefh_v", "gain_error_signed_lsb"],
}

# CACE scales a limit by the prefix of its unit, so these figures go to CACE in SI units
SI_UNITS = {"us": 1e-6, "ua": 1e-6}

# results of the mismatch parameter, one value for each corner
MISMATCH_RESULTS = ["monotonic_yield", "samples", "dnl_max_lsb", "worst_sample"]

# points compared with the sign-off, outside the rows' grid
CHECKS = {
    "check_linearity_tt": {"bench": "linearity", "compared": ["dnl_max_lsb", "inl_max_lsb"],
                           "figures": ["dnl_max_lsb", "dnl_worst_code", "inl_max_lsb", "inl_worst_code"]},
    "check_settling_tt": {"bench": "settling", "compared": ["t_settle_us"],
                          "figures": ["t_settle_us", "t_settle_rise_us", "t_settle_fall_us"]},
}
CHECK_POINT = {"corner": "tt", "temp": 27.0, "vdd": 3.3}


class DatasheetError(Exception):
    pass


def relative(path):
    """A path below the project's root as seen from there, any other as it stands."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def cace_name(figure):
    """The name of a figure in CACE and the factor that takes it there."""
    for suffix, scale in SI_UNITS.items():
        if figure.endswith(f"_{suffix}"):
            return figure[:-len(suffix) - 1], scale
    return figure, 1.0


def number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"limits file {path}: {where} is {value!r}, not a number")
    return float(value)


def read_corners(path, data):
    corners = []
    for entry in data.get("corner", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise DatasheetError(f"limits file {path}: a [[corner]] entry has no name")
        name = entry["name"]
        process = entry.get("process")
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise DatasheetError(f"limits file {path}: corner {name} has process {process!r}")
        for key in ("res", "cap"):
            if entry.get(key, "nom") not in ("low", "nom", "high"):
                raise DatasheetError(f"limits file {path}: corner {name} has {key} = {entry[key]!r}, "
                                     "not 'low' or 'high'")
        corners.append({"name": name, "process": process, "res": entry.get("res", "nom"),
                        "cap": entry.get("cap", "nom"),
                        "vdd": number(path, f"the vdd of corner {name}", entry.get("vdd")),
                        "temp": number(path, f"the temp of corner {name}", entry.get("temp"))})
    if not corners:
        raise DatasheetError(f"limits file {path} has no [[corner]] entries")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise DatasheetError(f"limits file {path} names a corner twice")
    return corners


def read_row(path, entry, corner_names):
    """One [[spec]] row as the datasheet runs it."""
    name = entry.get("name")
    if not isinstance(name, str):
        raise DatasheetError(f"limits file {path}: a [[spec]] row has no name")
    figure = entry.get("figure")
    if not isinstance(figure, str) or "." not in figure:
        raise DatasheetError(f"limits file {path}: row {name} has no figure of the form BENCH.NAME")
    bench, figure_name = figure.split(".", 1)
    row = {"name": name, "figure": figure_name, "bench": bench, "unit": entry.get("unit", ""),
           "about": entry.get("about", ""), "stretch": bool(entry.get("stretch", False))}
    for key in ("min", "max"):
        if key in entry:
            row[key] = number(path, f"the {key} of row {name}", entry[key])

    # skip a layout figure
    if bench not in BENCHES:
        row["kind"] = "layout"
        return row

    # check the corners
    corners = entry.get("corners", corner_names)
    if not isinstance(corners, list) or any(corner not in corner_names for corner in corners):
        raise DatasheetError(f"limits file {path}: row {name} names corners {corners!r}, which the "
                             "file does not all have")
    row["corners"] = list(corners)

    # read the samples or the grid
    if "samples" in entry:
        samples = entry["samples"]
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise DatasheetError(f"limits file {path}: row {name} has {samples!r} samples")
        if entry.get("statistic") != "mean" or figure != "linearity.monotonic":
            raise DatasheetError(f"limits file {path}: row {name} takes the {entry.get('statistic')!r} "
                                 f"of {figure}, where the datasheet runs the mean of linearity.monotonic")
        row.update(kind="mismatch", samples=samples)
        return row
    at = entry.get("at")
    if not isinstance(at, dict):
        raise DatasheetError(f"limits file {path}: row {name} has neither samples nor an 'at' grid")
    for key in ("temp", "vdd"):
        values = at.get(key)
        values = values if isinstance(values, list) else [values]
        row[f"{key}s"] = [number(path, f"a {key} in the grid of row {name}", value) for value in values]
    row["kind"] = "grid"
    return row


def read_limits(path=LIMITS):
    """Corners and rows of the specification, checked."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"limits file {path} is missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"limits file {path} is garbled: {error}") from None

    corners = read_corners(path, data)
    names = [corner["name"] for corner in corners]
    rows = [read_row(path, entry, names) for entry in data.get("spec", []) if isinstance(entry, dict)]
    if not rows:
        raise DatasheetError(f"limits file {path} has no [[spec]] rows")
    for row in rows:
        figure = f"{row['bench']}.{row['figure']}"
        if row["kind"] == "grid" and figure not in COMPANIONS:
            raise DatasheetError(f"limits file {path}: row {row['name']} has figure {figure}, "
                                 "which no bench of the datasheet prints")
    return {"path": str(path), "corners": corners, "rows": rows}


def corner(limits, name):
    for entry in limits["corners"]:
        if entry["name"] == name:
            return entry
    raise DatasheetError(f"the limits have no corner named {name}")


def parameters(limits):
    """Every parameter that the datasheet runs by name, with its figures and their names in CACE."""
    table = {}
    for row in limits["rows"]:
        if row["kind"] == "layout":
            continue
        if row["kind"] == "mismatch":
            figures = list(MISMATCH_RESULTS)
            points = [{"corner": name} for name in row["corners"]]
        else:
            figures = [row["figure"]] + COMPANIONS[f"{row['bench']}.{row['figure']}"]
            points = [{"corner": name, "temp": temp, "vdd": vdd}
                      for vdd in row["vdds"] for temp in row["temps"] for name in row["corners"]]
        table[row["name"]] = {"row": row, "bench": row["bench"], "figures": figures, "points": points}
    for name, check in CHECKS.items():
        table[name] = {"row": None, "bench": check["bench"], "figures": list(check["figures"]),
                       "points": [dict(CHECK_POINT)]}
    for entry in table.values():
        entry["results"] = [cace_name(figure)[0] for figure in entry["figures"]]
        entry["scales"] = [cace_name(figure)[1] for figure in entry["figures"]]
    return table


def point_label(point):
    """A point as the tables name it: the corner, then the temperature and supply of a grid point."""
    if "temp" not in point:
        return point["corner"]
    return f"{point['corner']}, {point['temp']:g} C, {point['vdd']:.1f} V"


def run_count(limits):
    """Simulations of a CACE run, which runs every parameter's points on their own."""
    count = 0
    for entry in parameters(limits).values():
        mismatch = entry["row"] is not None and entry["row"]["kind"] == "mismatch"
        count += len(entry["points"]) * (entry["row"]["samples"] if mismatch else 1)
    return count
