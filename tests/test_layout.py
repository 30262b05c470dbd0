# ============================================================================
# test_layout.py: transistor rows, rings and test-cell layouts
# ============================================================================

import json

import pytest

from drover.magic import MagicScript
from drover.primitives.block import Block
from drover.primitives.diff_pair import centroid_units, pair_row
from drover.primitives.guard_ring import GuardRing
from drover.primitives.mos import SOURCE_DRAIN, DeviceError, Gate, MosRow
from drover.testcells import CELLS

NETS = {"d1": "D1", "d2": "D2", "g1": "G1", "g2": "G2", "s": "S"}


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def test_row_needs_one_more_region_than_gates():
    with pytest.raises(DeviceError, match="one more region"):
        MosRow("nfet_01v8", 2.0, 0.5, ["S", "D"], [Gate("G", "m1"), Gate("G", "m1")])


def test_row_gate_side_is_checked():
    with pytest.raises(DeviceError, match="side"):
        MosRow("nfet_01v8", 2.0, 0.5, ["S", "D"], [Gate("G", "m1", "left")])


def test_row_rejects_a_narrow_lvt_finger():
    with pytest.raises(DeviceError, match="0.42"):
        MosRow("nfet_01v8_lvt", 0.41, 0.5, ["S", "D"], [Gate("G", "m1")])


def test_gate_pitch_keeps_contact_clearance():
    row = MosRow("nfet_01v8", 2.0, 0.15, ["S", "D", "S"], [Gate("G", "m1")] * 2)
    first, second = row.gate_box(0), row.gate_box(1)
    assert second[0] - first[1] == pytest.approx(SOURCE_DRAIN)


def test_a_gate_through_another_nets_bar_fails():
    gates = [Gate("A", "m1", "top", 0), Gate("B", "m2", "top", 1), Gate("A", "m1", "top", 0)]
    row = MosRow("nfet_01v8", 2.0, 0.5, ["S", "D", "S", "D"], gates)
    with pytest.raises(DeviceError, match="crosses the bar of A"):
        row.bars()


# ---------------------------------------------------------------------------
# Common centroid
# ---------------------------------------------------------------------------

def centroid(order, name):
    places = [index for index, unit in enumerate(order) if unit == name]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts", [{"1": 2, "2": 2}, {"1": 8, "2": 8}, {"a": 4, "b": 4, "r": 1}])
def test_every_branch_shares_the_centroid(counts):
    order = centroid_units(counts)
    middle = (len(order) - 1) / 2
    assert len(order) == sum(counts.values())
    for name in counts:
        assert centroid(order, name) == pytest.approx(middle)


def test_two_odd_branches_fail():
    with pytest.raises(DeviceError, match="odd"):
        centroid_units({"a": 3, "b": 1})


def test_pair_row_needs_fingers_in_fours():
    with pytest.raises(DeviceError, match="fours"):
        pair_row("nfet_01v8_lvt", 2.0, 0.5, 6, NETS)


def test_pair_row_is_abba_with_equal_drain_count():
    row = pair_row("nfet_01v8_lvt", 2.0, 0.5, 8, NETS)
    assert row.devices() == {"m1": 8, "m2": 8}
    assert row.regions.count("D1") == row.regions.count("D2") == 4
    assert row.regions[0] == row.regions[-1] == "S"


# ---------------------------------------------------------------------------
# Rings and blocks
# ---------------------------------------------------------------------------

def test_ring_checks_its_kind_and_hole():
    with pytest.raises(DeviceError, match="kind"):
        GuardRing("nokit", "VSSA", 0, 0, 5, 5)
    with pytest.raises(DeviceError, match="hole"):
        GuardRing("p", "VSSA", 0, 0, 0.9, 5)


def test_block_track_rules():
    block = Block("b", ["S"])
    block.add_track("S", 1.0)
    with pytest.raises(DeviceError, match="two tracks"):
        block.add_track("S", 2.0)
    block.add_row(MosRow("nfet_01v8", 2.0, 0.5, ["D", "D"], [Gate("G", "m1")]), "g")
    with pytest.raises(DeviceError, match="joins nothing"):
        block.draw(MagicScript("b"))


@pytest.mark.parametrize("name", sorted(CELLS))
def test_groups_lie_inside_a_ring_of_their_net(name, tmp_path):
    script, block, rings = CELLS[name]().layout()
    path = tmp_path / f"{name}.groups.json"
    block.write_groups(path, f"build/gds/{name}.gds", rings)
    data = json.loads(path.read_text())
    assert data["cell"] == name and data["groups"]
    for group in data["groups"]:
        holding = [ring for ring in block.rings if ring.net == group["net"]
                   and all(ring.x1 < x1 < x2 < ring.x2 and ring.y1 < y1 < y2 < ring.y2
                           for x1, y1, x2, y2 in group["boxes"])]
        assert holding, group["name"]
