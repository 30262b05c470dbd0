# ============================================================================
# test_simnet.py: simulation netlist generator and its checks
# ============================================================================

import importlib.util
import math
import os
import re
import shutil
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import ROOT, extract
from drover import simnet
from drover.simnet import Device, Flat, SimnetError, value_of

CASES = ROOT / "tests" / "cases" / "simnet"
NETWORKED = ["mid", "OUT"]


def load_fixture():
    spec = importlib.util.spec_from_file_location("simnet_fixture", CASES / "fixture.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reference_of(folder, gds, schematic, cell):
    """signoff's c netlist of the cell."""
    config = folder / "simnet.toml"
    config.write_text(
        f'include = "{ROOT / "signoff" / "integrator.limits.toml"}"\n'
        f'name = "{cell}"\n\n[library]\n'
        f'cells = ["{cell}"]\n'
        f'layout = "{gds.parent.resolve()}/{{cell}}.gds"\n'
        f'schematic = "{schematic.parent.resolve()}/{{cell}}.spice"\n'
        f'parasitics = "c"\n')
    return extract(folder, config, [cell])[cell]


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("simnet")
    fixture = load_fixture()
    gds, schematic = fixture.write(folder)
    result = simnet.generate(fixture.CELL, gds, schematic, folder / "sim" / f"{fixture.CELL}.spice",
                             NETWORKED, merge_within=10.0)
    reference = reference_of(folder, gds, schematic, fixture.CELL)
    return {"cell": fixture.CELL, "gds": gds, "schematic": schematic, "result": result,
            "reference": reference, "folder": folder}


@pytest.fixture()
def ours(views):
    return simnet.read_flat_file(views["result"].out)


@pytest.fixture()
def reference(views):
    return simnet.read_flat_file(views["reference"])


def small_flat(capacitors, resistors=(), devices=()):
    return Flat("cell", ["A", "B"], list(devices), list(resistors), list(capacitors))


# ---------------------------------------------------------------------------
# Generator on the fixture
# ---------------------------------------------------------------------------

def test_generator_writes_networked_and_lumped(views, ours):
    result = views["result"]
    lumped = simnet.read_flat_file(result.lumped)
    assert result.lumped.name == "simnet_fixture_lumped.spice"
    assert lumped.resistors == []
    assert result.missed == []
    groups = {simnet.group_of(node) for a, b, _ in ours.resistors for node in (a, b)}
    assert {"mid", "OUT"} <= groups
    assert "IN" not in groups


def test_fingers_merged(views, ours):
    result = views["result"]
    assert result.fingers == 14
    assert result.lumped_devices == 4
    # the second inverter's gate fingers lie 24 to 44 Ohm apart along mid
    assert len(ours.devices) == 7


def test_devices_carry_nf_and_mult(ours):
    for device in ours.devices:
        assert device.get("nf") == "1"
        assert device.get("mult") == device.get("m")
    assert sorted(device.count for device in ours.devices) == [1, 1, 1, 2, 2, 3, 4]


def test_name_only_label_is_no_port(views, ours):
    ports, _ = simnet.schematic_file(views["schematic"], views["cell"])
    assert ours.ports == ports == ["IN", "OUT", "VDDA", "VSSA"]
    assert simnet.check_names(ours, ["mid", "OUT"], ports) == []


def test_generator_refuses_a_net_it_cannot_find(views):
    folder = views["folder"]
    with pytest.raises(SimnetError, match="nosuchnet"):
        simnet.generate(views["cell"], views["gds"], views["schematic"], folder / "bad" / "x.spice",
                        ["mid", "nosuchnet"])


def test_generator_fails_on_missing_gds(views):
    with pytest.raises(SimnetError, match="GDS missing"):
        simnet.generate(views["cell"], views["folder"] / "none.gds", views["schematic"],
                        views["folder"] / "bad" / "x.spice")


def test_command_line_passes_on_the_fixture(views, capsys):
    out = views["folder"] / "cli" / f"{views['cell']}.spice"
    code = simnet.main([views["cell"], "--gds", str(views["gds"]), "--schematic", str(views["schematic"]),
                        "--out", str(out), "--networked", "mid,OUT", "--names", "mid",
                        "--merge-within", "10", "--reference", str(views["reference"])])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    assert "mid:" in printed.out and "ok" in printed.out


def test_command_line_fails_on_a_missing_name(views, capsys):
    out = views["folder"] / "cli_names" / f"{views['cell']}.spice"
    code = simnet.main([views["cell"], "--gds", str(views["gds"]), "--schematic", str(views["schematic"]),
                        "--out", str(out), "--names", "mid,topp"])
    assert code == 1
    assert "name topp missing" in capsys.readouterr().err
    assert not out.exists()
    assert out.with_name(out.name + ".failed").is_file()


# ---------------------------------------------------------------------------
# The OTA
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ota(tmp_path_factory, ota_extracted):
    folder = tmp_path_factory.mktemp("simnet_ota")
    gds = folder / "ota.gds"
    schematic = folder / "ota.spice"
    shutil.copy(ROOT / "build" / "gds" / "ota.gds", gds)
    shutil.copy(ROOT / "build" / "spice" / "ota.spice", schematic)
    reference = folder / "reference.spice"
    shutil.copy(ota_extracted, reference)
    lumped = simnet.generate("ota", gds, schematic, folder / "lumped" / "ota.spice")
    networked = simnet.generate("ota", gds, schematic, folder / "networked" / "ota.spice", ["OUTP", "VCM"])
    return {"gds": gds, "schematic": schematic, "reference": simnet.read_flat_file(reference),
            "lumped": lumped, "networked": networked}


def test_ota_fingers_merged_within_the_count(ota):
    result = ota["lumped"]
    flat = simnet.read_flat_file(result.out)
    ports, leaves = simnet.schematic_file(ota["schematic"], "ota")
    assert result.devices < result.fingers
    assert simnet.check_count(flat, leaves)[2] is None
    assert simnet.check_devices(flat, result.out, ota["gds"], leaves) == []
    assert simnet.check_names(flat, ["OUTP", "SUMP"], ports) == []


def test_ota_every_net_mapped_and_coupling_kept(ota):
    flat = simnet.read_flat_file(ota["lumped"].out)
    mapped = simnet.net_map(flat, ota["reference"])
    assert set(ota["reference"].nodes()) <= set(mapped)
    compared, missing = simnet.check_couplings(flat, ota["reference"])
    assert compared > 20
    assert missing == []


def test_ota_networks_keep_their_capacitance(ota):
    flat = simnet.read_flat_file(ota["networked"].out)
    rows = simnet.check_networks(flat, ota["reference"], ["OUTP", "VCM"])
    assert [row[5] for row in rows] == ["ok", "ok"]
    assert all(row[4] > 0 for row in rows)


# ---------------------------------------------------------------------------
# Unnetworked nets
# ---------------------------------------------------------------------------

def test_unnetworked_net_refused_unless_allowed():
    with pytest.raises(SimnetError, match="ph1_n"):
        simnet.refuse_lumped(["ph1_n"], [])
    with pytest.raises(SimnetError, match="VREFP"):
        simnet.refuse_lumped(["ph1_n", "VREFP"], ["ph1_n"])
    simnet.refuse_lumped(["ph1_n"], ["ph1_n"])


def test_with_networks_names_the_net_left_lumped():
    lumped = small_flat([("A", "B", 1e-15), ("A", "C", 2e-15)])
    networked = small_flat([], resistors=[("A", "A.n1", 5.0)])
    result, missed = simnet.with_networks(lumped, networked, ["A", "B"], {"A": 1e-18, "A.n1": 2e-18, "A.n9": 5e-18})
    assert missed == ["B"]
    assert sum(farads for _, _, farads in result.capacitors) == pytest.approx(3e-15)
    assert {a for a, _, _ in result.capacitors} == {"A", "A.n1"}


def test_network_node_without_extresist_capacitance_fails():
    lumped = small_flat([("A", "B", 2e-15)])
    networked = small_flat([], resistors=[("A", "A.n1", 5.0)])
    with pytest.raises(SimnetError, match="A.n1 has no rnode"):
        simnet.with_networks(lumped, networked, ["A"], {"A": 1e-18})
    with pytest.raises(SimnetError, match="no rnode"):
        simnet.with_networks(lumped, networked, ["A"], {})


def test_networked_node_outside_the_lumped_nets_fails():
    lumped = small_flat([("A", "B", 2e-15)])
    networked = small_flat([], resistors=[("A", "Z.n1", 5.0)])
    with pytest.raises(SimnetError, match="Z.n1"):
        simnet.with_networks(lumped, networked, ["A"], {})


# ---------------------------------------------------------------------------
# (a) every coupling kept
# ---------------------------------------------------------------------------

def test_small_couplings_all_present(ours, reference):
    compared, missing = simnet.check_couplings(ours, reference)
    assert compared >= 3
    assert missing == []


def test_dropped_coupling_fails(ours, reference):
    pair = {"IN", "mid"}
    kept = [(a, b, f) for a, b, f in ours.capacitors
            if {simnet.group_of(a), simnet.group_of(b)} != pair]
    assert len(kept) < len(ours.capacitors)
    _, missing = simnet.check_couplings(replace(ours, capacitors=kept), reference)
    assert [names for names, _ in missing] == [("IN", "mid")]


def test_coupling_check_cannot_run_without_small_couplings(ours, reference):
    large = [(a, b, 5e-15) for a, b, _ in reference.capacitors]
    with pytest.raises(SimnetError, match="nothing to compare"):
        simnet.check_couplings(ours, replace(reference, capacitors=large))


def test_coupling_at_the_limit_is_not_compared():
    ours = small_flat([("A", "B", 2e-15), ("B", "C", 1e-16)])
    theirs = small_flat([("A", "B", 2e-15), ("A", "C", 1.999e-15)])
    compared, missing = simnet.check_couplings(ours, theirs)
    assert compared == 1
    assert missing == [(("A", "C"), 1.999e-15)]


# ---------------------------------------------------------------------------
# (b) networked capacitance and resistors
# ---------------------------------------------------------------------------

def test_networked_capacitance_matches_signoff(ours, reference):
    rows = simnet.check_networks(ours, reference, NETWORKED)
    assert [row[5] for row in rows] == ["ok", "ok"]
    for net, own, theirs, error, resistors, _ in rows:
        assert abs(error) < 1e-3
        assert resistors > 0


def test_duplicated_capacitance_fails(views, ours, reference):
    """Magic's own networked netlist keeps the lumped capacitance of a
    labelled net beside the capacitance it spreads over the subnodes."""
    lumped = simnet.read_flat_file(views["result"].lumped)
    duplicate = [(a, b, f) for a, b, f in lumped.capacitors if "mid" in (a, b)]
    doubled = replace(ours, capacitors=ours.capacitors + duplicate)
    rows = {row[0]: row for row in simnet.check_networks(doubled, reference, NETWORKED)}
    assert rows["mid"][5].startswith("capacitance off by +")
    assert rows["OUT"][5].startswith("capacitance off by +")
    assert rows["mid"][3] == pytest.approx(1.0, abs=0.01)


def test_networked_net_without_resistor_fails(ours, reference):
    cut = [(a, b, r) for a, b, r in ours.resistors if simnet.group_of(a) != "mid"]
    rows = {row[0]: row[5] for row in simnet.check_networks(replace(ours, resistors=cut), reference, NETWORKED)}
    assert rows == {"mid": "no resistor", "OUT": "ok"}
    allowed = simnet.check_networks(replace(ours, resistors=cut), reference, NETWORKED, allowed_lumped=["mid"])
    assert [row[5] for row in allowed] == ["ok", "ok"]


@pytest.mark.parametrize("scale, verdict", [(1.0099, "ok"), (1.0101, "capacitance off by +1.01 %"),
                                            (0.9901, "ok"), (0.9899, "capacitance off by -1.01 %")])
def test_capacitance_limit_both_sides(scale, verdict):
    theirs = small_flat([("A", "B", 1e-15), ("A", "C", 3e-15)])
    ours = small_flat([("A.n1", "B", scale * 1e-15), ("A.n2", "C", scale * 3e-15)],
                      resistors=[("A", "A.n1", 1.0), ("A.n1", "A.n2", 1.0)])
    rows = simnet.check_networks(ours, theirs, ["A"])
    assert rows[0][5] == verdict


def test_networked_net_missing_from_either_netlist_fails():
    theirs = small_flat([("A", "B", 1e-15)])
    ours = small_flat([("C.n1", "B", 1e-15)], resistors=[("C", "C.n1", 1.0)])
    rows = {row[0]: row[5] for row in simnet.check_networks(ours, theirs, ["C", "D"])}
    assert rows == {"C": "not in the reference", "D": "missing from the netlist"}


# ---------------------------------------------------------------------------
# (c) names and ports
# ---------------------------------------------------------------------------

def test_missing_name_fails(views, ours):
    ports, _ = simnet.schematic_file(views["schematic"], views["cell"])
    assert simnet.check_names(ours, ["mid", "bp0"], ports) == ["name bp0 missing"]


def test_extra_port_fails(views, ours):
    ports, _ = simnet.schematic_file(views["schematic"], views["cell"])
    problems = simnet.check_names(replace(ours, ports=ours.ports + ["mid"]), [], ports)
    assert len(problems) == 1 and problems[0].startswith("ports ")


def test_ports_reordered_to_the_schematic():
    flat = small_flat([])
    flat.ports = ["B", "A"]
    simnet.order_ports(flat, ["A", "B"])
    assert flat.ports == ["A", "B"]
    with pytest.raises(SimnetError, match="extra none, missing \\['C'\\]"):
        simnet.order_ports(flat, ["A", "B", "C"])


# ---------------------------------------------------------------------------
# (d) age and device sizes
# ---------------------------------------------------------------------------

def test_current_netlist_passes(views, ours):
    _, leaves = simnet.schematic_file(views["schematic"], views["cell"])
    assert simnet.check_devices(ours, views["result"].out, views["gds"], leaves) == []


def test_stale_netlist_fails(views, ours, tmp_path):
    _, leaves = simnet.schematic_file(views["schematic"], views["cell"])
    gds = tmp_path / "fixture.gds"
    shutil.copy(views["gds"], gds)
    later = views["result"].out.stat().st_mtime + 10
    os.utime(gds, (later, later))
    problems = simnet.check_devices(ours, views["result"].out, gds, leaves)
    assert problems == [f"{views['result'].out} is older than {gds}"]


def test_changed_device_size_fails(views, ours):
    _, leaves = simnet.schematic_file(views["schematic"], views["cell"])
    device = ours.devices[0]
    device.set("w", "1.05")
    problems = simnet.check_devices(ours, views["result"].out, views["gds"], leaves)
    assert len(problems) == 2
    assert all(device.model in problem for problem in problems)


def test_changed_finger_count_fails(views, ours):
    _, leaves = simnet.schematic_file(views["schematic"], views["cell"])
    ours.devices[0].set("m", "2")
    ours.devices[0].set("mult", "2")
    problems = simnet.check_devices(ours, views["result"].out, views["gds"], leaves)
    assert len(problems) == 1 and "m 5 in the netlist, 6 in the schematic" in problems[0]


def test_mult_unlike_m_and_nf_fail(views, ours):
    _, leaves = simnet.schematic_file(views["schematic"], views["cell"])
    ours.devices[0].set("mult", "1")
    ours.devices[1].set("nf", "2")
    problems = simnet.check_devices(ours, views["result"].out, views["gds"], leaves)
    assert any("mult=1" in problem for problem in problems)
    assert any("nf=2" in problem for problem in problems)


def test_shorted_dummies_left_out():
    assert simnet.shorted("sky130_fd_pr__nfet_01v8", ["VSSA", "VSSA", "VSSA", "VSSA"])
    assert not simnet.shorted("sky130_fd_pr__nfet_01v8", ["VSSA", "VSSA", "x", "VSSA"])
    assert simnet.shorted("sky130_fd_pr__res_high_po_0p35", ["a", "a", "VSSA"])


def test_schematic_flattened_with_counts():
    text = """
.SUBCKT leaf a b
xm1
+ a b a b
+ sky130_fd_pr__nfet_01v8
+ w='2' l='0.15' nf='1' mult='3' m='3'
.ENDS
.SUBCKT top a b c
xone
+ a b
+ leaf
xtwo
+ b c
+ leaf m='2'
.ENDS
"""
    ports, leaves = simnet.schematic_devices(text, "top")
    assert ports == ["a", "b", "c"]
    assert simnet.device_sizes(leaves) == {("sky130_fd_pr__nfet_01v8", 2.0, 0.15): 9}
    with pytest.raises(SimnetError, match="nf='2'"):
        simnet.schematic_devices(text.replace("nf='1'", "nf='2'"), "top")
    with pytest.raises(SimnetError, match="no subcircuit other"):
        simnet.schematic_devices(text, "other")


# ---------------------------------------------------------------------------
# (e) device count
# ---------------------------------------------------------------------------

def device(index):
    return Device(f"X{index}", ["d", "g", "s", "b"], "sky130_fd_pr__nfet_01v8", [("w", "1"), ("l", "0.15")])


@pytest.mark.parametrize("devices, problem", [(4, None), (5, "5 devices, more than 2 times the schematic's 2")])
def test_device_count_limit(devices, problem):
    flat = small_flat([], devices=[device(index) for index in range(devices)])
    leaves = [("sky130_fd_pr__nfet_01v8", 1.0, 0.15, 1)] * 2
    assert simnet.check_count(flat, leaves) == (devices, 2, problem)


def test_device_count_of_empty_schematic_fails():
    assert simnet.check_count(small_flat([]), [])[2] == "the schematic holds no device"


def test_fixture_count_within_limit(views, ours):
    _, leaves = simnet.schematic_file(views["schematic"], views["cell"])
    assert simnet.check_count(ours, leaves) == (7, 4, None)


# ---------------------------------------------------------------------------
# (f) merged netlist against signoff's fingers
# ---------------------------------------------------------------------------

def mos(name, count, w="1"):
    parameters = [("w", w), ("l", "0.15")] + ([("m", str(count)), ("mult", str(count))] if count > 1 else [])
    return Device(name, ["A", "B", "C", "C"], "sky130_fd_pr__nfet_01v8", parameters)


def fingers_of(count, w="1"):
    return [mos(f"X{index}", 1, w) for index in range(count)]


@pytest.mark.parametrize("scale, verdict", [(1.0099, "ok"), (1.0101, "capacitance off by +1.01 %"),
                                            (0.9901, "ok"), (0.9899, "capacitance off by -1.01 %")])
def test_net_capacitance_limit_both_sides(scale, verdict):
    theirs = small_flat([("A", "B", 1e-15), ("A", "C", 3e-15)], devices=fingers_of(2))
    ours = small_flat([("A", "B", scale * 1e-15), ("A", "C", scale * 3e-15)], devices=[mos("X0", 2)])
    rows = {row[0]: row for row in simnet.check_net_capacitance(ours, theirs)}
    assert rows["A"][5] == verdict
    assert rows["A"][1] == "A"


@pytest.mark.parametrize("ours_larger", [True, False])
def test_larger_and_smaller_nets_each_judged(ours_larger):
    theirs = small_flat([("A", "C", 1e-15), ("B", "C", 2e-15)], devices=fingers_of(2))
    pair = [("A", "C", 1.05e-15), ("B", "C", 1.9e-15)] if ours_larger else [("A", "C", 0.95e-15), ("B", "C", 2.1e-15)]
    _, problems = simnet.compare_extraction(small_flat(pair, devices=[mos("X0", 2)]), theirs)
    signs = ("+5.00", "-5.00") if ours_larger else ("-5.00", "+5.00")
    assert f"A: capacitance off by {signs[0]} %" in problems
    assert f"B: capacitance off by {signs[1]} %" in problems


def test_capacitance_where_the_reference_has_none_fails():
    theirs = small_flat([("A", "B", 1e-15)], devices=fingers_of(2))
    ours = small_flat([("A", "B", 1e-15), ("C", "VSUBS", 1e-16)], devices=[mos("X0", 2)])
    rows = {row[0]: row[5] for row in simnet.check_net_capacitance(ours, theirs)}
    assert rows["A"] == "ok"
    assert rows["C"] == "0.1 fF where the reference has none"


def test_unmapped_net_fails():
    theirs = small_flat([("A", "D", 1e-15)], devices=fingers_of(2))
    ours = small_flat([("A", "E", 1e-15)], devices=[mos("X0", 2)])
    rows = {row[0]: row[5] for row in simnet.check_net_capacitance(ours, theirs)}
    assert rows["D"] == "not mapped"


@pytest.mark.parametrize("merged, problem", [
    ([mos("X0", 3), mos("X1", 1, "2")], None),
    ([mos("X0", 2), mos("X1", 1, "2")], "w=1.0 l=0.15: m 2 in the netlist, 3 fingers"),
    ([mos("X0", 4), mos("X1", 1, "2")], "w=1.0 l=0.15: m 4 in the netlist, 3 fingers"),
    ([mos("X0", 3)], "w=2.0 l=0.15: m 0 in the netlist, 1 fingers"),
])
def test_summed_m_equals_the_fingers(merged, problem):
    theirs = small_flat([], devices=fingers_of(3) + fingers_of(1, "2"))
    problems = simnet.check_fingers(small_flat([], devices=merged), theirs)
    assert problems == ([] if problem is None else [f"sky130_fd_pr__nfet_01v8 {problem} in the reference"])


def test_reference_without_devices_fails():
    assert simnet.check_fingers(small_flat([], devices=[mos("X0", 2)]), small_flat([])) == \
        ["the reference holds no device"]


def test_comparison_of_missing_or_garbled_files_fails(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(".subckt cell A B\nC1 A B 1f\n.ends\n")
    with pytest.raises(SimnetError, match="missing"):
        simnet.compare_files(tmp_path / "none.spice", good)
    with pytest.raises(SimnetError, match="missing"):
        simnet.compare_files(good, tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cell A B\nC1 A B\n.ends\n")
    with pytest.raises(SimnetError, match="has no value"):
        simnet.compare_files(garbled, good)


# ---------------------------------------------------------------------------
# Merging across networks
# ---------------------------------------------------------------------------

def finger(name, gate, ad="0.14", source="VSSA"):
    return Device(name, ["OUT", gate, source, "VSSA"], "sky130_fd_pr__nfet_01v8",
                  [("ad", ad), ("pd", "1.28"), ("as", "0.14"), ("ps", "1.28"), ("w", "1"), ("l", "0.15")])


OHMS = {"G.n1": 100.0, "G.n2": 110.0, "G.n3": 110.01}


@pytest.mark.parametrize("gates", [["G.n1", "G.n2"], ["G.n2", "G.n1"]])
def test_fingers_within_reach_merged(gates):
    flat = small_flat([], devices=[finger(f"X{index}", gate) for index, gate in enumerate(gates)])
    simnet.merge_across_networks(flat, OHMS, 10.0)
    assert [device.count for device in flat.devices] == [2]
    assert flat.devices[0].nodes[1] in gates


@pytest.mark.parametrize("gates", [["G.n1", "G.n3"], ["G.n3", "G.n1"]])
def test_fingers_just_out_of_reach_kept(gates):
    flat = small_flat([], devices=[finger(f"X{index}", gate) for index, gate in enumerate(gates)])
    simnet.merge_across_networks(flat, OHMS, 10.0)
    assert [(device.nodes[1], device.count) for device in flat.devices] == [("G.n1", 1), ("G.n3", 1)]


def test_devices_off_the_networks_left_to_magic():
    flat = small_flat([], devices=[finger("X0", "G"), finger("X1", "G")])
    simnet.merge_across_networks(flat, {}, 10.0)
    assert [device.name for device in flat.devices] == ["X0", "X1"]


def test_fingers_on_other_nets_kept():
    flat = small_flat([], devices=[finger("X0", "G.n1"), finger("X1", "H.n1")])
    simnet.merge_across_networks(flat, {"G.n1": 0.0, "H.n1": 0.0}, 10.0)
    assert len(flat.devices) == 2


# ---------------------------------------------------------------------------
# Diffusion of merged devices, merge bound, silent failures, node shares
# ---------------------------------------------------------------------------

def mos_on(name, drain, gate, source, ad, as_, pd, ps, count=1):
    parameters = [("ad", ad), ("pd", pd), ("as", as_), ("ps", ps), ("w", "1"), ("l", "0.15")]
    if count > 1:
        parameters.append(("m", str(count)))
    return Device(name, [drain, gate, source, "VSSA"], "sky130_fd_pr__nfet_01v8", parameters)


def three_fingers():
    """An end finger with the wider drain, and one written the other way round."""
    return small_flat([], devices=[mos_on("X0", "D", "G", "S", "0.5", "0.2", "3", "1.5"),
                                   mos_on("X1", "D", "G", "S", "0.2", "0.2", "1.5", "1.5"),
                                   mos_on("X2", "S", "G", "D", "0.2", "0.2", "1.5", "1.5")])


def test_magic_merge_takes_the_mean_of_its_fingers():
    fingers = three_fingers()
    lumped = small_flat([], devices=[mos_on("X0", "D", "G", "S", "0.5", "0.2", "3", "1.5", count=3)])
    assert simnet.check_diffusion(lumped, fingers) == ["D: diffusion area 1.5 against 0.9 in the fingers (+66.67 %)",
                                                       "D: diffusion perimeter 9 against 6 in the fingers (+50.00 %)"]
    simnet.mean_diffusion(lumped, fingers)
    device = lumped.devices[0]
    assert [value_of(device.get(name)) for name in ("ad", "as", "pd", "ps")] == pytest.approx([0.3, 0.2, 2.0, 1.5])
    assert simnet.check_diffusion(lumped, fingers) == []


def test_mean_of_a_kind_split_over_devices():
    fingers = three_fingers()
    networked = small_flat([], devices=[mos_on("X1", "D", "G.n1", "S", "0.2", "0.2", "1.5", "1.5"),
                                        mos_on("X0", "D", "G.n2", "S", "0.5", "0.2", "3", "1.5", count=2)])
    simnet.mean_diffusion(networked, fingers)
    assert value_of(networked.devices[0].get("ad")) == pytest.approx(0.2)
    assert value_of(networked.devices[1].get("ad")) == pytest.approx(0.35)
    assert simnet.check_diffusion(networked, fingers) == []


def test_mean_diffusion_refuses_a_count_the_fingers_lack():
    lumped = small_flat([], devices=[mos_on("X0", "D", "G", "S", "0.5", "0.2", "3", "1.5", count=4)])
    with pytest.raises(SimnetError, match="adds up to 4"):
        simnet.mean_diffusion(lumped, three_fingers())
    stranger = small_flat([], devices=[mos_on("X0", "D", "H", "S", "0.5", "0.2", "3", "1.5", count=3)])
    with pytest.raises(SimnetError, match="matches no finger"):
        simnet.mean_diffusion(stranger, three_fingers())


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_merge_across_networks_sums_unequal_fingers(order):
    devices = three_fingers().devices
    for device, gate in zip(devices, ("G.n1", "G.n2", "G.n3")):
        device.nodes[1] = gate
    flat = small_flat([], devices=[devices[index] for index in order])
    simnet.merge_across_networks(flat, {"G.n1": 10.0, "G.n2": 11.0, "G.n3": 12.0}, 5.0)
    assert [device.count for device in flat.devices] == [3]
    assert flat.devices[0].nodes[1] == "G.n2"
    assert simnet.check_diffusion(flat, three_fingers()) == []


@pytest.mark.parametrize("scale, failed", [(1.00009, False), (1.00011, True), (0.99989, True)])
def test_diffusion_limit(scale, failed):
    fingers = three_fingers()
    ours = three_fingers()
    ours.devices[1].set("ad", str(0.2 * scale / (1 + 1e-12)))
    ours.devices[2].set("as", str(0.2 * scale))
    ours.devices[0].set("ad", str(0.5 * scale))
    problems = simnet.check_diffusion(ours, fingers)
    assert bool(problems) == failed, problems
    assert all(problem.startswith("D: diffusion area") for problem in problems)


def test_drain_and_source_summed_per_net_in_either_order():
    flipped = three_fingers()
    for device in flipped.devices:
        device.nodes[0], device.nodes[2] = device.nodes[2], device.nodes[0]
        parameters = dict(device.parameters)
        device.set("ad", parameters["as"])
        device.set("as", parameters["ad"])
        device.set("pd", parameters["ps"])
        device.set("ps", parameters["pd"])
    assert simnet.check_diffusion(flipped, three_fingers()) == []
    assert simnet.check_diffusion(three_fingers(), flipped) == []


def test_diffusion_check_cannot_run_on_garbled_devices():
    bare = small_flat([], devices=[Device("X0", ["D", "G", "S", "VSSA"], "sky130_fd_pr__nfet_01v8",
                                          [("ad", "0.2"), ("w", "1"), ("l", "0.15")])])
    with pytest.raises(SimnetError, match="lacks one of"):
        simnet.check_diffusion(bare, three_fingers())
    assert simnet.check_diffusion(three_fingers(), small_flat([])) == ["the finger netlist holds no MOS"]


def mirrored_line():
    """A gate line fed in the middle, its two halves alike, with a switch
    of five fingers on each side written in different orders."""
    resistors, ohms = [], {"P": 0.0}
    for first, side in ((0, "L"), (10, "R")):
        previous = "P"
        for index, step in enumerate((100.0, 4.0, 20.0, 3.0, 3.0)):
            node = f"P.n{first + index}"
            resistors.append((previous, node, step))
            ohms[node] = ohms[previous] + step
            previous = node
    taps = {"L": [0, 1, 2, 3, 4], "R": [3, 0, 4, 2, 1]}
    devices = [mos_on(f"X{side}{tap}", "TOP" + side, f"P.n{first + tap}", "VCM", "0.2", "0.2", "1.5", "1.5")
               for first, side in ((0, "L"), (10, "R")) for tap in taps[side]]
    return small_flat([], resistors=resistors, devices=devices), ohms


def test_mirrored_halves_merge_alike():
    flat, ohms = mirrored_line()
    simnet.merge_across_networks(flat, ohms, 5.0, {"P"})
    halves = {side: sorted((ohms[device.nodes[1]], device.count) for device in flat.devices
                           if device.nodes[0] == "TOP" + side) for side in "LR"}
    assert halves["L"] == halves["R"] == [(100.0, 2), (124.0, 2), (130.0, 1)]


def test_merge_bound_is_no_chain():
    flat = small_flat([], devices=[finger(f"X{index}", f"G.n{index}") for index in range(3)])
    simnet.merge_across_networks(flat, {"G.n0": 0.0, "G.n1": 4.0, "G.n2": 8.0}, 5.0)
    assert [device.count for device in flat.devices] == [2, 1]


def test_merge_refuses_a_terminal_off_the_network_or_without_place():
    flat = small_flat([], devices=[finger("X0", "G.n1"), finger("X1", "G.n9")])
    with pytest.raises(SimnetError, match="G.n9 is on no resistor network"):
        simnet.merge_across_networks(flat, {"G.n1": 0.0}, 5.0)
    with pytest.raises(SimnetError, match="G.n9 has no place"):
        simnet.merge_across_networks(flat, {"G.n1": 0.0, "G.n9": 1.0}, 5.0, places={"G.n1": (0.0, 0.0)})


@pytest.mark.parametrize("between, merged", [(4.0, [("A.t1", 2)]), (20.0, [("A.t1", 1), ("A.t2", 1)])])
def test_reduction_moves_no_terminal_past_the_bound(between, merged):
    resistors = [("A", "A.t1", 10.0), ("A.t1", "A.t2", between)]
    capacitors = [("A", "VSSA", 1e-15), ("A.t1", "VSSA", 1e-17), ("A.t2", "VSSA", 1e-17)]
    full = Flat("cell", ["A"], [finger("X0", "A.t1"), finger("X1", "A.t2")], resistors, capacitors)
    lumped = Flat("cell", ["A"], [], [], [("A", "VSSA", 1.02e-15)])
    reduced = simnet.reduce_networks(full, lumped, ["A"], places={"A.t1": (0, 0), "A.t2": (1, 0)}, merge_within=5.0,
                                     limit=1.0)
    assert [(device.nodes[1], device.count) for device in reduced.devices] == merged


def test_extresist_node_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimnetError, match="node file missing"):
        simnet.read_rnodes(tmp_path / "none.res.ext")
    garbled = tmp_path / "garbled.res.ext"
    garbled.write_text('rnode "A.n1" 0 12.5 100 200 0\nrnode "A.n2" 0 twelve 100 200 0\n')
    with pytest.raises(SimnetError, match=":2: unreadable rnode"):
        simnet.read_rnodes(garbled)
    garbled.write_text('resist "A" "A.n1" 7.3\n')
    with pytest.raises(SimnetError, match="holds no rnode"):
        simnet.read_rnodes(garbled)


def test_generator_fails_without_the_res_ext_file(views, monkeypatch):
    run = simnet.run_magic

    def without_nodes(script, log):
        output = run(script, log)
        for found in Path(script).parent.glob("*.res.ext"):
            found.unlink()
        return output

    monkeypatch.setattr(simnet, "run_magic", without_nodes)
    with pytest.raises(SimnetError, match="node file missing"):
        simnet.generate(views["cell"], views["gds"], views["schematic"], views["folder"] / "nores" / "x.spice",
                        NETWORKED, merge_within=10.0)


def test_terminal_off_its_network_fails():
    flat = small_flat([], resistors=[("A", "A.n1", 5.0)], devices=[finger("X0", "A.n1"), finger("X1", "A.n2")])
    assert simnet.check_terminals(flat, ["A"]) == ["X1: terminal A.n2 is not on the resistor network of A"]
    assert simnet.check_terminals(flat, ["B"]) == []


def test_feedback_read_and_garbled_feedback_fails(tmp_path):
    saved = tmp_path / "cell_feedback.tcl"
    saved.write_text('box 0 0 10 10\nfeedback add "device missing 1 terminal;\n connecting remainder to node VSSA"'
                     ' pale\nbox 5 5 6 6\nfeedback add "odd \\"quoted\\" text" pale\n')
    assert simnet.read_feedback(saved) == ["device missing 1 terminal; connecting remainder to node VSSA",
                                           'odd \\"quoted\\" text']
    saved.write_text('feedback add "never closed pale\n')
    with pytest.raises(SimnetError, match="1 of 1 feedback entries unreadable"):
        simnet.read_feedback(saved)
    with pytest.raises(SimnetError, match="feedback file missing"):
        simnet.read_feedback(tmp_path / "none.tcl")


def test_warnings_accepted_by_name_or_refused():
    fingers = small_flat([], devices=[Device("X0", ["VSSA"] * 4, "sky130_fd_pr__nfet_01v8", [])])
    dummy = "device missing 1 terminal; connecting remainder to node VSSA"
    judged = simnet.judge_warnings([dummy, dummy, dummy.replace("VSSA", "OUT"), "Couldn't find wire ph1_n",
                                    "Couldn't find wire ph2_n", "something new"], fingers, ["ph1_n"])
    assert [reason for _, reason in judged] == ["shorted dummy", None, None, "net allowed lumped", None, None]


def test_generator_lists_the_fixtures_warnings(views):
    for text, reason in views["result"].warnings:
        assert reason is not None, text


def shares_case():
    lumped = small_flat([("A", "VSSA", 6e-15), ("A", "S", 1e-15), ("A", "B", 1e-15), ("B", "VSSA", 2e-15)])
    weights = {"A": {"A": 4e-18, "A.n1": 2e-18, "A.n2": 2e-18}, "B": {"B": 1e-18, "B.n1": 3e-18}}
    return lumped, weights


def test_spread_keeps_every_node_share():
    lumped, weights = shares_case()
    flat = small_flat(simnet.spread_capacitance(lumped, weights))
    assert [row[-1] for row in simnet.check_node_shares(flat, weights)] == ["ok", "ok"]


def test_pile_up_on_one_node_fails():
    # C1's fault: every coupling on the root of A
    lumped, weights = shares_case()
    flat = small_flat([(simnet.group_of(a) if simnet.group_of(a) == "A" else a, b, farads)
                       for a, b, farads in simnet.spread_capacitance(lumped, weights)])
    verdicts = [row[-1] for row in simnet.check_node_shares(flat, weights)]
    assert verdicts[0].startswith("A holds 8 fF against its share 4 fF") and verdicts[1] == "ok"


@pytest.mark.parametrize("excess, verdict", [(0.00099, "ok"), (-0.00099, "ok"), (0.00101, "A.n1 holds"),
                                             (-0.00101, "A.n1 holds")])
def test_node_share_limit_both_sides(excess, verdict):
    # A.n1 strays by excess of its share and the root by a quarter of that
    total = 1e-15
    shares = {"A": {"A": 0.8, "A.n1": 0.2}}
    moved = 0.2 * total * excess
    flat = small_flat([("A", "VSSA", 0.8 * total - moved), ("A.n1", "VSSA", 0.2 * total + moved)])
    assert simnet.check_node_shares(flat, shares)[0][-1].startswith(verdict)


def test_node_shares_missing_or_stray_fail():
    lumped, weights = shares_case()
    flat = small_flat(simnet.spread_capacitance(lumped, weights) + [("A.n7", "VSSA", 1e-16)])
    assert simnet.check_node_shares(flat, weights)[0][-1] == "capacitance on A.n7, which has no share"
    with pytest.raises(SimnetError, match="no node shares"):
        simnet.check_node_shares(flat, {})


def test_reduced_netlist_holds_the_reductions_shares():
    full, lumped = ladder()
    reduced = simnet.reduce_networks(full, lumped, ["A"], keep=["A"])
    assert set(reduced.shares["A"]) == {node for a, b, _ in reduced.resistors for node in (a, b)}
    assert [row[-1] for row in simnet.check_node_shares(reduced, reduced.shares)] == ["ok"]


# ---------------------------------------------------------------------------
# Parsing and spreading
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2meg", 2e6), ("'5'", 5.0), ("0.7", 0.7),
                                         ("1.01759k", 1017.59), ("3e-18", 3e-18)])
