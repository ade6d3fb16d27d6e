# Test settings

import os

# Hold BLAS to one thread before numpy loads, because the loop model's small
# matrix exponentials run a hundred times slower when spread over threads
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
