# ----------------------------------------------------------------------------
# __init__.py  sizing flow package, one BLAS thread
# ----------------------------------------------------------------------------
import os

# The machine is shared, so BLAS runs on one thread; set before numpy loads.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
