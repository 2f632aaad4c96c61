"""Summary of a datasheet run"""

import json
import math
from pathlib import Path

from lusgen.datasheet.source import check_source
from lusgen.datasheet.spec import BLOCK, DatasheetError, parameters, point_label

FORMAT = "lusgen datasheet summary 2"
RUNNERS = ("CACE", "stand-in")
RUNNER_KEYS = ("name", "command", "version", "ngspice", "date", "seconds", "jobs", "runs", "folder")
STATUSES = ("Pass", "Fail")


def same_point(point, expected):
    """Whether a summary's point is the expected one, its numbers compared as numbers."""
    if set(point) - {"values", "run"} != set(expected):
        return False
    for key, value in expected.items():
        if key == "corner":
            if point[key] != value:
                return False
        elif not isinstance(point[key], (int, float)) or not math.isclose(point[key], value):
            return False
    return True


def check_summary(summary, limits, source):
    """Raise DatasheetError, naming the problem, unless the summary holds every parameter in full."""
    if not isinstance(summary, dict) or summary.get("format") != FORMAT:
        raise DatasheetError(f"{source} is no datasheet summary: its format is not '{FORMAT}'")
    runner = summary.get("runner")
    if not isinstance(runner, dict) or any(key not in runner for key in RUNNER_KEYS):
        raise DatasheetError(f"{source}: the runner lacks one of {', '.join(RUNNER_KEYS)}")
    if runner["name"] not in RUNNERS:
        raise DatasheetError(f"{source}: runner {runner['name']!r} is neither CACE nor the stand-in")
    check_source(summary.get("source"), source)
    found = summary.get("parameters")
    if not isinstance(found, dict):
        raise DatasheetError(f"{source} holds no parameters")

    # check every point and figure
    for name, expected in parameters(limits).items():
        entry = found.get(name)
        if not isinstance(entry, dict):
            raise DatasheetError(f"{source} has no result for parameter {name}")
        if entry.get("status") not in STATUSES:
            raise DatasheetError(f"{source}: parameter {name} has status {entry.get('status')!r}, "
                                 f"not one of {', '.join(STATUSES)}")
        points = entry.get("points")
        if not isinstance(points, list) or len(points) != len(expected["points"]):
            count = len(points) if isinstance(points, list) else 0
            raise DatasheetError(f"{source}: parameter {name} has {count} points where "
                                 f"{len(expected['points'])} belong")
        for wanted in expected["points"]:
            point = next((point for point in points
                          if isinstance(point, dict) and same_point(point, wanted)), None)
            if point is None:
                raise DatasheetError(f"{source}: parameter {name} has no result at {point_label(wanted)}")
            values = point.get("values")
            for figure in expected["figures"]:
                value = values.get(figure) if isinstance(values, dict) else None
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise DatasheetError(f"{source}: parameter {name} has no number for {figure} at "
                                         f"{point_label(wanted)}")
    return summary


def write_summary(path, summary, limits):
    check_summary(summary, limits, "the new summary")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1) + "\n")


def read_summary(path, limits):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"summary {path} is missing")
    try:
        summary = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise DatasheetError(f"summary {path} is garbled: {error}") from None
    return check_summary(summary, limits, f"summary {path}")


def new_summary(runner, source):
    return {"format": FORMAT, "block": BLOCK, "runner": runner, "source": source, "parameters": {}}
