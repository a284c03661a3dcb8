# ==============================================================================
# conftest.py            Repository root on the import path
# ==============================================================================

import os
import sys
import tempfile
from pathlib import Path

import pytest

# as in the bench package, so that a test module importing numpy first gets it too
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# CI sums the work of every ngspice log under make test's basetemp, so logs of
# a stand-in ngspice, of runs killed on purpose and of garbled test inputs are
# written outside it.
@pytest.fixture
def uncounted_path():
    with tempfile.TemporaryDirectory(prefix="uncounted-") as folder:
        yield Path(folder)
