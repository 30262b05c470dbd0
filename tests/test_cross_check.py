# ============================================================================
# test_cross_check.py: integrator netlists against signoff's c extraction
# ============================================================================

import math
import re
from dataclasses import replace

import pytest

from conftest import ROOT
from drover import crosscheck, simnet
from drover.crosscheck import CrossCheckError
from drover.integrator import ELEMENTS, PORTS
from drover.simnet import Device, Flat, SimnetError

BUILD = ROOT / "build"
NETLIST = BUILD / "sim" / "integrator.spice"
LUMPED = BUILD / "sim" / "integrator_lumped.spice"
FULL = BUILD / "sim" / "integrator_full.spice"
VARIANTS = {"reduced": NETLIST, "lumped": LUMPED, "full": FULL}

PHASES = ("ph1_n", "ph1_p", "ph1d_n", "ph1d_p", "ph2_n", "ph2_p", "ph2d_n", "ph2d_p")
LABELS = ("topp", "topn") + tuple(f"b{side}{i}" for side in "pn" for i in range(ELEMENTS)) + PHASES

# a1 (Vin - (2 y - 15) / 15 VREF) for -VREF with y = 8
EXPECTED_STEP = 0.5 * (-1 - 1 / 15)


def small_flat(capacitors, devices=(), ports=("A", "B")):
    return Flat("cell", list(ports), list(devices), [], list(capacitors))


def mos(name, count, w="1"):
    parameters = [("w", w), ("l", "0.15")] + ([("m", str(count)), ("mult", str(count))] if count > 1 else [])
    return Device(name, ["A", "B", "C", "C"], "sky130_fd_pr__nfet_01v8", parameters)


def fingers(count):
    return [mos(f"X{index}", 1) for index in range(count)]


# ---------------------------------------------------------------------------
# Named-net capacitance
# ---------------------------------------------------------------------------

def test_labelled_nets_are_ports_then_names():
    flat = small_flat([("A", "a_10_20#", 1e-15), ("ph1_n.n3", "VSSA", 1e-15), ("topp", "B", 1e-15)])
    assert crosscheck.labelled_nets(flat) == ["A", "B", "VSSA", "ph1_n", "topp"]


@pytest.mark.parametrize("scale, verdict", [(1.0099, "ok"), (1.0101, "capacitance off by +1.01 %"),
                                            (0.9901, "ok"), (0.9899, "capacitance off by -1.01 %")])
def test_labelled_capacitance_at_one_percent(scale, verdict):
    theirs = small_flat([("A", "B", 1e-15), ("A", "C", 3e-15)], fingers(2))
    ours = small_flat([("A", "B", scale * 1e-15), ("A", "C", scale * 3e-15)], [mos("X0", 2)])
    rows = {row[0]: row for row in crosscheck.check_labelled_capacitance(ours, theirs)}
    assert rows["A"][4] == verdict
    assert rows["A"][1] == pytest.approx(scale * 4e-15)
    assert rows["A"][2] == pytest.approx(4e-15)


@pytest.mark.parametrize("swapped", [False, True], ids=["ours-larger", "theirs-larger"])
def test_labelled_capacitance_both_orders(swapped):
    larger = small_flat([("A", "C", 1.02e-15), ("B", "C", 2e-15)], fingers(2))
    smaller = small_flat([("A", "C", 1e-15), ("B", "C", 2e-15)], fingers(2))
    ours, theirs = (smaller, larger) if swapped else (larger, smaller)
    rows = {row[0]: row[4] for row in crosscheck.check_labelled_capacitance(ours, theirs)}
    assert rows["A"] == ("capacitance off by -1.96 %" if swapped else "capacitance off by +2.00 %")
    assert rows["B"] == "ok"


def test_subnodes_count_toward_their_net():
    theirs = small_flat([("A", "VSSA", 3e-15), ("A", "B", 1e-15)])
    ours = small_flat([("A.n1", "VSSA", 1e-15), ("A.n2", "VSSA", 2e-15), ("A.n1", "A.n2", 5e-15),
                       ("A.n2", "B", 1e-15)])
    rows = {row[0]: row for row in crosscheck.check_labelled_capacitance(ours, theirs, names=["A", "B"])}
    # the coupling inside A is counted once, and the reference has none
    assert rows["A"][1] == pytest.approx(9e-15)
    assert rows["A"][4] == "capacitance off by +125.00 %"
    assert rows["B"][4] == "ok"


