# ==============================================================================
# conftest.py    import path for the tester package
# ==============================================================================

import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "tester"))
sys.path.insert(0, str(TESTS))
