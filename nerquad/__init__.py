"""Nerquad PLL benches, measurements and loop model."""

import os

# Keep every numerical library on one thread: benches share the cores.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")
