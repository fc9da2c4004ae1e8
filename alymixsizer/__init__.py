# ==============================================================================
# __init__.py    alymixsizer package
# ==============================================================================

import os

# The spline fits of the tables run in BLAS, whose sums can round differently
# with the number of threads; one thread gives the same sizing on any machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

# numpy picks its SIMD kernels by CPU, and kernels of another level can round
# otherwise: with the AVX-512 ones off, a suggestion of the sampler moved in its
# last bits. The baseline kernels run alike on every host, so every level above
# the baseline is switched off before numpy loads.
os.environ.setdefault("NPY_DISABLE_CPU_FEATURES", "X86_V3 X86_V4 AVX512_ICL AVX512_SPR")

__version__ = "0.1.0"
