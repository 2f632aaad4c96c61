"""Netlist and work tree of a datasheet run"""

import hashlib
import subprocess
from pathlib import Path

from lusgen.datasheet.layout import GDS
from lusgen.datasheet.spec import BLOCK, ROOT, DatasheetError, relative

EXTRACTED = ROOT / "build" / "extracted" / f"{BLOCK}.spice"
EXTRACT_COMMAND = f"signoff extract signoff/{BLOCK}.toml {BLOCK}"
SOURCE_KEYS = ("netlist", "sha256", "extract", "commit", "changed_files", "make")


def netlist_lines(path):
    """The lines of a netlist that are neither blank nor comments."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing")
    lines = path.read_text().splitlines()
    return [line.strip() for line in lines if line.strip() and not line.startswith("*")]


def extracted_netlist(path=EXTRACTED, layout=GDS, block=BLOCK):
    """The extraction of the block, which must hold its subcircuit and be newer than its layout."""
    path, layout = Path(path), Path(layout)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing, so run make extract first")
    if not layout.is_file():
        raise DatasheetError(f"{relative(layout)} is missing, so run make layout and make extract first")
    if path.stat().st_mtime < layout.stat().st_mtime:
        raise DatasheetError(f"{relative(path)} is older than {relative(layout)}, so run make extract first")
    lines = netlist_lines(path)
    if not any(line.split()[:2] == [".subckt", block] for line in lines):
        raise DatasheetError(f"{relative(path)} has no subcircuit {block}")
    return path


def output_of(command):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return None
    return done.stdout.strip() if done.returncode == 0 else None


def tree_state():
    """The commit of the work tree and how many files differ from it, or None where git cannot tell."""
    status = output_of(["git", "status", "--porcelain"])
    return {"commit": output_of(["git", "rev-parse", "--short", "HEAD"]),
            "changed_files": None if status is None else len(status.splitlines())}


def run_source(netlist, make):
    """What the run simulated and where it stood, taken before the run writes anything."""
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    return {"netlist": relative(netlist), "sha256": digest, "extract": EXTRACT_COMMAND, **tree_state(),
            "make": make}


def check_source(source, where):
    if not isinstance(source, dict) or any(key not in source for key in SOURCE_KEYS):
        raise DatasheetError(f"{where}: the source lacks one of {', '.join(SOURCE_KEYS)}")
    return source
