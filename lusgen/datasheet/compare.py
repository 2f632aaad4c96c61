"""The datasheet's worst figures against the sign-off's"""

import csv
import math
import re
from pathlib import Path

from lusgen.datasheet.layout import layout_value
from lusgen.datasheet.report import row_figure, worst_point
from lusgen.datasheet.source import netlist_lines
from lusgen.datasheet.spec import BLOCK, ROOT, DatasheetError, point_label, relative

SIGNOFF = ROOT / "build" / "signoff" / BLOCK

# CACE keeps four significant digits, which round a figure by at most 0.05 %
RELATIVE = 0.001

GRID_WHERE = re.compile(r"^(\S+) temp=(\S+) vdd=(\S+)$")
SAMPLES_WHERE = re.compile(r"^(\S+), mean of (\d+) samples$")
AREA_WHERE = f"the bounding box of {BLOCK}"


def where_key(text):
    """A point of values.csv as (corner, temperature, supply), or (corner,) for a mismatch row."""
    match = GRID_WHERE.match(text)
    if match:
        try:
            return match.group(1), float(match.group(2)), float(match.group(3))
        except ValueError:
            return None
    match = SAMPLES_WHERE.match(text)
    if match:
        return (match.group(1),)
    return ("area",) if text == AREA_WHERE else None


def point_key(point):
    if "temp" not in point:
        return (point["corner"],)
    return point["corner"], float(point["temp"]), float(point["vdd"])


def read_values(path):
    """The sign-off's figures on the extracted netlist, by row and point."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing, so the sign-off has not run; run make signoff")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or []):
            raise DatasheetError(f"{relative(path)} is garbled: it lacks one of the columns row, where, "
                                 "value and netlist")
        for number, entry in enumerate(reader, start=2):
            key = where_key(entry["where"] or "")
            if key is None:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{relative(path)}, line {number}: row {entry['row']} has value "
                                     f"{entry['value']!r}") from None
            values[(entry["row"], key)] = {"value": value, "netlist": entry["netlist"]}
    return values


def check_signoff_netlist(folder, benches, netlist):
    """Every run of the sign-off's benches must have simulated the netlist that the datasheet ran."""
    ours = netlist_lines(netlist)
    for bench in benches:
        runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
        if not runs:
            raise DatasheetError(f"the sign-off in {relative(folder)} has no runs of bench {bench}")
        for run in runs:
            if netlist_lines(run / "cells.spice") != ours:
                raise DatasheetError(f"the sign-off's run {relative(run)} simulated another netlist than "
                                     f"{relative(netlist)}, so run make signoff before make datasheet")
    return len(benches)


def compared(ours, theirs):
    difference = ours - theirs
    agrees = math.isfinite(difference) and abs(difference) <= RELATIVE * abs(theirs)
    share = difference / theirs if theirs else (0.0 if difference == 0 else math.inf)
    return difference, share, bool(agrees)


def agreement(limits, summary, values, facts):
    """Each row's worst figure of the datasheet beside the sign-off's at the same point."""
    rows = []
    for row in limits["rows"]:
        if row["kind"] == "layout":
            ours, at, key = layout_value(row, facts), "layout", ("area",)
        else:
            point = worst_point(row, summary["parameters"][row["name"]]["points"])
            ours, at, key = point["values"][row_figure(row)], point_label(point), point_key(point)
        found = values.get((row["name"], key))
        if found is None:
            raise DatasheetError(f"the sign-off has no figure of row {row['name']} at {at}")
        if found["netlist"] != "layout":
            raise DatasheetError(f"the sign-off's figure of row {row['name']} at {at} comes from its "
                                 f"{found['netlist']} netlist, not from the layout's")
        difference, share, agrees = compared(ours, found["value"])
        rows.append({"row": row["name"], "at": at, "unit": row["unit"], "datasheet": ours,
                     "signoff": found["value"], "difference": difference, "relative": share,
                     "agrees": agrees})
    return rows


def run_compare(limits, summary, facts, netlist, folder=SIGNOFF):
    """Compare the summary's worst figures and the layout's area with the sign-off's last run."""
    folder = Path(folder)
    benches = sorted({row["bench"] for row in limits["rows"] if row["kind"] != "layout"})
    check_signoff_netlist(folder, benches, netlist)
    print(f"datasheet: every run of {', '.join(benches)} in {relative(folder)} simulated "
          f"{relative(netlist)}", flush=True)
    values = read_values(folder / "spec" / "values.csv")
    rows = agreement(limits, summary, values, facts)
    for row in rows:
        print(f"datasheet: {row['row']} {row['datasheet']:.6g} against the sign-off's {row['signoff']:.6g} "
              f"{row['unit']} at {row['at']}, {'agrees' if row['agrees'] else 'DIFFERS'}", flush=True)
    return {"folder": relative(folder), "values": relative(folder / "spec" / "values.csv"),
            "tolerance": RELATIVE, "runner": summary["runner"]["name"], "rows": rows}