def test_values(text, value):
    assert simnet.value_of(text) == pytest.approx(value)


def test_garbled_value_fails():
    with pytest.raises(SimnetError):
        simnet.value_of("w5")


def test_garbled_netlist_fails():
    with pytest.raises(SimnetError, match="holds no subcircuit"):
        simnet.read_flat("* nothing here\n")
    with pytest.raises(SimnetError, match="not a device"):
        simnet.read_flat(".subckt a x\nQ1 x x x npn\n.ends\n")
    with pytest.raises(SimnetError, match="missing"):
        simnet.read_flat_file("/nonexistent/netlist.spice")
    with pytest.raises(SimnetError, match=".option is not read"):
        simnet.read_flat(".option scale=1e-6\n.subckt a x\nC1 x 0 1f\n.ends\n")


def test_subnodes_grouped():
    assert simnet.group_of("ph1_n.n12") == "ph1_n"
    assert simnet.group_of("a_n4380_6342.t3") == "a_n4380_6342#"
    assert simnet.group_of("a_n4380_6342#") == "a_n4380_6342#"
    assert simnet.group_of("bp0") == "bp0"


def test_nets_mapped_through_devices():
    def nfet(name, drain, gate):
        return Device(name, [drain, gate, "VSSA", "VSSA"], "sky130_fd_pr__nfet_01v8", [("w", "1"), ("l", "0.15")])

    ours = small_flat([], devices=[nfet("X0", "a_10_10#", "g1"), nfet("X1", "a_20_20#", "g2")])
    theirs = small_flat([], devices=[nfet("X0", "d2", "g2"), nfet("X1", "d1", "g1")])
    assert simnet.net_map(ours, theirs) == {"g1": "g1", "g2": "g2", "VSSA": "VSSA", "A": "A", "B": "B",
                                            "d1": "a_10_10#", "d2": "a_20_20#"}
    alike = small_flat([], devices=[nfet("X0", "d2", "g1"), nfet("X1", "d1", "g1")])
    assert "d1" not in simnet.net_map(ours, alike)


