"""Testbenches"""

import os

# Keep NumPy's linear algebra on one thread, as every run of the project is, because threaded BLAS
# beside parallel ngspice runs was many times slower.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
