# ============================================================================
# test_primitives.py: MOS arrays, differential pair and cascode mirror
# ============================================================================

import shlex
from io import StringIO

import hdl21 as h
import pytest

from drover.primitives.cascode_mirror import Branch, CascodeMirror
from drover.primitives.diff_pair import DiffPair
from drover.primitives.mos import DEVICES, DeviceError, Mos
from drover.primitives.resistor import PolyResistor

# least W and L of the bins in the kit's combined models
KIT_MINIMUMS = {
    "nfet_01v8":     (0.42, 0.15),
    "nfet_01v8_lvt": (0.42, 0.15),
    "pfet_01v8":     (0.42, 0.15),
    "pfet_01v8_lvt": (0.42, 0.35),
}


def written(module):
    """Ports of the subcircuit and its instances, from the SPICE hdl21 writes."""
    stream = StringIO()
    h.netlist(module, stream, fmt="spice")
    statements = []
    for line in stream.getvalue().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)

    ports, instances = None, {}
    for statement in statements:
        tokens = shlex.split(statement)
        if tokens[0].lower() == ".subckt":
            ports = tokens[2:]
        elif tokens[0].lower().startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            instances[tokens[0]] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return ports, instances


# ---------------------------------------------------------------------------
# Mos
# ---------------------------------------------------------------------------

def test_every_kit_device_is_known():
    assert set(DEVICES) == set(KIT_MINIMUMS)


@pytest.mark.parametrize("device", KIT_MINIMUMS)
def test_width_just_under_the_minimum_fails(device):
    least = KIT_MINIMUMS[device][0]
    under = round(least - 0.01, 2)
    with pytest.raises(DeviceError, match=rf"^w {under} um .*{device}"):
        Mos(device, under, 1.0)
    assert Mos(device, least, 1.0).w == least


@pytest.mark.parametrize("device", KIT_MINIMUMS)
def test_length_just_under_the_minimum_fails(device):
    least = KIT_MINIMUMS[device][1]
    under = round(least - 0.01, 2)
    with pytest.raises(DeviceError, match=rf"^l {under} um .*{device}"):
        Mos(device, 1.0, under)
    assert Mos(device, 1.0, least).l == least


@pytest.mark.parametrize("fingers", [0, -2, 2.5, 2.0, True, "4"])
def test_fingers_must_be_a_positive_whole_number(fingers):
    with pytest.raises(DeviceError, match="fingers"):
        Mos("nfet_01v8", 1.0, 0.5, fingers)


def test_unknown_device_fails():
    with pytest.raises(DeviceError, match="nokit_nfet"):
        Mos("nokit_nfet", 1.0, 0.5)


def test_params_carry_fingers_as_multiplier():
    params = Mos("pfet_01v8", 5.0, 0.5, 6).params()
    assert params.nf == 1
    assert params.m == params.mult == 6


# ---------------------------------------------------------------------------
# Differential pair
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [1, 3, 15])
def test_odd_pair_fails(fingers):
    with pytest.raises(DeviceError, match="even"):
        DiffPair("pair", "nfet_01v8_lvt", 5.0, 0.25, fingers)


def test_pair_netlist():
    ports, instances = written(DiffPair("pair", "nfet_01v8_lvt", 5.0, 0.25, 16).schematic())
    assert ports == ["d1", "d2", "g1", "g2", "s", "b"]
    assert len(instances) == 2
    for instance in instances.values():
        assert instance["model"] == "sky130_fd_pr__nfet_01v8_lvt"
        assert float(instance["params"]["w"]) == 5.0
        assert float(instance["params"]["l"]) == 0.25
        assert int(instance["params"]["nf"]) == 1
        assert int(instance["params"]["m"]) == 16
    assert sorted(instance["nodes"] for instance in instances.values()) == [
        ["d1", "g1", "s", "b"], ["d2", "g2", "s", "b"]]


# ---------------------------------------------------------------------------
# Cascode mirror
# ---------------------------------------------------------------------------

def mirror(*branches):
    return CascodeMirror("mirror", "pfet_01v8", 5.0, 0.5, 0.5, branches)


def test_diode_mirror_gate_is_the_reference_output():
    ports, instances = written(mirror(Branch("ref", 2, 2, diode=True), Branch("out", 4, 4)).schematic())
    assert "gate" not in ports
    assert sorted(ports) == ["cascode", "out", "rail", "ref"]

    # d g s b
    assert instances["xm_ref"]["nodes"] == ["ref_mid", "ref", "rail", "rail"]
    assert instances["xc_ref"]["nodes"] == ["ref", "cascode", "ref_mid", "rail"]
    assert instances["xm_out"]["nodes"] == ["out_mid", "ref", "rail", "rail"]
    assert instances["xc_out"]["nodes"] == ["out", "cascode", "out_mid", "rail"]
    assert int(instances["xm_out"]["params"]["m"]) == 4
    assert {instance["model"] for instance in instances.values()} == {"sky130_fd_pr__pfet_01v8"}


def test_mirror_without_a_diode_has_a_gate_port():
    ports, instances = written(mirror(Branch("a", 2, 2), Branch("b", 2, 2)).schematic())
    assert "gate" in ports
    assert instances["xm_a"]["nodes"][1] == instances["xm_b"]["nodes"][1] == "gate"


@pytest.mark.parametrize("branches, message", [
    ((Branch("a", 2, 2, diode=True), Branch("b", 2, 2, diode=True)), "diode"),
    ((Branch("a", 2, 2), Branch("a", 4, 4)), "repeat"),
    ((), "at least one"),
])
def test_malformed_mirror_fails(branches, message):
    with pytest.raises(DeviceError, match=message):
        mirror(*branches)


# ---------------------------------------------------------------------------
# Split-source pair and poly resistor
# ---------------------------------------------------------------------------

def test_split_source_pair_has_two_sources():
    ports, instances = written(DiffPair("split", "nfet_01v8_lvt", 5.0, 0.5, 4, split_sources=True).schematic())
    assert ports == ["d1", "d2", "g1", "g2", "s1", "s2", "b"]
    assert instances["xm1"]["nodes"][2] == "s1"
    assert instances["xm2"]["nodes"][2] == "s2"


def test_poly_resistor_limits():
    assert PolyResistor(0.35, 5.0).model == "sky130_fd_pr__res_high_po_0p35"
    assert PolyResistor(0.35, 0.5).l == 0.5
    with pytest.raises(DeviceError, match="l 0.49"):
        PolyResistor(0.35, 0.49)
    with pytest.raises(DeviceError, match="w 0.5"):
        PolyResistor(0.5, 5.0)
