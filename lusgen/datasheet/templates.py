"""CACE templates of the r2r_dac8 benches"""

from lusgen.views import xschem

# cells of the block, netlisted by lusgen.build, below the top level that CACE netlists itself
CELLS = ["r2r_ladder8", "sw_term"] + [f"sw_bit{bit}" for bit in range(xschem.BITS)]
MISMATCH = "tb_linearity_mismatch"


def header(mismatch=False):
    """Netlist lines that CACE fills in and xschem copies into the deck as they stand."""
    lines = ["* CACE run CACE{N} of CACE{filename} in CACE{simpath}"]

    # set models, supply and temperature
    if mismatch:
        lines += [".include CACE{root}/build/cace/corners/CACE{corner}_mismatch.spice",
                  ".option seed=CACE{sample} wnflag=1"]
    else:
        lines += [".include CACE{root}/build/cace/corners/CACE{corner}.spice",
                  ".option wnflag=1",
                  ".temp CACE{temperature}",
                  ".param vdd=CACE{vdd}"]

    # include the block and its cells
    lines.append(".include CACE{DUT_path}")
    lines += [f".include CACE{{root}}/build/spice/{cell}.spice" for cell in CELLS]

    # CACE reads a result file of its own, after the bench's control block has run
    lines += [".control", "wrdata CACE{filename}_CACE{N}.data v(out)", ".endc"]
    return "\n".join(lines)


def block_record(mismatch=False):
    """One code block of the sheet, below the bench's own."""
    properties = xschem.attributes(name="cace", only_toplevel="false", value=header(mismatch))
    return f"C {{code_shown.sym}} -200 800 0 0 {properties}\n"


def templates():
    """Every template by its file name: the bench's sheet as lusgen.views.xschem writes it, and one block."""
    sheets = xschem.benches()
    files = {f"{name}.sch": text + block_record() for name, text in sheets.items()}
    files[f"{MISMATCH}.sch"] = sheets["tb_linearity"] + block_record(mismatch=True)
    return files


def bench_of(template):
    """The bench of a template file name, and whether it runs mismatch samples."""
    stem = template.removesuffix(".sch")
    mismatch = stem == MISMATCH
    return stem.removeprefix("tb_").removesuffix("_mismatch"), mismatch
