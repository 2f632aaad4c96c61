"""Model files of the corners"""

import argparse
import sys
from pathlib import Path

from lusgen import kit
from lusgen.datasheet.spec import LIMITS, DatasheetError, read_limits

# names of the passive corners in the library's file names
RESCAP = {"low": "low", "nom": "typical", "high": "high"}


def library_section(library, process):
    """The lines of one .lib section of the combined library."""
    lines = Path(library).read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.split() == [".lib", process]), None)
    if start is None:
        raise DatasheetError(f"{library} has no .lib {process} section")
    end = next((index for index in range(start, len(lines)) if lines[index].split()[:1] == [".endl"]), None)
    if end is None:
        raise DatasheetError(f"{library}: the .lib {process} section has no .endl")
    return lines[start + 1:end]


def swap(lines, old, new, library, process):
    found = [index for index, line in enumerate(lines) if old in line]
    if not found:
        raise DatasheetError(f"{library}: the .lib {process} section has no line with {old}")
    for index in found:
        lines[index] = lines[index].replace(old, new)


def library_lines(corner, mismatch=False):
    """The transistor section of the combined library, with the corner's resistor and capacitor files.

    The library has no section that pairs a transistor corner with a passive corner, so the
    section of the transistor corner is copied with its passive files swapped, as the sign-off does.
    """
    library = Path(kit.spice_library())
    process = corner["process"]
    lines = library_section(library, process)
    res, cap = corner["res"], corner["cap"]
    swap(lines, "parameters_res_nom", f"parameters_res_{res}", library, process)
    swap(lines, "parameters_cap_nom", f"parameters_cap_{cap}", library, process)
    swap(lines, "res_typical__cap_typical", f"res_{RESCAP[res]}__cap_{RESCAP[cap]}", library, process)
    if mismatch:
        swap(lines, "MC_MM_SWITCH=0", "MC_MM_SWITCH=1", library, process)

    # make the paths absolute
    result = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"]:
            path = library.parent / words[1]
            if not path.is_file():
                raise DatasheetError(f"{library}: {path} of the .lib {process} section is missing")
            line = f".include {path}"
        if line.strip() and not line.startswith("*"):
            result.append(line)
    return result


def corner_file(corner, mismatch=False):
    title = f"* {corner['name']}: {corner['process']}, res {corner['res']}, cap {corner['cap']}"
    lines = [title, *library_lines(corner, mismatch)]

    # add the corner's own point
    if mismatch:
        lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def write_corners(limits, folder):
    """One file for each corner, and one with mismatch at its own point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in limits["corners"]:
        for mismatch, name in ((False, corner["name"]), (True, f"{corner['name']}_mismatch")):
            path = folder / f"{name}.spice"
            path.write_text(corner_file(corner, mismatch))
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", required=True, help="folder of the corner files")
    args = parser.parse_args(argv)
    try:
        paths = write_corners(read_limits(args.limits), args.out)
    except (DatasheetError, kit.KitError, OSError) as error:
        print(f"corners: error: {error}", file=sys.stderr)
        return 1
    print(f"corners: wrote {len(paths)} files in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
