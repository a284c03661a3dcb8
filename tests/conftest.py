# ==============================================================================
# conftest.py            Repository root on the import path
# ==============================================================================

import os
import sys
from pathlib import Path

# as in the bench package, so that a test module importing numpy first gets it too
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