def test_position_names_translated():
    assert simnet._magic_to_reference("a_n6112_21471#") == "net_n30_56_107_355"
    assert simnet._magic_to_reference("w_400_n200#") == "net_2_n1"
    assert simnet._magic_to_reference("OUTP") is None


@pytest.mark.parametrize("weights", [{"A.n1": 1.0, "A.n2": 3.0}, {"A.n1": 3.0, "A.n2": 1.0}])
def test_budget_fills_the_largest_room_first(weights):
    budget = simnet.Budget(weights, 4.0)
    largest = max(weights, key=weights.get)
    smallest = min(weights, key=weights.get)
    assert budget.take(1.5) == [(largest, 1.5)]
    assert budget.take(2.5) == [(largest, 1.5), (smallest, 1.0)]


def test_spread_keeps_every_coupling_once():
    lumped = small_flat([("A", "B", 3e-15), ("A", "C", 1e-15), ("B", "C", 2e-15)])
    spread = simnet.spread_capacitance(lumped, {"A": {"A": 0.0, "A.n1": 1e-18, "A.n2": 1e-18}})
    by_pair = {}
    for a, b, farads in spread:
        key = frozenset((simnet.group_of(a), simnet.group_of(b)))
        by_pair[key] = by_pair.get(key, 0.0) + farads
    assert by_pair == pytest.approx({frozenset("AB"): 3e-15, frozenset("AC"): 1e-15, frozenset("BC"): 2e-15})
    assert {a for a, b, _ in spread if "B" != a != "C"} <= {"A.n1", "A.n2"}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_coupled_networks_keep_each_nodes_share(order):
    # two networked nets joined by a coupling: every node ends with its
    # extresist share of its own net's total, on both nets
    first, second = order
    lumped = small_flat([(first, second, 6e-15), ("A", "VSSA", 2e-15), ("B", "VSSA", 4e-15),
                         ("A", "C", 4e-15)])
    weights = {"A": {"A": 1e-18, "A.n1": 3e-18, "A.n2": 4e-18},
               "B": {"B": 3e-18, "B.n1": 1e-18, "B.n2": 1e-18}}
    totals = {"A": 12e-15, "B": 10e-15}
    spread = simnet.spread_capacitance(lumped, weights)
    on_node = {}
    for a, b, farads in spread:
        for node in {a, b}:
            on_node[node] = on_node.get(node, 0.0) + farads
    for net, nodes in weights.items():
        share = totals[net] / sum(nodes.values())
        for node, weight in nodes.items():
            assert on_node[node] == pytest.approx(weight * share, rel=1e-6), node
    coupled = sum(farads for a, b, farads in spread
                  if {simnet.group_of(a), simnet.group_of(b)} == {"A", "B"})
    assert coupled == pytest.approx(6e-15)


