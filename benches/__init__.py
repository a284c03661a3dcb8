# ==============================================================================
# __init__.py            Bench package, single-threaded numerical libraries
# ==============================================================================

import os

# numpy's OpenBLAS starts a thread for every core when it is imported, and
# they spin for over half a second of CPU time in every bench run and sample.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