def test_net_missing_from_either_netlist_fails():
    theirs = small_flat([("A", "B", 1e-15), ("B", "D", 1e-15)])
    ours = small_flat([("A", "B", 1e-15), ("B", "E", 1e-15)])
    rows = {row[0]: row[4] for row in crosscheck.check_labelled_capacitance(ours, theirs)}
    assert rows["E"] == "not in the reference"
    named = {row[0]: row[4] for row in crosscheck.check_labelled_capacitance(ours, theirs, names=["A", "D"])}
    assert named == {"A": "ok", "D": "missing from the netlist"}
    with pytest.raises(SimnetError, match="no named net"):
        crosscheck.check_labelled_capacitance(ours, theirs, names=[])


def test_garbled_or_missing_netlist_fails(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(".subckt cell A B\nC1 A B 1f\nX0 A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    rows, problems = crosscheck.check_files(good, good)
    assert [row[4] for row in rows] == ["ok", "ok"] and problems == []
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cell A B\nC1 A B 1f\nC2 A\n.ends\n")
    for pair in ((garbled, good), (good, garbled)):
        with pytest.raises(SimnetError, match="has no value"):
            crosscheck.check_files(*pair)
    with pytest.raises(SimnetError, match="missing"):
        crosscheck.check_files(good, tmp_path / "none.spice")


# ---------------------------------------------------------------------------
# Step comparison
# ---------------------------------------------------------------------------

REFERENCE_STEP = {"error_pct": 0.004, "supply_ma": 0.8, "step": -0.53}


@pytest.mark.parametrize("figure", list(crosscheck.STEP_LIMITS))
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_step_figures_at_their_limits(figure, sign):
    limit = crosscheck.STEP_LIMITS[figure]
    for margin, passes in ((0.99, True), (1.01, False)):
        own = dict(REFERENCE_STEP, **{figure: REFERENCE_STEP[figure] * (1 + sign * margin * limit)})
        rows = {row[0]: row for row in crosscheck.compare_step(own, REFERENCE_STEP)}
        assert (rows[figure][5] == "ok") == passes, (margin, rows[figure])
        assert all(row[5] == "ok" for name, row in rows.items() if name != figure)


@pytest.mark.parametrize("swapped", [False, True], ids=["ours-larger", "theirs-larger"])
def test_step_both_orders(swapped):
    larger = dict(REFERENCE_STEP, supply_ma=0.81)
    own, theirs = (REFERENCE_STEP, larger) if swapped else (larger, REFERENCE_STEP)
    rows = {row[0]: row[5] for row in crosscheck.compare_step(own, theirs)}
    assert rows["supply_ma"] == ("off by -1.235 %" if swapped else "off by +1.250 %")
    assert rows["error_pct"] == rows["step"] == "ok"


@pytest.mark.parametrize("own, theirs, message", [
    ({"error_pct": 0.004, "supply_ma": 0.8}, REFERENCE_STEP, "no step from the netlist"),
    (REFERENCE_STEP, dict(REFERENCE_STEP, error_pct=math.nan), "no error_pct from the reference"),
    (REFERENCE_STEP, dict(REFERENCE_STEP, step=0.0), "step of the reference is 0"),
])
def test_step_missing_or_unusable_figure_fails(own, theirs, message):
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.compare_step(own, theirs)


def test_garbled_step_log_fails():
    from drover import gmid

    with pytest.raises(CrossCheckError, match="not a number"):
        gmid.printed_values("error_pct = 4e-3\nsupply_ma = 0.8\nstep = nan\n", tuple(crosscheck.STEP_LIMITS),
                            CrossCheckError)


def element_lines(path):
    """Element lines ahead of the control block, by name."""
    lines = {}
    for line in simnet._joined(path.read_text())[1:]:
        if line.lower().startswith(".control"):
            break
        if not line.startswith("."):
            lines[line.split()[0].lower()] = " ".join(line.split())
    return lines


def test_step_deck_takes_the_settle_drive_and_load():
    step = element_lines(crosscheck.STEP_DECK)
    settle = element_lines(ROOT / "benches" / "settle.sp")

    # the hold window, the inputs and D7 end after one full step
    changed = {"vhw", "vhwd", "vinp", "vinn", "vd7"}
    assert set(step) - set(settle) == set()
    assert {name for name in step if step[name] != settle[name]} == changed
    assert set(settle) - set(step) == set()


def test_step_deck_carries_the_corner_header(tmp_path):
    text = crosscheck.step_deck(LUMPED, "tt")
    lines = text.splitlines()
    assert lines[0] == crosscheck.STEP_DECK.read_text().splitlines()[0]
    assert ".param vdd=1.8" in lines and f".include {LUMPED.resolve()}" in lines
    assert any(re.search(r"corners/tt\.spice$", line) for line in lines)
    assert not any("sky130.lib.spice" in line for line in lines)
    with pytest.raises(KeyError):
        crosscheck.step_deck(LUMPED, "nokit")


# ---------------------------------------------------------------------------
# Integrator against signoff's extraction
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def reference(integrator_extracted):
    return simnet.read_flat_file(integrator_extracted)


def built(path):
    assert path.is_file(), f"{path} is missing: run make layout sim"
    return simnet.read_flat_file(path)


# test_integrator_layout.py holds the networked nets' totals and the small
# couplings on the reduced netlist; these take every port and label of
# every variant.
@pytest.mark.parametrize("variant", list(VARIANTS))
def test_every_port_and_label_within_one_percent(variant, reference):
    rows = crosscheck.check_labelled_capacitance(built(VARIANTS[variant]), reference)
    names = [row[0] for row in rows]
    assert names[:len(PORTS)] == list(PORTS)
    assert set(LABELS) <= set(names)
    assert [(row[0], row[4]) for row in rows if row[4] != "ok"] == []


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_merged_m_equals_signoffs_fingers(variant, reference):
    ours = built(VARIANTS[variant])
    assert simnet.check_fingers(ours, reference) == []
    assert len(reference.devices) > 2 * len(ours.devices)


def test_group_short_of_one_finger_fails(reference):
    netlist = built(NETLIST)
    largest = max(netlist.devices, key=lambda device: device.count)
    cut = replace(largest, parameters=list(largest.parameters))
    cut.set("m", str(largest.count - 1))
    cut.set("mult", str(largest.count - 1))
    devices = [cut if device is largest else device for device in netlist.devices]
    problems = simnet.check_fingers(replace(netlist, devices=devices), reference)
    model, w, l = largest.size()
    theirs = sum(device.count for device in reference.devices if device.size() == largest.size())
    assert problems == [f"{model} w={w} l={l}: m {theirs - 1} in the netlist, {theirs} fingers in the reference"]


def test_sump_without_its_capacitance_fails(reference):
    netlist = built(NETLIST)
    kept = [(a, b, farads) for a, b, farads in netlist.capacitors
            if "SUMP" not in (simnet.group_of(a), simnet.group_of(b))]
    assert len(kept) < len(netlist.capacitors)
    rows = {row[0]: row[4] for row in crosscheck.check_labelled_capacitance(replace(netlist, capacitors=kept),
                                                                            reference)}
    assert rows["SUMP"] == "capacitance off by -100.00 %"
    touching = {simnet.group_of(node) for a, b, _ in netlist.capacitors for node in (a, b)
                if "SUMP" in (simnet.group_of(a), simnet.group_of(b))}
    assert [net for net, verdict in rows.items() if verdict != "ok" and net not in touching] == []


def test_one_step_on_the_lumped_netlist_matches_signoffs(reference, integrator_extracted, tmp_path):
    built(LUMPED)
    rows, own_seconds, their_seconds, wall = crosscheck.step_pair(tmp_path, LUMPED, integrator_extracted)
    figures = {row[0]: row for row in rows}
    print(f"step: {own_seconds:.1f} s lumped, {their_seconds:.1f} s signoff's, {wall:.1f} s side by side")
    for figure, own, theirs, difference, _, verdict in rows:
        print(f"step: {figure} {own:.6g} against {theirs:.6g}, {100 * difference:+.4f} %")
    assert abs(figures["step"][2] / EXPECTED_STEP - 1) < 0.1, figures["step"]
    assert [(row[0], row[5]) for row in rows if row[5] != "ok"] == []
