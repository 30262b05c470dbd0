# ============================================================================
# test_rings.py: guard-ring check on small built cells
# ============================================================================

import json
import subprocess

import pytest

from conftest import ROOT, klayout_python

BUILDER = ROOT / "tests" / "cases" / "rings" / "build_rings.py"

INSIDE  = [0.0, 0.0, 2.0, 1.0]
OUTSIDE = [5.0, 0.0, 6.0, 1.0]
ACROSS  = [1.0, 0.0, 4.0, 1.0]    # over the hole edge and the ring
PITCH   = 10.0                    # second ring of the two_rings cell


@pytest.fixture(scope="module")
def python():
    return klayout_python()


@pytest.fixture(scope="module")
def cells(python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    subprocess.run([python, str(BUILDER), str(folder)], check=True, capture_output=True, timeout=60)
    return folder


def groups_file(folder, cell, boxes=(INSIDE,), net="VSSA", layer="diff", gds=None):
    path = folder / f"{cell}.groups.json"
    group = {"name": "pair", "net": net, "layer": layer, "boxes": [list(box) for box in boxes]}
    path.write_text(json.dumps({"cell": cell, "gds": gds or f"{cell}.gds", "groups": [group]}))
    return path


def check(python, cells, *paths):
    result = subprocess.run([python, "-m", "drover.rings", "--root", str(cells), *map(str, paths)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["closed", "li1_label", "hierarchy", "met2_pin", "met3_label", "met4_pin"])
def test_labelled_ring_passes(python, cells, tmp_path, cell):
    code, output = check(python, cells, groups_file(tmp_path, cell))
    assert code == 0, output
    assert "pass  p+ ring" in output and "on VSSA" in output


@pytest.mark.parametrize("cell, net, reason", [
    ("gap",      "VSSA", "no closed tap ring"),
    ("vdda",     "VSSA", "is on VDDA, not VSSA"),
    ("floating", "VSSA", "unlabelled net"),
    ("nplus",    "VSSA", "is n+, where VSSA needs p+"),
    ("no_via2",  "VSSA", "unlabelled net"),
])
def test_ring_fails(python, cells, tmp_path, cell, net, reason):
    code, output = check(python, cells, groups_file(tmp_path, cell, net=net))
    assert code == 1
    assert "FAIL" in output and reason in output, output


@pytest.mark.parametrize("boxes, reason", [
    ([OUTSIDE],                  "no closed tap ring encloses it"),
    ([INSIDE, OUTSIDE],          "only part of the group"),
    ([[-0.5, -0.5, -0.2, -0.2]], "overlaps no diff shape"),
])
def test_group_not_inside_fails(python, cells, tmp_path, boxes, reason):
    code, output = check(python, cells, groups_file(tmp_path, "closed", boxes=boxes))
    assert code == 1
    assert reason in output, output


def shifted(box):
    return [box[0] + PITCH, box[1], box[2] + PITCH, box[3]]


def test_group_partly_inside_either_of_two_rings_fails(python, cells, tmp_path):
    # Whichever order the rings are taken in, one of the partial groups meets
    # its own ring first and the other ring, clear of it, after.
    groups = [
        {"name": "left",  "boxes": [INSIDE, OUTSIDE]},
        {"name": "right", "boxes": [shifted(INSIDE), shifted(OUTSIDE)]},
        {"name": "across", "boxes": [ACROSS]},
        {"name": "whole", "boxes": [shifted(INSIDE)]},
    ]
    path = tmp_path / "two_rings.groups.json"
    path.write_text(json.dumps({"cell": "two_rings", "gds": "two_rings.gds",
                                "groups": [{**group, "net": "VSSA", "layer": "diff"} for group in groups]}))
    code, output = check(python, cells, path)
    assert code == 1
    rows = {line.split()[1]: line for line in output.splitlines() if line.startswith("two_rings")}
    assert set(rows) == {"left", "right", "across", "whole"}, output
    for name in ("left", "right", "across"):
        assert "FAIL  only part of the group" in rows[name], name
    assert "pass  p+ ring" in rows["whole"]


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_missing_gds_fails(python, cells, tmp_path):
    path = groups_file(tmp_path, "closed", gds="absent.gds")
    code, output = check(python, cells, path)
    assert code == 1
    assert "absent.gds: no such GDS" in output and path.name in output


def test_missing_groups_file_fails(python, cells, tmp_path):
    code, output = check(python, cells, tmp_path / "absent.groups.json")
    assert code == 1
    assert "absent.groups.json: no such groups file" in output


@pytest.mark.parametrize("text, reason", [
    ('{"cell": "closed",',                                                      "not JSON"),
    ('{"cell": "closed", "gds": "closed.gds", "groups": [{"name": "pair", "net": "VSSA",'
     ' "layer": "diff", "boxes": [[0, 0, 2]]}]}',                               "is not four numbers"),
])
def test_garbled_groups_file_fails(python, cells, tmp_path, text, reason):
    path = tmp_path / "garbled.groups.json"
    path.write_text(text)
    code, output = check(python, cells, path)
    assert code == 1
    assert "garbled.groups.json: " in output and reason in output, output


def test_unknown_layer_fails(python, cells, tmp_path):
    code, output = check(python, cells, groups_file(tmp_path, "closed", layer="nokit_diff"))
    assert code == 1
    assert "layer nokit_diff is not in the layer table" in output


def test_several_top_cells_fail(python, cells, tmp_path):
    code, output = check(python, cells, groups_file(tmp_path, "first", gds="two_tops.gds"))
    assert code == 1
    assert "several top cells (first, second)" in output


def test_no_groups_files_fails(python, cells):
    code, output = check(python, cells)
    assert code == 1
    assert "no groups files" in output
