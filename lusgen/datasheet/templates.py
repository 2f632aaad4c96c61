"""CACE templates of the r2r_dac8 benches"""

from lusgen.views import xschem

MISMATCH = "tb_linearity_mismatch"

# CACE's netlist source with capacitance and without wire resistance
SOURCE = "pex"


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

    # include the block's flat extraction, which CACE finds under its pex netlists
    lines.append(".include CACE{DUT_path}")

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
