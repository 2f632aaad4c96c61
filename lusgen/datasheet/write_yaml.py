"""CACE datasheet of r2r_dac8"""

import argparse
import json
import re
import sys
from pathlib import Path

from lusgen.datasheet import templates
from lusgen.datasheet.spec import (BLOCK, CHECK_POINT, CHECKS, LIMITS, ROOT, DatasheetError, cace_name,
                                   parameters, read_limits)

CACE_FORMAT = 5.2
YAML = ROOT / "cace" / f"{BLOCK}.yaml"
TEMPLATES = ROOT / "cace" / "templates"
SCRIPT = "post.py"
SPICEINIT = "cace/spiceinit"
PLAIN = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")
RESERVED_WORDS = {"null", "true", "false", "yes", "no", "on", "off", "y", "n", "any"}

PINS = {
    **{f"D{bit}": {"display": f"D{bit}", "description": f"data bit {bit}, 0 or VDD",
                   "type": "digital", "direction": "input"} for bit in range(8)},
    "VREFH": {"display": "VREFH", "description": "upper reference", "type": "analog", "direction": "input"},
    "VREFL": {"display": "VREFL", "description": "lower reference", "type": "analog", "direction": "input"},
    "OUT": {"display": "OUT", "description": "ladder output, unbuffered", "type": "analog",
            "direction": "output"},
    "VDD": {"display": "VDD", "description": "supply of the switch drivers", "type": "power",
            "direction": "inout"},
    "VSS": {"display": "VSS", "description": "ground", "type": "ground", "direction": "inout"},
}

# units of the figures compared with the sign-off
UNITS = {"dnl_max_lsb": "LSB", "inl_max_lsb": "LSB", "t_settle_us": "us"}

DISPLAY = {
    "dnl": "DNL",
    "inl": "INL",
    "monotonic": "Monotonic yield",
    "settling": "Settling time",
    "vref_current": "VREFH current",
    "gain_error": "Gain error",
    "glitch": "Glitch energy",
    "multiplier_gain_error": "Multiplier gain error",
    "inl_bsl": "INL, best straight line",
    "check_linearity_tt": "DNL and INL at tt, 27 C, 3.3 V",
    "check_settling_tt": "Settling at tt, 27 C, 3.3 V",
}


def scalar(value):
    if value is None:
        return "null"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    text = str(value)
    if PLAIN.match(text) and text.lower() not in RESERVED_WORDS:
        return text
    return json.dumps(text, ensure_ascii=False)


def emit(value, indent=0):
    """Block-style YAML of dicts, flow-style lists of scalars."""
    pad = " " * indent
    lines = []
    for key, item in value.items():
        if isinstance(item, dict) and item:
            lines.append(f"{pad}{scalar(key)}:")
            lines += emit(item, indent + 2)
        elif isinstance(item, dict):
            lines.append(f"{pad}{scalar(key)}: {{}}")
        elif isinstance(item, list):
            lines.append(f"{pad}{scalar(key)}: [{', '.join(scalar(entry) for entry in item)}]")
        else:
            lines.append(f"{pad}{scalar(key)}: {scalar(item)}")
    return lines


def limit_entries(row):
    """CACE's spec entries of a row: a stretch row's limit is printed and fails nothing."""
    entries = {}
    for key, entry in (("min", "minimum"), ("max", "maximum")):
        if key in row:
            entries[entry] = {"value": row[key], "fail": False} if row["stretch"] else {"value": row[key]}
    if not entries:
        entries["maximum"] = {"value": "any"}
    return entries


def tool(template, results, collate=None):
    entry = {"template": template, "format": "ascii", "suffix": ".data",
             # the result file holds the sweep and OUT of the last analysis, which the figures leave out
             "variables": [None, None],
             "script": SCRIPT, "script_variables": results, "spiceinit_path": SPICEINIT, "jobs": 1}
    if collate:
        entry["collate"] = collate
    return {"ngspice": entry}


def grid_conditions(corners, temps, vdds):
    return {"corner": {"enumerate": corners},
            "temperature": {"enumerate": [int(temp) if temp == int(temp) else temp for temp in temps]},
            "vdd": {"enumerate": vdds}}


