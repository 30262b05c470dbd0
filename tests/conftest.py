# ============================================================================
# conftest.py: shared paths, runs and worker groups for the tests
# ============================================================================

import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CONFIG = "signoff/integrator.toml"


def klayout_python():
    """A Python that imports the klayout module, or the test fails."""
    for candidate in (os.environ.get("PYTHON_EXE"), shutil.which("python3")):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"],
                                        capture_output=True).returncode == 0:
            return candidate
    pytest.fail("neither $PYTHON_EXE nor python3 imports klayout.db")


# ---------------------------------------------------------------------------
# Runs made once a session
# ---------------------------------------------------------------------------

def shared_folder(tmp_path_factory):
    """One folder for the session. Under xdist each worker has a base of
    its own inside the session's, so the parent is taken there."""
    base = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        base = base.parent
    folder = base / "shared"
    folder.mkdir(exist_ok=True)
    return folder


def once(folder, name, make):
    """make(its own folder) run once for every worker of the session; its
    value must be JSON. A worker that asks while another runs it waits on
    the lock, then reads the value. A failed make leaves no value, so the
    next worker to ask runs it again and fails in the same way."""
    value_path = folder / f"{name}.json"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if value_path.is_file():
            return json.loads(value_path.read_text())
        value = make(folder / name)
        value_path.write_text(json.dumps(value))
        return value


# ---------------------------------------------------------------------------
# signoff
# ---------------------------------------------------------------------------

def signoff(folder, *words, timeout=600):
    """One signoff command from the project root, its reports in folder so
    that no other run, in a test or outside, shares them."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    command = ["signoff", *map(str, words), "--out", str(Path(folder) / "signoff")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)


def extract(folder, config, cells):
    """signoff's c netlists of cells, written to folder."""
    folder = Path(folder)
    done = signoff(folder, "extract", config, *cells, "--to", folder / "extracted")
    assert done.returncode == 0, done.stdout + done.stderr
    paths = {cell: folder / "extracted" / f"{cell}.spice" for cell in cells}
    for cell, path in paths.items():
        assert path.is_file(), f"signoff wrote no {path}\n{done.stdout}"
    return paths


def bench_figures(text, bench):
    """Figures per corner from the lines that signoff sim prints."""
    figures = {}
    for line in text.splitlines():
        match = re.match(rf"{bench} (\w+): (.*)", line)
        if match:
            pairs = re.findall(r"(\w+)=([-+0-9.e]+(?:\.\.[-+0-9.e]+)?)", match.group(2))
            figures[match.group(1)] = {name: float(value.split("..")[-1]) for name, value in pairs}
    return figures


# ---------------------------------------------------------------------------
# Runs shared between files
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def ota_bench(tmp_path_factory):
    """The ota bench on the schematic at tt. signoff runs the corners on the
    extracted OTA, so the tests take one corner."""
    def make(folder):
        subprocess.run(["make", "-s", "build/spice/ota.spice"], cwd=ROOT, check=True, capture_output=True)
        done = signoff(folder, "sim", CONFIG, "ota", "--corner", "tt", "--schematic", "--samples", "0")
        assert done.returncode == 0, done.stdout + done.stderr
        figures = bench_figures(done.stdout, "ota")
        assert set(figures) == {"tt"}, done.stdout
        return figures

    return once(shared_folder(tmp_path_factory), "ota_bench", make)


@pytest.fixture(scope="session")
def ota_extracted(tmp_path_factory):
    """signoff's own c netlist of the OTA in the build."""
    def make(folder):
        subprocess.run(["make", "-s", "build/gds/ota.gds", "build/spice/ota.spice"], cwd=ROOT, check=True,
                       capture_output=True)
        folder.mkdir(parents=True, exist_ok=True)
        return str(signoff_extraction("ota", folder))

    return Path(once(shared_folder(tmp_path_factory), "ota_extracted", make))


@pytest.fixture(scope="session")
def integrator_extracted(tmp_path_factory):
    """signoff's own c netlist of the integrator in the build."""
    def make(folder):
        gds = ROOT / "build" / "gds" / "integrator.gds"
        assert gds.is_file(), f"{gds} is missing: run make layout sim"
        folder.mkdir(parents=True, exist_ok=True)
        return str(signoff_extraction("integrator", folder))

    return Path(once(shared_folder(tmp_path_factory), "integrator_extracted", make))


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
    done = signoff(folder, "extract", config, cell, "--to", folder)
    assert done.returncode == 0, done.stdout + done.stderr
    written = Path(folder) / f"{cell}.spice"
    assert written.read_text().startswith(f"* {cell}, extracted by Magic"), f"{written} is not signoff's own extraction"
    return written