# ---------------------------------------------------------------------------
# Network reduction
# ---------------------------------------------------------------------------

def ladder(scale_ohms=1.0, scale_farads=1.0):
    """Net A: a root, a chain of quick nodes with a side leaf, and two
    device terminals; B couples to it and carries no network."""
    resistors = [("A", "A.n1", 5.0), ("A.n1", "A.n2", 5.0), ("A.n2", "A.n3", 0.5), ("A.n3", "A.t1", 40.0),
                 ("A.n2", "A.n4", 30.0), ("A.n3", "A.n5", 10.0), ("A.n5", "A.t2", 2.0)]
    farads = {"A": 1e-15, "A.n1": 2e-15, "A.n2": 0.5e-15, "A.n3": 0.3e-15, "A.t1": 4e-15,
              "A.n4": 0.02e-15, "A.n5": 0.2e-15, "A.t2": 3e-15}
    capacitors = [(node, "VSSA", scale_farads * value * 0.75) for node, value in farads.items()]
    capacitors += [(node, "B", scale_farads * value * 0.25) for node, value in farads.items()]
    devices = [finger("X0", "A.t1"), finger("X1", "A.t2")]
    full = Flat("cell", ["A", "B"], devices, [(a, b, scale_ohms * ohms) for a, b, ohms in resistors], capacitors)
    lumped = Flat("cell", ["A", "B"], [finger("X0", "A"), finger("X1", "A")], [],
                  [("A", "VSSA", 0.75 * sum(farads.values())), ("A", "B", 0.25 * sum(farads.values()))])
    return full, lumped