def parameter(name, entry):
    row = entry["row"]
    if row is None:
        check = CHECKS[name]
        spec = {}
        for figure in check["compared"]:
            spec[cace_name(figure)[0]] = {"unit": UNITS[figure], "maximum": {"value": "any"}}
        return {"display": DISPLAY[name],
                "description": "comparison point with the sign-off, outside the rows' grid",
                "spec": spec, "tool": tool(f"tb_{check['bench']}.sch", entry["results"]),
                "conditions": grid_conditions([CHECK_POINT["corner"]], [CHECK_POINT["temp"]],
                                              [CHECK_POINT["vdd"]])}

    # name the figure as CACE does
    if row["kind"] == "mismatch":
        result, unit = "monotonic_yield", row["unit"]
    else:
        result, unit = cace_name(row["figure"])[0], row["unit"]
    spec = {result: {"unit": unit, **limit_entries(row)}}

    if row["kind"] == "mismatch":
        template = f"{templates.MISMATCH}.sch"
        conditions = {"corner": {"enumerate": row["corners"]},
                      "sample": {"display": "mismatch seed",
                                 "enumerate": list(range(1, row["samples"] + 1))}}
        return {"display": DISPLAY.get(name, name), "description": row["about"], "spec": spec,
                "tool": tool(template, entry["results"], collate="sample"), "conditions": conditions}
    return {"display": DISPLAY.get(name, name), "description": row["about"], "spec": spec,
            "tool": tool(f"tb_{row['bench']}.sch", entry["results"]),
            "conditions": grid_conditions(row["corners"], row["temps"], row["vdds"])}


def datasheet(limits):
    """The datasheet as a dict, in CACE's format."""
    table = parameters(limits)
    displays = [DISPLAY.get(name, name) for name in table]
    if len(set(displays)) != len(displays):
        raise DatasheetError("two parameters of the datasheet share a display name")
    return {
        "name": BLOCK,
        "description": "8-bit R-2R DAC with thick-oxide switches, unbuffered output",
        "PDK": "sky130A",
        "cace_format": CACE_FORMAT,
        "paths": {"root": "..", "schematic": "xschem", "netlist": "build/cace/netlist", "layout": "build/gds",
                  "templates": "cace/templates", "scripts": "cace/scripts", "runs": "build/cace/runs"},
        "pins": PINS,
        "default_conditions": {
            "corner": {"display": "Corner", "description": "process, resistor and capacitor corner",
                       "typical": "tt"},
            "temperature": {"display": "Temperature", "unit": "°C", "typical": 27},
            "vdd": {"display": "Supply", "description": "VDD and VREFH", "unit": "V", "typical": 3.3},
        },
        "parameters": {name: parameter(name, entry) for name, entry in table.items()},
    }


def left_out(limits):
    return [row for row in limits["rows"] if row["kind"] == "layout"]


def yaml_text(limits):
    lines = [f"# {BLOCK} CACE datasheet, written by lusgen.datasheet.write_yaml from {Path(limits['path']).name}",
             "# Run it with make datasheet, which writes the corner files under build/cace first and",
             f"# puts the extraction of signoff extract in build/cace/netlist/{templates.SOURCE} for "
             f"cace -s {templates.SOURCE}."]
    for row in left_out(limits):
        lines += [f"# Row {row['name']} ({row['bench']}.{row['figure']}) is no CACE parameter. Its bounding box",
                  "# is read from the GDS with KLayout and given in doc/datasheet.md."]
    return "\n".join(lines + emit(datasheet(limits))) + "\n"


def outputs(limits, yaml_path=YAML, template_folder=TEMPLATES):
    files = {Path(yaml_path): yaml_text(limits)}
    for name, text in templates.templates().items():
        files[Path(template_folder) / name] = text
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(YAML), help="the datasheet YAML")
    parser.add_argument("--templates", default=str(TEMPLATES), help="folder of the template sheets")
    parser.add_argument("--check", action="store_true", help="compare with the files, write nothing")
    args = parser.parse_args(argv)
    try:
        files = outputs(read_limits(args.limits), args.out, args.templates)
    except DatasheetError as error:
        print(f"write_yaml: error: {error}", file=sys.stderr)
        return 1

    # compare only
    if args.check:
        stale = [path for path, text in files.items() if not path.is_file() or path.read_text() != text]
        for path in stale:
            print(f"write_yaml: {path} differs from what the limits and the bench generator give")
        print(f"write_yaml: {len(files) - len(stale)} of {len(files)} files up to date")
        return 1 if stale else 0

    # write
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"write_yaml: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
