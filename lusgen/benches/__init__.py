"""Post scripts of the r2r_dac8 benches"""

import os

# One thread for numpy's BLAS. A post script runs beside the sign-off's ngspice runs, one per
# core, and BLAS otherwise starts a thread on every core of the machine at import.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
