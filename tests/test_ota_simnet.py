# ============================================================================
# test_ota_simnet.py: OTA simulation netlist against signoff's extraction
# ============================================================================

from dataclasses import replace

import pytest

from conftest import ROOT
from drover import simnet
from drover.ota import PORTS

BUILD = ROOT / "build"
GDS = BUILD / "gds" / "ota.gds"
SCHEMATIC = BUILD / "spice" / "ota.spice"
NETLIST = BUILD / "sim" / "ota.spice"


@pytest.fixture(scope="module")
def netlist():
    for path in (GDS, SCHEMATIC, NETLIST):
        assert path.is_file(), f"{path} is missing: run make layout sim"
    return simnet.read_flat_file(NETLIST)


@pytest.fixture(scope="module")
def reference(ota_extracted):
    """signoff's c netlist of the OTA, one device a finger."""
    return simnet.read_flat_file(ota_extracted)


# ---------------------------------------------------------------------------
# Netlist as written
# ---------------------------------------------------------------------------

def test_ports_in_the_schematics_order(netlist):
    ports, _ = simnet.schematic_file(SCHEMATIC, "ota")
    assert ports == list(PORTS)
    assert simnet.check_names(netlist, [], ports) == []


def test_sizes_equal_the_schematic_and_nothing_networked(netlist):
    _, leaves = simnet.schematic_file(SCHEMATIC, "ota")
    assert simnet.check_devices(netlist, NETLIST, GDS, leaves) == []
    assert simnet.check_count(netlist, leaves)[2] is None
    assert netlist.resistors == []
    for device in netlist.devices:
        assert device.get("nf") == "1" or not device.is_mos
        assert device.get("mult", "1") == device.get("m", "1")


# ---------------------------------------------------------------------------
# Against signoff's finger netlist
# ---------------------------------------------------------------------------

def test_every_net_and_finger_matches_signoff(netlist, reference):
    rows, problems = simnet.compare_extraction(netlist, reference)
    assert problems == []
    assert len(rows) >= len(PORTS)
    assert {row[0] for row in rows} >= set(PORTS)
    assert len(reference.devices) > 5 * len(netlist.devices)


def test_group_short_of_one_finger_fails(netlist, reference):
    largest = max(netlist.devices, key=lambda device: device.count)
    cut = replace(largest, parameters=list(largest.parameters))
    cut.set("m", str(largest.count - 1))
    cut.set("mult", str(largest.count - 1))
    devices = [cut if device is largest else device for device in netlist.devices]
    _, problems = simnet.compare_extraction(replace(netlist, devices=devices), reference)

    size = largest.size()
    own = sum(device.count for device in netlist.devices if device.size() == size)
    theirs = sum(device.count for device in reference.devices if device.size() == size)
    assert own == theirs
    model, w, l = size
    assert problems == [f"{model} w={w} l={l}: m {own - 1} in the netlist, {theirs} fingers in the reference"]


def test_net_without_its_capacitance_fails(netlist, reference):
    kept = [(a, b, farads) for a, b, farads in netlist.capacitors if "OUTP" not in (a, b)]
    assert len(kept) < len(netlist.capacitors)
    rows, problems = simnet.compare_extraction(replace(netlist, capacitors=kept), reference)
    verdicts = {row[0]: row[5] for row in rows}
    assert verdicts["OUTP"] == "capacitance off by -100.00 %"
    assert "OUTP: capacitance off by -100.00 %" in problems
