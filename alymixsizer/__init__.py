# ==============================================================================
# __init__.py    alymixsizer package
# ==============================================================================

import os

# The spline fits of the tables run in BLAS, whose sums can round differently
# with the number of threads; one thread gives the same sizing on any machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
