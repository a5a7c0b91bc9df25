import os
import sys

# The model runs on one core, and NumPy's BLAS would otherwise start a thread on each at import.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from model.cli import main  # noqa: E402

sys.exit(main())
