"""SPICE netlists and ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
# the kit's own ngspice setting, which expands its subcircuits several times faster
KIT_SETTINGS = "set ngbehavior=hsa"
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    letters = match.group(2).lower()
    for prefix in ("meg", "mil"):
        if letters.startswith(prefix):
            return value * SCALES[prefix]
    if letters and letters[0] in SCALES:
        return value * SCALES[letters[0]]
    return value


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def run_batch(deck, folder, name="deck.cir", executable="ngspice", seed=1, error=RuntimeError,
              init=None):
    """Run one deck in batch mode in its own folder on one thread, and return what it printed.

    init replaces the .spiceinit that the run folder gets, and must itself keep one thread. The
    output is kept in NAME.log beside the deck. A failed start or a non-zero exit raises error
    with the last lines of the log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init is None:
        init = f"{KIT_SETTINGS}\nset num_threads=1\nset rndseed={seed}\n"
    if "set num_threads=1" not in init.splitlines():
        raise error("the .spiceinit of a run must hold set num_threads=1")
    (folder / ".spiceinit").write_text(init)
    (folder / name).write_text(deck)
    log = folder / f"{Path(name).stem}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # run in the deck's folder so that its own .spiceinit is read
    try:
        done = subprocess.run([executable, "-b", name], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except OSError as problem:
        raise error(f"ngspice could not be started ({executable}): {problem}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        detail = f", log {log}:\n{tail}" if tail else " and printed nothing"
        raise error(f"ngspice exited with status {done.returncode}{detail}")
    return output
