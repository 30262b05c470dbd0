# ============================================================================
# test_faults.py: planted-fault patches apply and say what they are
# ============================================================================

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def listed():
    config = tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())
    return {entry["patch"] for entry in config.get("fault", [])}


def test_every_patch_is_listed_as_a_fault():
    assert {str(path.relative_to(ROOT)) for path in PATCHES} == listed()


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().startswith("Deliberate test bug:")


# Without fuzz, so a patch whose context has drifted from the generator
# fails here rather than landing on the wrong lines in the faults check.
@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree_as_it_is(path):
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--silent", "-i", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
