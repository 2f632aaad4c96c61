"""Netlists and layout scripts of every cell"""

import argparse
import json
import os
import sys

from lusgen.blocks.r2r_ladder import r2r_ladder
from lusgen.blocks.switches import finger_caps, switch_cell, switch_size, termination_cell
from lusgen.primitives.matched_pair import pair_nfet5


def cells(sizing):
    bits = sizing["bits"]
    switch = sizing["switch"]
    caps = finger_caps(sizing)
    built = [r2r_ladder(bits, sizing["resistor"])]
    built.append(termination_cell("sw_term", switch_size(switch["term"], switch["l"])))
    for bit, entry in enumerate(switch["bits"]):
        built.append(switch_cell(f"sw_bit{bit}", switch_size(entry, switch["l"]), caps))
    built.append(pair_nfet5())
    return built


def drawing_order(cell_list):
    """Every cell once, each after the subcells that its layout reads."""
    order = []

    def visit(cell):
        for child in cell.subcells:
            visit(child)
        if cell.name not in [done.name for done in order]:
            order.append(cell)

    for cell in cell_list:
        visit(cell)
    return order


def write_all(cell_list, build):
    order = drawing_order(cell_list)
    for cell in order:
        cell.write(build)
        print(f"wrote {cell.name}")
    with open(os.path.join(build, "mag", "order.txt"), "w") as handle:
        handle.write("\n".join(cell.name for cell in order) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.sizing):
        sys.exit(f"error: {args.sizing} is missing; run make sizing first")
    with open(args.sizing) as handle:
        sizing = json.load(handle)
    write_all(cells(sizing), args.build)


if __name__ == "__main__":
    main()
