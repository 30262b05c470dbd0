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


def signoff_extraction(cell, folder):
    """signoff's own c netlist of a cell's built GDS, written to folder.
    integrator.toml names the project's netlists of some cells as extracted,
    and signoff extract hands those back, so a configuration of the bare
    cell is written instead."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    config = Path(folder) / f"{cell}_reference.toml"
    config.write_text(
        f'include = "{ROOT / "signoff" / "integrator.limits.toml"}"\n'
        f'name = "{cell}_reference"\n\n[library]\n'
        f'cells = ["{cell}"]\n'
        f'layout = "{ROOT / "build" / "gds"}/{{cell}}.gds"\n'
        f'schematic = "{ROOT / "build" / "spice"}/{{cell}}.spice"\n'
        f'parasitics = "c"\n')
    done = subprocess.run(["signoff", "extract", str(config), cell, "--to", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    written = Path(folder) / f"{cell}.spice"
    assert written.read_text().startswith(f"* {cell}, extracted by Magic"), f"{written} is not signoff's own extraction"
    return written
