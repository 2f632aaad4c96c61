"""CACE run of the datasheet and its summary"""

import csv
import os
import shutil
import subprocess
import time
from datetime import datetime, timezone
from pathlib import Path

from lusgen.datasheet.source import netlist_lines
from lusgen.datasheet.spec import BLOCK, ROOT, DatasheetError, parameters, point_label, relative, run_count
from lusgen.datasheet.summary import new_summary
from lusgen.datasheet.templates import SOURCE
from lusgen.datasheet.write_yaml import DISPLAY, YAML, datasheet

RUNS = Path("build") / "cace" / "runs"
NETLIST = Path("build") / "cace" / "netlist" / SOURCE
HOME = Path("build") / "cace" / "home"
CONDITIONS = {"corner": "corner", "temperature": "temp", "vdd": "vdd"}
KEPT_RUNS = 3

# CACE swaps sys.stdout while a post script runs, and two parameters that do so at once leave
# it swapped for good, after which CACE's own log echoes itself and hangs. So the parameters
# run one at a time, each with its simulations in parallel.
PARALLEL_PARAMETERS = 1

# CACE's words for a parameter that ran to the end, met or not
FINISHED = ("Pass", "Fail")


def table_rows(path):
    """The cells of a Markdown table's rows, the header first, without the separator."""
    rows = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if not line.startswith("|"):
            continue
        cells = [cell.replace("\u200b", "").strip() for cell in line.strip("|").split("|")]
        if all(set(cell) <= set(":-") and cell for cell in cells):
            continue
        rows.append((number, cells))
    return rows


def read_cace_table(path):
    """CACE's summary.md as a dict of (parameter display, result) to status word."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"CACE summary {path} is missing, so CACE did not finish")
    rows = table_rows(path)
    header = rows[0][1] if rows else []
    if not all(column in header for column in ("Parameter", "Result", "Status")):
        raise DatasheetError(f"CACE summary {path} is garbled: it has no table with Parameter, "
                             "Result and Status columns")
    columns = {name: header.index(name) for name in ("Parameter", "Result", "Status")}
    table = {}
    for number, cells in rows[1:]:
        if len(cells) != len(header):
            raise DatasheetError(f"CACE summary {path} is garbled: line {number} has {len(cells)} "
                                 f"cells where {len(header)} belong")
        status = cells[columns["Status"]].split()
        table[(cells[columns["Parameter"]], cells[columns["Result"]])] = status[0] if status else ""
    return table


def parameter_status(table, name, spec, path):
    """Pass or Fail of one parameter from CACE's summary, or an error naming it."""
    statuses = []
    for result in spec:
        status = table.get((DISPLAY[name], result))
        if status is None:
            raise DatasheetError(f"CACE summary {path} has no row for parameter {name} "
                                 f"(result {result})")
        if status not in FINISHED:
            raise DatasheetError(f"CACE left parameter {name} with status {status!r} in {path}, "
                                 "so it has no result")
        statuses.append(status)
    return "Fail" if "Fail" in statuses else "Pass"


def number(text, name, row, path):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"simulation summary {path} of parameter {name} is garbled: "
                             f"{text!r} in row {row} is not a number") from None


def read_points(folder, name, entry):
    """The points of one parameter from CACE's simulation_summary.csv, in the figures' own units."""
    path = Path(folder) / "parameters" / name / "simulation_summary.csv"
    if not path.is_file():
        raise DatasheetError(f"CACE wrote no simulation summary for parameter {name} ({path} is missing)")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or not rows[0] or rows[0][0] != "run":
        raise DatasheetError(f"simulation summary {path} of parameter {name} is garbled: "
                             "its first column is not run")
    header = rows[0]
    missing = [result for result in entry["results"] if result not in header]
    if missing:
        raise DatasheetError(f"simulation summary {path} of parameter {name} has no column for "
                             f"{', '.join(missing)}")
    if len(rows) - 1 != len(entry["points"]):
        raise DatasheetError(f"simulation summary {path} of parameter {name} has {len(rows) - 1} runs "
                             f"where {len(entry['points'])} belong")

    # a condition with one value has no column, so it comes from the expected points
    points = []
    for number_of_row, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(header):
            raise DatasheetError(f"simulation summary {path} of parameter {name} is garbled: row "
                                 f"{number_of_row} has {len(cells)} cells where {len(header)} belong")
        cell = dict(zip(header, cells))
        point = {}
        for condition, key in CONDITIONS.items():
            if key not in entry["points"][0]:
                continue
            if condition in cell:
                point[key] = cell[condition] if key == "corner" else number(cell[condition], name,
                                                                           number_of_row, path)
            else:
                point[key] = entry["points"][0][key]
        point["values"] = {figure: number(cell[result], name, number_of_row, path) / scale
                           for figure, result, scale in zip(entry["figures"], entry["results"],
                                                            entry["scales"])}
        run = Path(folder) / "parameters" / name / cell["run"]

        # point at the worst sample's folder, seeds counting from 1
        if "worst_sample" in point["values"]:
            run = run / f"run_{round(point['values']['worst_sample']) - 1}"
        point["run"] = relative(run)
        points.append(point)
    return points


