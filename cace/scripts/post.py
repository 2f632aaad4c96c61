"""CACE post script of the r2r_dac8 benches"""

import os
import sys

# lusgen is not installed, so it is imported from the project's root, where CACE runs
sys.path.insert(0, os.environ["CACE_ROOT"])

from lusgen.datasheet.cace_hook import figures  # noqa: E402


def postprocess(results, conditions):
    return figures(conditions)
