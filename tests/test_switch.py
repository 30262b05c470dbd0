# ============================================================================
# test_switch.py: CMOS switches, their test cell and on-resistance
# ============================================================================

import math
import os
import re
import shutil

import pytest

from drover.gmid import SweepError, corners, model_header, run_ngspice
from drover.primitives import cmos_switch
from drover.primitives.cmos_switch import (INPUT, LIMIT_CORNER, PATH_LIMIT, REF_LIMIT, REF_N, REF_P, SWITCHES,
                                           TOP_LIMIT, TOP_PLATE, VCM, VOLTAGES, VREFN, VREFP, Switch,
                                           check, gate_capacitance, path_resistance, read_vectors,
                                           resistances, subcircuits)
from drover.primitives.mos import DeviceError, Mos
from drover.testcells import CELLS, SwitchCell

OXIDE_PERMITTIVITY = 3.9 * 8.854e-12     # F/m
OXIDE_THICKNESS    = 4.148e-9            # m, toxe of the 1.8 V models


def require_simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """On-resistance of the four switches at every corner, one deck each."""
    require_simulator()
    folder = tmp_path_factory.mktemp("onres")
    return {name: resistances(SWITCHES, corner, folder / name) for name, corner in corners().items()}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_ports_follow_the_devices():
    assert TOP_PLATE.ports == ("a", "b", "on", "on_b", "VDDA", "VSSA")
    assert REF_N.ports == ("a", "b", "on", "VSSA")
    assert REF_P.ports == ("a", "b", "on_b", "VDDA")
    for switch in SWITCHES:
        module = switch.schematic()
        assert sorted(module.ports) == sorted(switch.ports)


def test_a_switch_needs_a_device_of_the_right_polarity():
    with pytest.raises(DeviceError, match="no device"):
        Switch("empty")
    with pytest.raises(DeviceError, match="not an n device"):
        Switch("swapped", n=Mos("pfet_01v8", 1.0, 0.15))
    with pytest.raises(DeviceError, match="not a p device"):
        Switch("swapped", p=Mos("nfet_01v8", 1.0, 0.15))


def test_written_devices_carry_the_finger_count():
    text, ports = subcircuits([TOP_PLATE])
    assert ports[TOP_PLATE.name] == list(TOP_PLATE.ports)
    joined = re.sub(r"\n\+", " ", text)
    devices = re.findall(r"^(x\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$", joined, re.M)
    found = {model: (nodes.split(), dict(re.findall(r"(\w+)='([^']*)'", params)))
             for _, nodes, model, params in devices}
    nodes, params = found["sky130_fd_pr__nfet_01v8_lvt"]
    assert nodes == ["b", "on", "a", "VSSA"]
    assert (params["w"], params["l"], params["nf"], params["m"], params["mult"]) == ("5", "0.15", "1", "16", "16")
    nodes, params = found["sky130_fd_pr__pfet_01v8_lvt"]
    assert nodes == ["b", "on_b", "a", "VDDA"]
    assert (params["w"], params["l"], params["m"]) == ("5", "0.35", "16")


def test_scaled_keeps_the_finger_width():
    smaller = INPUT.scaled(p=2)
    assert (smaller.n, smaller.p.fingers, smaller.p.w) == (INPUT.n, 2, INPUT.p.w)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("switch", SWITCHES, ids=lambda switch: switch.name)
def test_each_group_lies_in_the_ring_of_its_own_net(switch):
    cell = SwitchCell("switch_cell", switch)
    _, drawn, ring_of = cell.layout()
    groups = drawn.group_boxes()
    assert set(groups) == {"nmos", "pmos"} & set(ring_of) and len(groups) == len(drawn.rings)
    for group, boxes in groups.items():
        holders = [ring for ring in drawn.rings if ring.net == ring_of[group]]
        assert len(holders) == 1
        ring = holders[0]
        assert (ring.kind, ring.net) == {"nmos": ("p", "VSSA"), "pmos": ("n", "VDDA")}[group]
        for x1, y1, x2, y2 in boxes:
            assert ring.x1 < x1 < x2 < ring.x2 and ring.y1 < y1 < y2 < ring.y2