def test_resistance_from_root_by_hand():
    flat = small_flat([("A.n2", "VSSA", 1e-15)], resistors=[("A", "A.n1", 10.0), ("A.n1", "A.n2", 20.0),
                                                            ("A", "A.n2", 30.0)])
    resistance = simnet.resistance_from_root(simnet.network_of(flat, "A"))
    assert resistance["A.n2"] == pytest.approx(15.0)
    assert resistance["A.n1"] == pytest.approx(10.0 * 50.0 / 60.0)
    assert resistance["A"] == 0.0


def test_detached_node_fails():
    flat = small_flat([("A.n2", "VSSA", 1e-15)], resistors=[("A", "A.n1", 10.0), ("A.n2", "A.n3", 20.0)])
    with pytest.raises(SimnetError, match="not joined to the root"):
        simnet.resistance_from_root(simnet.network_of(flat, "A"))
    with pytest.raises(SimnetError, match="no resistor joins"):
        simnet.network_of(small_flat([("A.n7", "VSSA", 1e-15)], resistors=[("A", "A.n1", 1.0)]), "A")


def test_series_node_eliminated_into_one_resistor():
    network = simnet.Network("A", {"A": {"A.n1": 0.1}, "A.n1": {"A": 0.1, "A.n2": 0.05}, "A.n2": {"A.n1": 0.05}},
                             {"A": 0.0, "A.n1": 3e-15, "A.n2": 1e-15})
    simnet.eliminate(network, "A.n1")
    assert 1 / network.conductance["A"]["A.n2"] == pytest.approx(30.0)
    assert network.capacitance == pytest.approx({"A": 2e-15, "A.n2": 2e-15})


