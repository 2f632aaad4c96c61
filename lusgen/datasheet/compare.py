"""One point of the datasheet against the sign-off"""

import csv
import math
import subprocess
import time
from datetime import datetime, timezone
from pathlib import Path

from lusgen.datasheet.cace_run import tool_version
from lusgen.datasheet.spec import CHECK_POINT, CHECKS, ROOT, DatasheetError, relative

CONFIG = "signoff/r2r_dac8.toml"
OUT = Path("build") / "datasheet" / "signoff_sim"

# rows of the sign-off, the datasheet's check and figure, and the agreement asked for
ROWS = [
    {"row": "dnl", "check": "check_linearity_tt", "figure": "dnl_max_lsb", "unit": "LSB", "absolute": 0.01},
    {"row": "inl", "check": "check_linearity_tt", "figure": "inl_max_lsb", "unit": "LSB", "absolute": 0.01},
    {"row": "settling", "check": "check_settling_tt", "figure": "t_settle_us", "unit": "us", "relative": 0.01},
]


def where():
    """The point as the sign-off names it in values.csv."""
    return f"{CHECK_POINT['corner']} temp={CHECK_POINT['temp']:.1f} vdd={CHECK_POINT['vdd']:g}"


def command(jobs, out=OUT):
    benches = sorted({CHECKS[row["check"]]["bench"] for row in ROWS})
    return ["signoff", "sim", CONFIG, *benches, "--schematic", "--corner", CHECK_POINT["corner"],
            "--at", f"vdd={CHECK_POINT['vdd']:g}", "--at", f"temp={CHECK_POINT['temp']:g}",
            "--samples", "0", "-j", str(jobs), "--out", str(out)]


def read_values(path):
    """The sign-off's values at the point, by row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"the sign-off wrote no {path}")
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("where") == where():
                try:
                    values[entry["row"]] = float(entry["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}: row {entry.get('row')} has value {entry.get('value')!r}") from None
    for row in ROWS:
        if row["row"] not in values:
            raise DatasheetError(f"{path} has no value of row {row['row']} at {where()}")
    return values


def agreement(summary, values):
    """Each compared figure of the datasheet beside the sign-off's, and whether they agree."""
    rows = []
    for row in ROWS:
        point = summary["parameters"][row["check"]]["points"][0]
        ours, theirs = point["values"][row["figure"]], values[row["row"]]
        difference = ours - theirs
        if "absolute" in row:
            agrees, tolerance = abs(difference) <= row["absolute"], f"{row['absolute']:g} {row['unit']}"
        else:
            agrees = abs(difference) <= row["relative"] * abs(theirs)
            tolerance = f"{row['relative'] * 100:g} %"
        rows.append({"row": row["row"], "figure": row["figure"], "unit": row["unit"], "datasheet": ours,
                     "signoff": theirs, "difference": difference, "tolerance": tolerance,
                     "agrees": bool(agrees and math.isfinite(difference))})
    return rows


def run_compare(summary, jobs=2):
    """Run the sign-off's benches at the point and compare them with the summary's checks."""
    version = tool_version(["signoff", "--version"])
    args = command(jobs)
    shown = " ".join(args)
    print(f"datasheet: running {shown}", flush=True)
    date = datetime.now(timezone.utc).astimezone()
    start = time.monotonic()
    done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = ROOT / OUT.parent / "signoff_sim.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DatasheetError(f"{shown} exited with status {done.returncode}; see {relative(log)}")
    values = read_values(ROOT / OUT / "spec" / "values.csv")
    rows = agreement(summary, values)
    for row in rows:
        print(f"datasheet: {row['figure']} {row['datasheet']:.6g} against the sign-off's "
              f"{row['signoff']:.6g} {row['unit']}, {'agrees' if row['agrees'] else 'DIFFERS'}", flush=True)
    return {"command": shown, "version": version, "date": date.isoformat(timespec="seconds"),
            "seconds": round(time.monotonic() - start, 1), "point": dict(CHECK_POINT),
            "runner": summary["runner"]["name"], "rows": rows,
            "folder": relative(ROOT / OUT / "spec")}
