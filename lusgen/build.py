"""Netlists and layout scripts of every cell"""

import argparse
import json
import os
import sys

from lusgen.blocks.r2r_dac import r2r_dac, resistance_view
from lusgen.primitives.matched_pair import pair_nfet5


def cells(sizing):
    """The block with its resistance view, each cell that it is built from, and the matched pair."""
    block = r2r_dac(sizing["bits"], sizing)
    return [block.ladder, block.term] + block.switches + [pair_nfet5(), block, resistance_view(block)]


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