def test_star_node_shares_its_capacitance_by_conductance():
    network = simnet.Network("A", {"A": {"S": 1.0}, "S": {"A": 1.0, "P": 2.0, "Q": 1.0}, "P": {"S": 2.0},
                                   "Q": {"S": 1.0}}, {"A": 0.0, "S": 4e-15, "P": 0.0, "Q": 0.0})
    simnet.eliminate(network, "S")
    assert network.conductance["A"] == pytest.approx({"P": 0.5, "Q": 0.25})
    assert network.conductance["P"]["Q"] == pytest.approx(0.5)
    assert network.capacitance == pytest.approx({"A": 1e-15, "P": 2e-15, "Q": 1e-15})


def test_reduction_keeps_capacitance_and_weighted_resistance():
    full, lumped = ladder()
    reduced = simnet.reduce_networks(full, lumped, ["A"], keep=["A"])
    rows = simnet.check_reduction(full, reduced, ["A"])
    net, c_full, c_reduced, r_full, r_reduced, n_full, n_reduced, verdict = rows[0]
    assert verdict == "ok"
    assert c_reduced == pytest.approx(c_full, rel=1e-9)
    assert abs(r_reduced / r_full - 1) <= simnet.MOMENT_LIMIT + 1e-12
    assert n_reduced < n_full
    assert {"A", "A.t1", "A.t2"} <= {node for a, b, _ in reduced.resistors for node in (a, b)}
    coupled = sum(farads for a, b, farads in reduced.capacitors if "B" in (a, b))
    assert coupled == pytest.approx(0.25 * c_full)