def test_test_cell_labels_every_port_once_on_metal():
    cell = CELLS["switch_test"]()
    assert cell.switch == TOP_PLATE
    script, _, _ = cell.layout()
    labels = {label.text: label.layer for label in script.labels}
    assert sorted(labels) == sorted(cell.ports)
    assert set(labels.values()) <= {"met1", "met2"}


def test_a_and_b_run_across_both_rings():
    script, drawn, _ = CELLS["switch_test"]().layout()
    first, second = drawn.rings
    for net in ("A", "B"):
        tracks = [rect for rect in script.rects if rect.layer == "met2" and rect.net == net]
        assert min(rect.x1 for rect in tracks) < first.x2 and max(rect.x2 for rect in tracks) > second.x1


# ---------------------------------------------------------------------------
# On-resistance limits
# ---------------------------------------------------------------------------

def test_top_plate_gate_meets_its_limit_at_vcm(measured):
    assert measured[LIMIT_CORNER][TOP_PLATE.name][VCM] <= TOP_LIMIT


def test_sampling_path_meets_its_limit_at_every_input_voltage(measured):
    path = path_resistance(measured[LIMIT_CORNER])
    assert set(path) == set(VOLTAGES)
    assert max(path.values()) <= PATH_LIMIT


def test_reference_switches_meet_their_limit_at_their_own_reference(measured):
    assert measured[LIMIT_CORNER][REF_N.name][VREFN] <= REF_LIMIT
    assert measured[LIMIT_CORNER][REF_P.name][VREFP] <= REF_LIMIT


def test_transmission_gates_conduct_over_the_whole_swing(measured):
    for table in measured.values():
        for switch in (TOP_PLATE, INPUT):
            assert all(math.isfinite(table[switch.name][voltage]) for voltage in VOLTAGES)


def test_the_ss_corner_is_the_slowest_for_the_limits(measured):
    for name in measured:
        table = measured[name]
        assert table[TOP_PLATE.name][VCM] <= measured["ss"][TOP_PLATE.name][VCM]
        assert max(path_resistance(table).values()) <= max(path_resistance(measured["ss"]).values())


def test_the_chosen_sizes_pass_the_check(tmp_path):
    require_simulator()
    _, failures = check(tmp_path)
    assert failures == []


# Each case is just past one limit, so exactly that limit fails.
JUST_PAST = {
    "top":    ({"top": TOP_PLATE.scaled(n=14, p=15)}, r"^switch_top_plate: 15\d\.\d ohm at 0.9 V is over 150"),
    "input":  ({"inputs": INPUT.scaled(p=2)},         r"^sampling path: 6\d\d\.\d ohm at 0.9 V is over 650"),
    "ref_n":  ({"ref_n": REF_N.scaled(n=2)},          r"^switch_ref_n: \d+\.\d ohm at 0.4 V is over 400"),
    "ref_p":  ({"ref_p": REF_P.scaled(p=6)},          r"^switch_ref_p: \d+\.\d ohm at 1.4 V is over 400"),
}


@pytest.mark.parametrize("case", JUST_PAST)
def test_a_switch_just_under_size_fails_its_limit(case, tmp_path):
    require_simulator()
    smaller, message = JUST_PAST[case]
    _, failures = check(tmp_path, **smaller)
    assert len(failures) == 1 and re.match(message, failures[0]), failures


# ---------------------------------------------------------------------------
# Reading the simulator
# ---------------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    with pytest.raises(SweepError, match="wrote no onres.txt"):
        read_vectors(tmp_path / "onres.txt", ["i(va0_0)"], "bench")


