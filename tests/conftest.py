# ============================================================================
# conftest.py: shared paths for the tests
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def klayout_python():
    """A Python that imports the klayout module, or the test fails."""
    for candidate in (os.environ.get("PYTHON_EXE"), shutil.which("python3")):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"],
                                        capture_output=True).returncode == 0:
            return candidate
    pytest.fail("neither $PYTHON_EXE nor python3 imports klayout.db")