def test_kept_name_is_not_eliminated():
    full, lumped = ladder()
    reduced = simnet.reduce_networks(full, lumped, ["A"], keep=["A.n1"])
    assert "A.n1" in {node for a, b, _ in reduced.resistors for node in (a, b)}


def test_merged_terminals_merge_their_fingers():
    resistors = [("A", "A.t1", 10.0), ("A.t1", "A.t2", 0.01)]
    capacitors = [("A", "VSSA", 1e-15), ("A.t1", "VSSA", 1e-15), ("A.t2", "VSSA", 1e-15)]
    full = Flat("cell", ["A"], [finger("X0", "A.t1"), finger("X1", "A.t2")], resistors, capacitors)
    lumped = Flat("cell", ["A"], [], [], [("A", "VSSA", 3e-15)])
    places = {"A.t1": (0.0, 0.0), "A.t2": (50.0, 0.0)}
    reduced = simnet.reduce_networks(full, lumped, ["A"], places=places, merge_within=2.0)
    assert [(device.nodes[1], device.count) for device in reduced.devices] == [("A.t1", 2)]
    assert simnet.check_reduction(full, reduced, ["A"])[0][-1] == "ok"


@pytest.mark.parametrize("ohms, farads, verdict", [
    (1.0, 0.9901, "ok"),
    (1.0, 0.9899, "capacitance off by -1.01 %"),
    (0.9901, 1.0, "ok"),
    (0.9899, 1.0, "weighted resistance off by -1.01 %"),
    (1.0101, 1.0, "weighted resistance off by +1.01 %"),
])
def test_reduction_check_limit(ohms, farads, verdict):
    full, _ = ladder()
    changed, _ = ladder(ohms, farads)
    assert simnet.check_reduction(full, changed, ["A"])[0][-1] == verdict


def test_reduction_check_fails_on_a_missing_net():
    full, _ = ladder()
    cut = replace(full, resistors=[], capacitors=[])
    rows = simnet.check_reduction(full, cut, ["A"])
    assert rows[0][1] is None and "root has no resistor" in rows[0][-1]


def test_generator_writes_the_full_networks(views, ours):
    result = views["result"]
    full = simnet.read_flat_file(result.full)
    assert result.full.name == "simnet_fixture_full.spice"
    assert len(full.resistors) == result.full_resistors >= len(ours.resistors)
    assert [row[-1] for row in simnet.check_reduction(full, ours, NETWORKED)] == ["ok", "ok"]


@pytest.mark.parametrize("order", [["A.n1", "A.n2"], ["A.n2", "A.n1"]])
def test_budget_in_order_fills_one_node_after_another(order):
    budget = simnet.Budget({"A.n1": 1.0, "A.n2": 3.0}, 4.0, order)
    rooms = {"A.n1": 1.0, "A.n2": 3.0}
    first, second = order
    assert budget.take(0.5) == [(first, 0.5)]
    assert budget.take(rooms[first]) == [(first, rooms[first] - 0.5), (second, 0.5)]
    assert budget.largest() == second


def test_budget_order_must_name_its_nodes():
    with pytest.raises(SimnetError, match="fill order"):
        simnet.Budget({"A.n1": 1.0, "A.n2": 3.0}, 4.0, ["A.n1", "A.n3"])