GARBLED = {
    "empty":      "",
    "columns":    " a  i(vb0_0)  i(va0_0)\n 1  1e-6  -1e-6\n",
    "no row":     " a  i(va0_0)  i(vb0_0)\n",
    "two rows":   " a  i(va0_0)  i(vb0_0)\n 1  1e-6  -1e-6\n 1  1e-6  -1e-6\n",
    "short row":  " a  i(va0_0)  i(vb0_0)\n 1  1e-6\n",
    "text":       " a  i(va0_0)  i(vb0_0)\n 1  1e-6  -1.0e-6x\n",
    "nan":        " a  i(va0_0)  i(vb0_0)\n 1  nan  -1e-6\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_output_fails(case, tmp_path):
    path = tmp_path / "onres.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(SweepError, match="onres.txt"):
        read_vectors(path, ["i(va0_0)", "i(vb0_0)"], "bench")


def test_a_current_the_wrong_way_fails(tmp_path, monkeypatch):
    def fake_run(folder, text, name):
        folder.mkdir(parents=True, exist_ok=True)
        vectors = re.search(r"^wrdata onres.txt (.*)$", text, re.M).group(1).split()
        values = ["-1e-6" if vector.startswith("i(va") else "1e-6" for vector in vectors]
        (folder / "onres.txt").write_text(" a " + " ".join(vectors) + "\n 0 " + " ".join(values) + "\n")
        return ""

    monkeypatch.setattr(cmos_switch, "run_ngspice", fake_run)
    with pytest.raises(SweepError, match="the wrong way"):
        resistances([REF_N], corners()["tt"], tmp_path)


def test_a_deck_that_writes_too_few_vectors_fails(tmp_path, monkeypatch):
    require_simulator()
    original = cmos_switch.resistance_deck

    def short_deck(switches, corner, voltages=VOLTAGES):
        text, vectors = original(switches, corner, voltages)
        return re.sub(r"^(wrdata onres.txt \S+ \S+) .*$", r"\1", text, flags=re.M), vectors

    monkeypatch.setattr(cmos_switch, "resistance_deck", short_deck)
    with pytest.raises(SweepError, match="has columns"):
        resistances([REF_N], corners()["tt"], tmp_path)


# ---------------------------------------------------------------------------
# Cross-checks
# ---------------------------------------------------------------------------

def charge_resistance(switch, corner, voltage, capacitance, guess, folder):
    """Resistance from the time a capacitor on b takes to reach 1 - 1/e of
    a 10 mV step on a."""
    text, ports = subcircuits([switch])
    low, high, start = voltage - 0.005, voltage + 0.005, 100e-12
    target = low + (high - low) * (1 - math.exp(-1))
    tau = guess * capacitance
    nodes = {"a": "a", "b": "b", "on": "vdd", "on_b": "0", "VDDA": "vdd", "VSSA": "0"}
    deck = "\n".join([
        f"* RC charge through {switch.name} at {corner.name}",
        model_header(corner).rstrip(),
        text,
        f"vdd vdd 0 {corner.vdd:g}",
        f"va a 0 pwl(0 {low:g} {start:g} {low:g} {start + 1e-12:g} {high:g})",
        cmos_switch.instance("sw", switch, ports, nodes),
        f"cload b 0 {capacitance:g}",
        ".control",
        f"tran {tau / 400:g} {start + 6 * tau:g} 0 {tau / 400:g}",
        f"meas tran crossing when v(b)={target:.6g} rise=1",
        "print crossing",
        ".endc",
        ".end",
    ]) + "\n"
    log = run_ngspice(folder, deck, f"RC charge through {switch.name}")
    match = re.search(r"^crossing\s*=\s*(\S+)", log, re.M)
    if not match:
        raise SweepError(f"RC charge through {switch.name}: no crossing in the log")
    return (float(match.group(1)) - start - 0.5e-12) / capacitance


@pytest.mark.parametrize("switch, corner, capacitance", [(TOP_PLATE, "tt", 20e-12), (INPUT, "ss", 1e-12)],
                         ids=["top_plate_tt", "input_ss"])
def test_rc_charge_agrees_with_the_dc_reading(switch, corner, capacitance, measured, tmp_path):
    dc = measured[corner][switch.name][VCM]
    charged = charge_resistance(switch, corners()[corner], VCM, capacitance, dc, tmp_path)
    assert charged == pytest.approx(dc, rel=0.05)


def test_gate_capacitance_is_near_the_oxide_estimate(tmp_path):
    """The on-state gate of a wide device holds its channel charge: Cox W L
    and the overlap on both sides, so the reading lies between Cox W L and
    twice it."""
    require_simulator()
    found = gate_capacitance([TOP_PLATE], corners()["tt"], tmp_path)[TOP_PLATE.name]
    oxide = OXIDE_PERMITTIVITY / OXIDE_THICKNESS * 1e-12    # F/um2
    for gate, mos in (("n", TOP_PLATE.n), ("p", TOP_PLATE.p)):
        estimate = oxide * mos.gate_area
        assert 0.7 * estimate < found[(gate, "on")] < 1.5 * estimate
        assert found[(gate, "off")] < found[(gate, "on")]
