"""Netlists and layout scripts of every cell"""

import argparse
import json
import os
import sys

from lusgen.benches.opamp_decks import write_decks
from lusgen.blocks.opamp5v import opamp5v, rz_sizing
from lusgen.blocks.r2r_dac import r2r_dac, resistance_view
from lusgen.files import write_text
from lusgen.primitives.matched_pair import pair_nfet5
from lusgen.variants import VariantError, ladder_name, variants


def cells(sizing):
    """The block with its resistance view, each cell that it is built from, the matched pair and
    the op-amp."""
    if "opamp5v" not in sizing:
        raise VariantError("the sizing has no opamp5v entry; run make sizing again")
    block = r2r_dac(sizing["bits"], sizing)

    # LVS compares the op-amp with its xschem netlist in build/spice, so the generator's goes apart
    opamp = opamp5v(sizing)
    opamp.spice_folder = "generated"
    return [block.ladder, block.term] + block.switches + [pair_nfet5(), block, resistance_view(block), opamp]


def write_opamp_extras(sizing, build):
    """The op-amp's bench decks, which xschem's testbenches must repeat, and the layout check's
    sizing of its nulling resistor."""
    for path in write_decks(sizing, os.path.join(build, "generated", "benches")):
        print(f"wrote {path}")
    path = os.path.join(build, "opamp5v.sizing.json")
    write_text(path, json.dumps(rz_sizing(sizing), indent=2))
    print(f"wrote {path}")


def variant_cells(base, table):
    """Each size variant of the block, with its sizing, from the variant table."""
    found = []
    for entry, sizing in variants(base, table):
        name = entry["name"]
        block = r2r_dac(sizing["bits"], sizing, name=name, ladder_name=ladder_name(name))
        block.spice_folder = "spice"
        found.append((block, sizing))
    return found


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


def new_cells(order, drawn):
    """The cells of order not drawn already; a name drawn before must be drawn the same."""
    fresh = []
    for cell in order:
        before = drawn.get(cell.name)
        if before is None:
            fresh.append(cell)
            drawn[cell.name] = cell
        elif before.spice() != cell.spice() or before.magic_script() != cell.magic_script():
            raise VariantError(f"cell {cell.name} of a variant differs from the cell of that name already drawn")
    return fresh


def cell_rules(order, variable):
    """Make rules that draw each cell of order after the subcells that its layout reads.

    Each cell's GDS depends on its Magic script (build/mag/NAME.tcl, by the pattern rule of the
    Makefile) and on the GDS of each subcell, which Magic writes together with its .mag. A cell
    whose script and subcells are unchanged is not drawn again.
    """
    lines = [f"# {variable}: written by lusgen.build, one rule for each cell that it draws",
             f"{variable} := " + " ".join(cell.name for cell in order)]
    for cell in order:
        children = sorted({child.name for child in cell.subcells})
        if children:
            lines.append(f"build/gds/{cell.name}.gds: " + " ".join(f"build/gds/{name}.gds" for name in children))
    return "\n".join(lines) + "\n"


def write_all(cell_list, build, order_file="order.txt", drawn=None, variable="DRAWN_CELLS"):
    order = new_cells(drawing_order(cell_list), {} if drawn is None else drawn)
    for cell in order:
        cell.write(build)
        changed = [view for view, flag in (("netlist", cell.netlist_changed), ("script", cell.script_changed)) if flag]
        print(f"wrote {cell.name}: {' and '.join(changed)}" if changed else f"{cell.name}: unchanged")
    write_text(os.path.join(build, "mag", order_file), "\n".join(cell.name for cell in order) + "\n")
    write_text(os.path.join(build, "mag", order_file.replace(".txt", ".mk")), cell_rules(order, variable))


def write_variants(base, table, build):
    """Each variant's cells that the main build does not draw, and each variant's own sizing."""
    drawn = {cell.name: cell for cell in drawing_order(cells(base))}
    found = variant_cells(base, table)
    write_all([block for block, _ in found], build, "variants.txt", drawn, "VARIANT_CELLS")
    folder = os.path.join(build, "variants")
    os.makedirs(folder, exist_ok=True)
    for block, sizing in found:
        write_text(os.path.join(folder, f"{block.name}.sizing.json"), json.dumps(sizing, indent=2))
        write_text(os.path.join(folder, f"{block.name}.ladder"), block.ladder.name + "\n")
        print(f"wrote {block.name}: {sizing['bits']} bits, {sizing['resistor']['device']} "
              f"{sizing['resistor']['width']:g} x {sizing['resistor']['length']:g} um")
    # written every time, since make takes its time for that of the whole step
    with open(os.path.join(folder, "names.txt"), "w") as handle:
        handle.write("\n".join(block.name for block, _ in found) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--build", default="build")
    parser.add_argument("--variants", help="write the size variants of this table instead of the main cells")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.sizing):
        sys.exit(f"error: {args.sizing} is missing; run make sizing first")
    with open(args.sizing) as handle:
        sizing = json.load(handle)
    try:
        if args.variants:
            write_variants(sizing, args.variants, args.build)
        else:
            write_all(cells(sizing), args.build)
            write_opamp_extras(sizing, args.build)
    except (VariantError, ValueError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