def test_fill_order_puts_the_supply_last():
    lumped = small_flat([("A", "VSSA", 5e-15), ("A", "S", 1e-15), ("A", "T", 2e-15), ("B", "VSSA", 1e-15),
                         ("C", "VSSA", 1e-15)])
    ordered = simnet.fill_order(lumped, {"A"})
    assert ordered[:2] == [("A", "T", 2e-15), ("A", "S", 1e-15)]
    assert ordered[-1][1] == "VSSA"


def test_ordered_spread_keeps_node_shares_and_packs_signal_couplings():
    lumped = small_flat([("A", "VSSA", 6e-15), ("A", "S", 1e-15), ("A", "T", 1e-15), ("B", "VSSA", 1e-15)])
    weights = {"A": {"A": 4e-15, "A.n1": 2e-15, "A.n2": 2e-15}}
    spread = simnet.spread_capacitance(lumped, weights, {"A": ["A", "A.n1", "A.n2"]})
    on_node = Counter()
    for a, b, farads in spread:
        on_node[a] += farads
    assert dict(on_node) == pytest.approx({"A": 4e-15, "A.n1": 2e-15, "A.n2": 2e-15, "B": 1e-15})
    assert {a for a, b, _ in spread if b in ("S", "T")} == {"A"}


# ---------------------------------------------------------------------------
# Edges of the checks
# ---------------------------------------------------------------------------

def run_command_line(views, folder, *extra):
    out = views["folder"] / folder / f"{views['cell']}.spice"
    code = simnet.main([views["cell"], "--gds", str(views["gds"]), "--schematic", str(views["schematic"]),
                        "--out", str(out), "--networked", "mid,OUT", "--names", "mid", "--merge-within", "10",
                        *extra])
    return code, out


def test_command_line_without_a_reference_compares_nothing(views, capsys):
    code, out = run_command_line(views, "cli_plain")
    printed = capsys.readouterr()
    assert code == 0, printed.err
    assert "couplings under 2 fF compared" not in printed.out
    assert "mid:" not in printed.out
    assert out.is_file()


def test_command_line_fails_on_a_reference_it_does_not_match(views, reference, tmp_path, capsys):
    raised = [(a, b, 1.05 * farads if "mid" in (simnet.group_of(a), simnet.group_of(b)) else farads)
              for a, b, farads in reference.capacitors]
    doctored = tmp_path / "reference.spice"
    doctored.write_text(replace(reference, capacitors=raised).text())
    code, out = run_command_line(views, "cli_reference", "--reference", str(doctored))
    printed = capsys.readouterr()
    assert code == 1
    assert "couplings under 2 fF compared" in printed.out
    assert re.search(r"FAIL mid: capacitance off by -4\.\d\d %", printed.err), printed.err
    assert not out.exists()


@pytest.mark.parametrize("line", ["X1 x", "X1", "X1 w=1 l=0.15"])
def test_device_without_a_model_fails(line):
    with pytest.raises(SimnetError, match="device without a model"):
        simnet.read_flat(f".subckt a x\n{line}\n.ends\n")


def test_device_with_a_node_and_a_model_is_read():
    flat = simnet.read_flat(".subckt a x\nX1 x sky130_fd_pr__res_high_po_0p35 l=1\n.ends\n")
    assert [(device.nodes, device.model) for device in flat.devices] == [(["x"], "sky130_fd_pr__res_high_po_0p35")]


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_0p35"])
def test_device_with_one_end_is_no_dummy(model):
    assert not simnet.shorted(model, ["a"])
    assert not simnet.shorted(model, [])
    assert simnet.shorted(model, ["a", "A", "a"])


# The remainder that float arithmetic leaves after the first piece is exactly
# 1e-9 of the value (10 * 2**-70 F) only for a value chosen like this one.
AT_BOUND = 8.470329472543003e-12


@pytest.mark.parametrize("order", [None, ["A.n1", "A.n2"]])
def test_budget_remainder_at_the_bound_is_dropped(order):
    bound = AT_BOUND * 1e-9
    room = AT_BOUND - bound
    assert AT_BOUND - room == bound
    weights = {"A.n1": room, "A.n2": AT_BOUND / 2}
    budget = simnet.Budget(weights, sum(weights.values()), order)
    assert budget.take(AT_BOUND) == [("A.n1", room)]


@pytest.mark.parametrize("order", [None, ["A.n1", "A.n2"]])
def test_budget_remainder_just_past_the_bound_is_placed(order):
    room = math.nextafter(AT_BOUND - AT_BOUND * 1e-9, 0.0)
    left = AT_BOUND - room
    assert left > AT_BOUND * 1e-9
    weights = {"A.n1": room, "A.n2": AT_BOUND / 2}
    budget = simnet.Budget(weights, sum(weights.values()), order)
    assert budget.take(AT_BOUND) == [("A.n1", room), ("A.n2", left)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_merge_again_keeps_the_bound(order):
    """A device merged before counts with every finger it stands for: the
    pair at 0 and 4 Ohm may not take in the finger at 8 Ohm on a second
    pass, though its seat lies within the bound of it."""
    ohms = {"G.n0": 0.0, "G.n1": 4.0, "G.n2": 8.0}
    flat = small_flat([], devices=[finger(f"X{index}", f"G.n{index}") for index in order])
    spans = simnet.merge_across_networks(flat, ohms, 5.0)
    assert sorted(device.count for device in flat.devices) == [1, 2]
    pair = next(device for device in flat.devices if device.count == 2)
    assert spans[pair.nodes[1]] == (0.0, 4.0)
    simnet.merge_across_networks(flat, ohms, 5.0, spans=spans)
    assert sorted(device.count for device in flat.devices) == [1, 2]
    # without the reach of the pair, its seat alone would let the third in
    if pair.nodes[1] == "G.n1":
        simnet.merge_across_networks(flat, ohms, 5.0)
        assert [device.count for device in flat.devices] == [3]


def test_reduction_keeps_merged_fingers_within_the_bound():
    """Fingers at 10, 12, 14 and 16.5 Ohm with a bound of 5 Ohm: the first
    three merge, seated at 12 Ohm, and the reduction may not short their
    node into the fourth finger's, 4.5 Ohm from the seat but 6.5 Ohm from
    the first finger."""
    steps = (10.0, 2.0, 2.0, 2.5)
    resistors, previous, ohms = [], "A", {"A": 0.0}
    for index, step in enumerate(steps):
        resistors.append((previous, f"A.t{index}", step))
        ohms[f"A.t{index}"] = ohms[previous] + step
        previous = f"A.t{index}"
    capacitors = [("A", "VSSA", 1e-15)] + [(f"A.t{index}", "VSSA", 1e-18) for index in range(4)]
    full = Flat("cell", ["A"], [finger(f"X{index}", f"A.t{index}") for index in range(4)], resistors, capacitors)
    lumped = Flat("cell", ["A"], [], [], [("A", "VSSA", 1.004e-15)])
    places = {f"A.t{index}": (index, 0) for index in range(4)}
    spans = simnet.merge_across_networks(full, ohms, 5.0, {"A"}, places)
    assert [(device.nodes[1], device.count) for device in full.devices] == [("A.t1", 3), ("A.t3", 1)]
    assert spans == {"A.t1": (10.0, 14.0)}
    reduced = simnet.reduce_networks(full, lumped, ["A"], places=places, merge_within=5.0, limit=1.0, spans=spans)
    assert sorted(device.count for device in reduced.devices) == [1, 3]