def read_cace_run(folder, limits):
    """Every parameter of a CACE run folder, as the datasheet summary holds it."""
    folder = Path(folder)
    table = read_cace_table(folder / "summary.md")
    sheet = datasheet(limits)["parameters"]
    found = {}
    for name, entry in parameters(limits).items():
        status = parameter_status(table, name, sheet[name]["spec"], folder / "summary.md")
        points = read_points(folder, name, entry)
        labels = [point_label(point) for point in points]
        if len(set(labels)) != len(labels):
            raise DatasheetError(f"CACE ran parameter {name} twice at one point")
        found[name] = {"status": status, "points": points}
    return found


def place_netlist(extracted, netlist=NETLIST):
    """Copy the extraction to where CACE looks for its pex netlist.

    CACE extracts the layout with Magic itself unless it finds a netlist there newer than the
    layout, so the fresh copy keeps it from doing so.
    """
    target = ROOT / netlist / f"{BLOCK}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(extracted, target)
    return target


def check_netlist(folder, extracted, netlist=NETLIST):
    """CACE must have kept the copy of the extraction and included it in every deck it ran."""
    target = ROOT / netlist / f"{BLOCK}.spice"
    if netlist_lines(target) != netlist_lines(extracted):
        raise DatasheetError(f"CACE's netlist {relative(target)} differs from {relative(extracted)}, so CACE "
                             "extracted the layout itself")
    decks = sorted(Path(folder).glob("parameters/*/run_*/**/tb_*.spice"))
    if not decks:
        raise DatasheetError(f"CACE left no deck in {relative(folder)}")
    wanted = str(target.resolve())
    for deck in decks:
        included = [line.split()[1] for line in deck.read_text().splitlines()
                    if line.split()[:1] == [".include"] and len(line.split()) > 1]
        blocks = [path for path in included if Path(path).name == f"{BLOCK}.spice"]
        if blocks != [wanted]:
            found = ", ".join(blocks) or "no netlist of the block"
            raise DatasheetError(f"CACE's deck {relative(deck)} includes {found}, where {relative(target)} "
                                 "belongs")
    return len(decks)


def tool_version(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"{command[0]} could not be started: {error}") from None
    lines = [line.strip("* ").strip() for line in (done.stdout + done.stderr).splitlines()]
    lines = [line for line in lines if line]
    if done.returncode != 0 or not lines:
        raise DatasheetError(f"{' '.join(command)} gave no version")
    line = next((line for line in lines if any(char.isdigit() for char in line)), lines[0])

    # ngspice adds a description after a colon
    return line.split(" : ")[0]


def run_cace(limits, jobs, extracted, source, cace="cace", log=Path("build") / "datasheet" / "cace.log"):
    """Run CACE on every parameter with the extraction as its pex netlist and return the summary."""
    version = tool_version([cace, "--version"])
    ngspice = tool_version(["ngspice", "--version"])
    target = place_netlist(extracted)
    print(f"datasheet: copied {relative(extracted)} to {relative(target)}", flush=True)
    runs = ROOT / RUNS
    runs.mkdir(parents=True, exist_ok=True)
    before = {path.name for path in runs.iterdir()}

    # xschem writes no netlist when HOME has no .xschem folder
    home = ROOT / HOME
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="sky130A", COLUMNS="160", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = [cace, str(YAML.relative_to(ROOT)), "-j", str(jobs), "-s", SOURCE,
               "--run-path", str(RUNS), "--max-runs", str(KEPT_RUNS), "--no-progress-bar",
               "--parallel-parameters", str(PARALLEL_PARAMETERS)]
    shown = "cace " + " ".join(command[1:])
    print(f"datasheet: running {shown}", flush=True)

    # run and log CACE
    log = ROOT / log
    log.parent.mkdir(parents=True, exist_ok=True)
    date = datetime.now(timezone.utc).astimezone()
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("─") and "Completed" in line or " ERROR " in line:
                print(f"cace: {line.strip().strip('─').strip()}", flush=True)
        code = process.wait()
    seconds = time.monotonic() - start
    print(f"datasheet: CACE exited with status {code} after {seconds:.0f} s, log {log}", flush=True)

    # find the run folder
    new = sorted(path.name for path in runs.iterdir() if path.name not in before)
    if len(new) != 1:
        raise DatasheetError(f"CACE made {len(new)} run folders in {runs} where one belongs; see {log}")
    folder = runs / new[0]

    # read every parameter, a failed limit being a result
    found = read_cace_run(folder, limits)
    decks = check_netlist(folder, extracted)
    print(f"datasheet: all {decks} decks of the run include {relative(target)}", flush=True)
    if code not in (0, 2):
        raise DatasheetError(f"CACE exited with status {code} though every parameter finished; see {log}")
    summary = new_summary({"name": "CACE", "command": shown, "version": version, "ngspice": ngspice,
                           "date": date.isoformat(timespec="seconds"), "seconds": round(seconds, 1),
                           "jobs": jobs, "runs": run_count(limits), "folder": relative(folder)}, source)
    summary["parameters"] = found
    return summary
