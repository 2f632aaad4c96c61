"""Operating point of the switch bank"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from lusgen import kit
from lusgen.spice import logical_lines, run_batch

BITS = 8
CODE = 128
LEG_OHM = 114e3
PORTS = ("D", "VREFH", "VREFL", "LEG", "VDD", "VSS")
TERM_PORTS = ("NL", "PL", "VREFL", "LEG", "VDD", "VSS")
MOS_MODELS = (kit.NFET_5V, kit.PFET_5V)
VALUE = re.compile(r"^\s*(v\(leg\d\)|v\(legt\))\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BankError(RuntimeError):
    pass


def cell_names():
    return [f"sw_bit{bit}" for bit in range(BITS)] + ["sw_term"]


def read_netlists(folder):
    """Text of every cell's netlist and its transistor count, one line per extracted finger."""
    texts, count = [], 0
    for name in cell_names():
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise BankError(f"{path} is missing")
        text = path.read_text()
        if not re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE | re.IGNORECASE):
            raise BankError(f"{path}: no subcircuit {name} in it")
        for _, line in logical_lines(text):
            tokens = line.split()
            if len(tokens) > 5 and tokens[0][0] in "xX" and tokens[5].lower() in MOS_MODELS:
                fingers = re.search(r"\bnf=(\d+)", line)
                count += int(fingers.group(1)) if fingers else 1
        texts.append(text.strip())
    return texts, count


def deck(texts, vdd=3.3, code=CODE):
    """Every bit's switch cell at one code, each leg loaded by 2R to vdd/2."""
    lines = [f"* switch bank at code {code}", f".lib {kit.spice_library()} tt", ".option wnflag=1",
             *texts, f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"vrefh VREFH 0 {vdd:g}",
             "vrefl VREFL 0 0", f"vmid MID 0 {vdd / 2:g}"]
    for bit in range(BITS):
        level = vdd if code >> bit & 1 else 0.0
        lines += [f"vd{bit} d{bit} 0 {level:g}",
                  f"xbit{bit} d{bit} VREFH VREFL leg{bit} VDD VSS sw_bit{bit}",
                  f"rleg{bit} leg{bit} MID {LEG_OHM:g}"]
    lines += ["xterm VDD VSS VREFL legt VDD VSS sw_term", f"rlegt legt MID {LEG_OHM:g}",
              ".control", "op", *[f"print v(leg{bit})" for bit in range(BITS)], "print v(legt)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output):
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BankError(f"ngspice printed {line.strip()!r}, not a number") from None
    wanted = [f"v(leg{bit})" for bit in range(BITS)] + ["v(legt)"]
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BankError(f"ngspice output holds no value of {', '.join(missing[:3])}")
    return values


def run(text, folder, executable="ngspice", core=None):
    """One deck on one thread, pinned to a core when given; returns its values and seconds."""
    if core is not None:
        # pin this process, so that ngspice inherits the core
        try:
            os.sched_setaffinity(0, {core})
        except OSError as error:
            raise BankError(f"cannot run on core {core}: {error}") from None
    start = time.monotonic()
    output = run_batch(text, folder, "bank.spice", executable, error=BankError)
    return parse(output), time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of the switch bank, schematic "
                                                 "against extracted, on one core")
    parser.add_argument("--schematic", default="build/spice")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--run-dir", default="build/bank_op")
    parser.add_argument("--core", type=int, default=0)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        found = {}
        for label, folder in (("schematic", args.schematic), ("extracted", args.extracted)):
            texts, count = read_netlists(folder)
            print(f"{label}: {count} transistors, running one operating point on core {args.core}",
                  flush=True)
            values, seconds = run(deck(texts), Path(args.run_dir) / label, args.ngspice, args.core)
            found[label] = (count, values, seconds)
            print(f"{label}: {seconds:.1f} s", flush=True)
    except BankError as error:
        print(f"bank_op: {error}")
        print("FAIL")
        return 1
    difference = max(abs(found["schematic"][1][name] - found["extracted"][1][name])
                     for name in found["schematic"][1])
    ratio = found["extracted"][2] / found["schematic"][2]
    print(f"extracted against schematic: {ratio:.2f} times the time, legs within "
          f"{difference * 1e3:.3f} mV")
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
