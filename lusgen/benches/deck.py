"""Bench decks outside the sign-off"""

from pathlib import Path


def with_cells(bench, head, spice, cells, error=RuntimeError):
    """The bench's xschem deck with the head lines and the cells' netlists after its title line.

    The sign-off adds the models, temperature, supply and cells itself, so a run outside it
    needs them in the deck.
    """
    bench = Path(bench)
    if not bench.is_file():
        raise error(f"{bench} is missing; run make schematics first")
    lines = bench.read_text().splitlines()
    if not lines:
        raise error(f"{bench} is empty")
    includes = []
    for cell in cells:
        path = Path(spice) / f"{cell}.spice"
        if not path.is_file():
            raise error(f"{path} is missing; run make netlists and make schematics first")
        includes.append(f".include {path.resolve()}")
    return "\n".join(lines[:1] + list(head) + includes + lines[1:]) + "\n"
