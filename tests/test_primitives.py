# ============================================================================
# test_primitives.py: MOS arrays, differential pair and cascode mirror
# ============================================================================

import re
import shlex
from io import StringIO

import hdl21 as h
import pytest

from drover.primitives.cascode_mirror import Branch, CascodeMirror
from drover.primitives.diff_pair import DiffPair
from drover.primitives.mos import DEVICES, DeviceError, Mos
from drover import tech
from drover.magic import MagicScript, kit_magic_file
from drover.primitives.resistor import KEEP_OUT, WIDTHS, PolyResistor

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


# ---------------------------------------------------------------------------
# Poly resistor layout
# ---------------------------------------------------------------------------

def kit_length_offset(model):
    """What Magic adds to the drawn body to give l, from the kit's tech file."""
    text = kit_magic_file("sky130A.tech").read_text().replace("\\\n", " ")
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:3] == ["device", "rsubcircuit", model]:
            found = re.search(r"\bl=l\+([0-9.]+)", line)
            assert found, f"no l offset for {model}: {line.strip()}"
            return float(found.group(1))
    raise AssertionError(f"{model} is not extracted by the kit's tech file")


def drawn(resistor, x=0.0, y=0.0):
    script = MagicScript("res")
    terminals = resistor.draw(script, x, y, "P", "N")
    return script, terminals


@pytest.mark.parametrize("w", sorted(WIDTHS))
def test_resistor_footprint_and_terminals_are_on_grid(w):
    resistor = PolyResistor(w, 5.0)
    script, terminals = drawn(resistor, 1.005, -2.5)
    width, height = resistor.footprint
    assert all(tech.on_grid(value) for value in (width, height))
    assert sorted(terminals) == ["N", "P"]
    for box in terminals.values():
        assert all(tech.on_grid(value) for value in box)
    x1, y1, x2, y2 = script.bbox()
    assert 1.005 <= x1 and x2 <= 1.005 + width and -2.5 <= y1 and y2 <= -2.5 + height
    assert terminals["P"][3] < terminals["N"][1]


@pytest.mark.parametrize("w", sorted(WIDTHS))
def test_resistor_poly_keeps_out_of_the_footprint_edge(w):
    resistor = PolyResistor(w, 5.0)
    script, _ = drawn(resistor)
    width, height = resistor.footprint
    poly = [rect for rect in script.rects if rect.layer in ("hrpoly", "hrpolyc")]
    gaps = [min(rect.x1, rect.y1, width - rect.x2, height - rect.y2) for rect in poly]
    assert min(gaps) == pytest.approx(KEEP_OUT)
    assert KEEP_OUT >= tech.RULES["poly.9"]


def test_resistor_terminals_are_metal1_over_the_heads():
    script, terminals = drawn(PolyResistor(0.35, 5.0))
    heads = {rect.net: rect for rect in script.rects if rect.layer == "hrpolyc"}
    metal = {rect.net: rect for rect in script.rects if rect.layer == "met1"}
    for net, box in terminals.items():
        assert (metal[net].x1, metal[net].y1, metal[net].x2, metal[net].y2) == box
        assert metal[net].overlap(heads[net]) == pytest.approx(heads[net].width * heads[net].height)


@pytest.mark.parametrize("l", [0.51, 5.0, 12.345])
def test_resistor_body_extracts_as_l(l):
    resistor = PolyResistor(0.35, l)
    script, _ = drawn(resistor)
    bodies = [rect for rect in script.rects if rect.layer == "hrpoly"]
    heads = sorted((rect for rect in script.rects if rect.layer == "hrpolyc"), key=lambda rect: rect.y1)
    assert len(bodies) == 1 and len(heads) == 2
    body = bodies[0]
    assert body.width == pytest.approx(0.35)
    assert (body.y1, body.y2) == (heads[0].y2, heads[1].y1)
    assert body.height + kit_length_offset(resistor.model) == pytest.approx(l)


@pytest.mark.parametrize("w", [0.34, 0.36, 0.5, 0.7])
def test_resistor_width_off_the_kit_fails(w):
    with pytest.raises(DeviceError, match=rf"^w {w} um is not one of the kit's widths"):
        PolyResistor(w, 5.0)


def test_resistor_off_grid_length_fails_to_draw():
    resistor = PolyResistor(0.35, 5.002)
    with pytest.raises(DeviceError, match="l 5.002 um is off the"):
        drawn(resistor)
    with pytest.raises(DeviceError, match="off the"):
        resistor.footprint


def test_dummy_resistor_has_both_heads_on_its_net():
    script = MagicScript("res")
    heads = PolyResistor(0.35, 5.0).draw_dummy(script, 0, 0, "VSSA")
    assert len(heads) == 2 and heads[0][3] < heads[1][1]
    assert {rect.net for rect in script.rects if rect.layer in ("hrpolyc", "met1")} == {"VSSA"}
    with pytest.raises(DeviceError, match="needs a net"):
        PolyResistor(0.35, 5.0).draw_dummy(script, 0, 0, "")


def test_resistor_too_short_to_draw_fails():
    assert PolyResistor(0.35, 0.51).footprint
    with pytest.raises(DeviceError, match="l 0.505 um leaves a body under 0.35"):
        drawn(PolyResistor(0.35, 0.505))


@pytest.mark.parametrize("p, n", [("P", "P"), ("", "N"), ("P", None)])
def test_resistor_needs_two_terminal_nets(p, n):
    with pytest.raises(DeviceError, match="two different terminal nets"):
        PolyResistor(0.35, 5.0).draw(MagicScript("res"), 0, 0, p, n)


def test_resistor_off_grid_corner_fails():
    with pytest.raises(DeviceError, match=r"corner \(0.002, 0\)"):
        drawn(PolyResistor(0.35, 5.0), 0.002, 0)
