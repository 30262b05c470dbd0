# ============================================================================
# test_switch_column.py: reference-select gates and the element column
# ============================================================================

import re
from io import StringIO

import hdl21 as h
import pytest

from drover import switch_column, tech
from drover.integrator import Integrator
from drover.magic import MagicScript
from drover.primitives.floor import find_shorts
from drover.primitives.gates import Gate2
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.guard_ring import GuardRing
from drover.primitives.mos import DeviceError
from drover.primitives.stack import RISER_GAP, RISER_PITCH, Riser, Tap, bridge, place_risers
from drover.switch_column import (BOTTOM_BUSES, COLUMN_PITCH, EDGE, LOCAL, PORTS, TOP_BUSES, WELL_EDGE,
                                  ColumnLayout, ElementColumn)
from drover.testcells import CELLS

ELEMENT = ("in_p", "in_n", "nand", "nor", "inv_hi", "inv_lo", "ref_p_hi", "ref_p_lo", "ref_n_hi", "ref_n_lo")
CLOCKS  = ("ph1d_n", "ph1d_p", "ph2d_n", "ph2d_p")


@pytest.fixture(scope="module")
def column():
    return ElementColumn().layout()


def netlist(module):
    stream = StringIO()
    h.netlist(module, stream, fmt="spice")
    return re.sub(r"\n\+", " ", stream.getvalue())


def subcircuits(text):
    """name -> (ports, {instance: (nodes, cell)}) of every subcircuit."""
    found = {}
    for name, ports, body in re.findall(r"^\.SUBCKT (\S+)(.*?)\n(.*?)^\.ENDS", text, re.M | re.S):
        instances = {}
        for line in body.splitlines():
            words = line.split()
            if words and words[0].startswith("x"):
                fields = [word for word in words[1:] if "=" not in word]
                instances[words[0][1:]] = (tuple(fields[:-1]), fields[-1])
        found[name] = (ports.split(), instances)
    return found


def element_of(text, cell, index=""):
    """The element's instances with its nets under the column's names."""
    _, instances = subcircuits(text)[cell]
    names = {f"{base}{index}": base for base in ELEMENT}
    renames = {f"{net}{index}": net for net in LOCAL} if index != "" else {}
    if index != "":
        renames |= {f"bp{index}": "BP", f"bn{index}": "BN", f"D{index}": "D"}
    found = {}
    for name, (nodes, model) in instances.items():
        if name in names:
            found[names[name]] = (tuple(renames.get(node, node) for node in nodes), model)
    return found


def differences(column_text, integrator_text, index):
    column = element_of(column_text, "element_column")
    element = element_of(integrator_text, "integrator", index)
    return sorted(name for name in set(column) | set(element) if column.get(name) != element.get(name))


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def texts():
    return netlist(ElementColumn().schematic()), netlist(Integrator().schematic())


def test_column_ports():
    module = ElementColumn().schematic()
    assert module.name == "element_column"
    assert list(module.ports) == list(PORTS)


@pytest.mark.parametrize("index", [0, 7, 14])
def test_column_devices_equal_the_integrators_element(texts, index):
    column_text, integrator_text = texts
    assert len(element_of(column_text, "element_column")) == len(ELEMENT)
    assert len(element_of(integrator_text, "integrator", index)) == len(ELEMENT)
    assert differences(column_text, integrator_text, index) == []


def test_one_changed_connection_is_found(texts):
    column_text, integrator_text = texts
    pattern = r"^(xref_p_hi\s+VREFP\s+BP)\s+hi_b"
    assert re.search(pattern, column_text, re.M)
    changed = re.sub(pattern, r"\1 lo_b", column_text, flags=re.M)
    assert differences(changed, integrator_text, 3) == ["ref_p_hi"]


def test_one_missing_device_is_found(texts):
    column_text, integrator_text = texts
    changed = re.sub(r"^xinv_lo\s.*$", "", column_text, flags=re.M)
    assert differences(changed, integrator_text, 0) == ["inv_lo"]


def test_column_subcircuits_are_the_integrators(texts):
    column_text, integrator_text = texts
    column, whole = subcircuits(column_text), subcircuits(integrator_text)
    used = {model for _, model in element_of(column_text, "element_column").values()}
    assert len(used) == 6
    for name in used:
        assert column[name] == whole[name], name


# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["nand_test", "nor_test"])
def test_gate_units_sit_in_rings_of_their_rail(name):
    cell = CELLS[name]()
    script, drawn, ring_of = cell.layout()
    assert ring_of == {"nmos": "VSSA", "pmos": "VDDA"}
    kinds = {ring.net: ring.kind for ring in drawn.rings}
    assert kinds == {"VSSA": "p", "VDDA": "n"}
    assert sorted(label.text for label in script.labels) == sorted(cell.ports)
    assert all(label.port for label in script.labels)
    assert find_shorts(script) == []


def test_gate_inputs_and_output_join_both_units():
    script, drawn, _ = Gate2("g", "nor").layout()
    lower, upper = drawn.units
    for riser in drawn.risers:
        ys = sorted(tap.y for tap in riser.taps)
        assert ys[0] in lower.block.tracks.values() and ys[-1] in upper.block.tracks.values()
        assert lower.block.tracks[riser.net] == ys[0] and upper.block.tracks[riser.net] == ys[-1]


def test_gate_kind_is_checked():
    with pytest.raises(DeviceError, match="nand or nor"):
        Gate2("g", "xor")


# ---------------------------------------------------------------------------
# Risers
# ---------------------------------------------------------------------------

def riser(name, y1, y2, x1, x2):
    return Riser(name, [Tap(y1, x1, x2), Tap(y2, x1, x2)], name=name)


def test_risers_a_pitch_apart_fit():
    first, second = riser("a", 0, 5, 0.0, 0.0), riser("b", 1, 4, 0.0, RISER_PITCH)
    place_risers([first, second], (0.0, 5.0))
    assert (first.x, second.x) == (0.0, RISER_PITCH)


def test_risers_closer_than_a_pitch_fail():
    first, second = riser("a", 0, 5, 0.0, 0.0), riser("b", 1, 4, 0.0, RISER_PITCH - 0.01)
    with pytest.raises(DeviceError, match="no lanes"):
        place_risers([first, second], (0.0, 5.0))


def test_risers_share_a_lane_a_gap_apart_in_y():
    # the met3 ends lie RISER_GAP apart, and one step less fails
    low = riser("a", 0, 2, 0.0, 0.0)
    high = riser("b", 2 + 0.42 + RISER_GAP, 5, 0.0, 0.0)
    place_risers([low, high], (0.0, 5.0))
    assert low.x == high.x == 0.0
    low = riser("a", 0, 2, 0.0, 0.0)
    high = riser("b", 2 + 0.42 + RISER_GAP - 0.005, 5, 0.0, 0.0)
    with pytest.raises(DeviceError, match="no lanes"):
        place_risers([low, high], (0.0, 5.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_narrow_risers_get_their_lane_in_either_order(reverse):
    wide, narrow = riser("wide", 0, 5, 0.0, 3.0), riser("narrow", 0, 5, 0.0, 0.0)
    risers = [wide, narrow][::-1] if reverse else [wide, narrow]
    place_risers(risers, (0.0, 5.0))
    assert narrow.x == 0.0 and wide.x >= RISER_PITCH


def test_riser_needs_a_tap_and_a_lane():
    with pytest.raises(DeviceError, match="no tap"):
        Riser("a", [])
    with pytest.raises(DeviceError, match="no lane"):
        place_risers([riser("a", 0, 5, 6.0, 7.0)], (0.0, 5.0))


# ---------------------------------------------------------------------------
# Column layout
# ---------------------------------------------------------------------------

def test_buses_run_from_edge_to_edge(column):
    script, drawn, _ = column
    assert drawn.width == COLUMN_PITCH
    assert set(drawn.buses) == {net for net, _ in BOTTOM_BUSES + TOP_BUSES}
    assert set(drawn.buses) == set(PORTS) - {"BP", "BN", "D"}
    for net, (y1, y2) in drawn.buses.items():
        metal = [r for r in script.rects if r.layer == "met3" and r.net == net and r.y1 == y1 and r.y2 == y2]
        assert any(r.x1 == 0.0 and r.x2 == drawn.width for r in metal), net
        assert y2 - y1 >= (0.5 if net in CLOCKS else 1.0)


def test_clock_buses_lie_along_the_bottom(column):
    script, drawn, _ = column
    clocks = max(drawn.buses[net][1] for net in CLOCKS)
    others = min(y1 for net, (y1, _) in drawn.buses.items() if net not in CLOCKS)
    assert clocks < others
    devices = [r for r in script.rects if r.layer in ("ndiff", "pdiff", "ptap", "ntap")]
    assert clocks < min(r.y1 for r in devices)


def test_only_buses_come_near_the_side_edges(column):
    script, drawn, _ = column
    for r in script.rects:
        if r.layer == "met3" and r.net in drawn.buses and (r.x1, r.x2) == (0.0, drawn.width):
            continue
        margin = WELL_EDGE if r.layer == "nwell" else EDGE
        assert margin <= r.x1 and r.x2 <= drawn.width - margin, r
    assert 2 * WELL_EDGE >= tech.RULES["nwell.2a"]
    assert 2 * EDGE >= max(tech.RULES[rule] for rule in ("difftap.3", "met1.2", "met2.2", "li.3", "poly.2"))


@pytest.mark.parametrize("layer, margin", [("met1", EDGE), ("nwell", WELL_EDGE)])
def test_a_shape_just_inside_an_edge_margin_fails(layer, margin):
    _, drawn, _ = ElementColumn().layout()
    drawn.script.rect(layer, margin, 30.0, 2.0, 31.0)
    drawn.check_edges()
    drawn.script.rect(layer, 5.0, 30.0, drawn.width - margin + 0.005, 31.0)
    with pytest.raises(DeviceError, match="cell edge"):
        drawn.check_edges()


def test_pins_leave_at_their_edges(column):
    script, drawn, _ = column
    assert set(drawn.pins) == {"BP", "BN", "D"}
    for net, pin in drawn.pins.items():
        assert pin.layer == "met2" and pin.net == net
        assert EDGE <= pin.x1 < pin.x2 <= drawn.width - EDGE
    assert drawn.pins["BP"].y2 == drawn.pins["BN"].y2 == drawn.height
    assert drawn.pins["D"].y1 == 0.0
    top = max(y2 for _, y2 in drawn.buses.values())
    assert drawn.height > top
    assert drawn.pins["D"].y2 > max(drawn.buses[net][1] for net in CLOCKS)
    labels = {label.text: label for label in script.labels}
    assert set(labels) == set(PORTS)
    for net, pin in drawn.pins.items():
        box = labels[net].rect
        assert labels[net].layer == "met2"
        assert pin.x1 <= box.x1 < box.x2 <= pin.x2 and pin.y1 <= box.y1 < box.y2 <= pin.y2


def test_every_group_lies_in_a_ring_of_its_rail(column):
    _, drawn, ring_of = column
    groups = drawn.group_boxes()
    assert set(groups) == set(ring_of) and len(groups) == 16
    for group, boxes in groups.items():
        kind = {"VSSA": "p", "VDDA": "n"}[ring_of[group]]
        holders = [ring for ring in drawn.rings if ring.kind == kind and ring.net == ring_of[group]
                   and all(ring.x1 < x1 < x2 < ring.x2 and ring.y1 < y1 < y2 < ring.y2 for x1, y1, x2, y2 in boxes)]
        assert len(holders) == 1, group
    assert {ring_of[group] for group in groups if "nmos" in group or group in ("ref_p_lo", "ref_n_hi")} == {"VSSA"}


def test_no_metal5_and_no_metal4(column):
    script, _, _ = column
    assert not [r for r in script.rects if r.layer in ("met4", "met5", "via3", "via4")]


def test_metal3_pieces_keep_their_least_area(column):
    script, _, _ = column
    for r in script.rects:
        if r.layer == "met3":
            assert r.width * r.height >= 0.24 - 1e-9, r


def test_two_columns_at_the_pitch_have_no_shorts():
    script, row, _ = CELLS["select_row_test"]().layout()
    assert find_shorts(script) == []
    width = COLUMN_PITCH
    left = [r for r in script.rects if r.x2 <= width and r.layer != "met3"]
    right = [r for r in script.rects if r.x1 >= width and r.layer != "met3"]
    assert len(left) + len(right) == len([r for r in script.rects if r.layer != "met3"])
    assert min(r.x1 for r in right) - max(r.x2 for r in left) >= 2 * EDGE
    wells = [r for r in script.rects if r.layer == "nwell"]
    assert (min(r.x1 for r in wells if r.x1 >= width) - max(r.x2 for r in wells if r.x2 <= width)
            >= tech.RULES["nwell.2a"])
    labels = sorted(label.text for label in script.labels)
    assert labels == sorted(CELLS["select_row_test"]().ports)


def test_overlapping_columns_show_shorts():
    script = MagicScript("overlap")
    first, _, _ = ElementColumn().layout("first", labelled=())
    nets = {net: f"{net}1" for net in ("BP", "BN", "D") + LOCAL}
    second, _, _ = ElementColumn().layout("second", nets, labelled=())
    script.place(first)
    script.place(second, dx=COLUMN_PITCH / 2)
    assert find_shorts(script)


@pytest.mark.parametrize("pitch, fits", [(11.42, True), (11.415, False)])
def test_the_widest_row_sets_the_least_pitch(monkeypatch, pitch, fits):
    monkeypatch.setattr(switch_column, "COLUMN_PITCH", pitch)
    drawn = ColumnLayout(ElementColumn(), "narrow", {net: net for net in PORTS + LOCAL}, set())
    rows = drawn.rows(drawn.make_units())
    if fits:
        drawn.arrange(rows, 10.0)
    else:
        with pytest.raises(DeviceError, match="0.005 um too wide"):
            drawn.arrange(rows, 10.0)


def test_bridges_join_only_facing_rings_of_one_net():
    script = MagicScript("bridges")
    left, right = GuardRing("p", "VSSA", 0, 0, 2, 2), GuardRing("p", "VSSA", 3, 0, 5, 2)
    bridge(script, left, right)
    assert script.rects[-1].x1 == left.outer[2] - RING_WIDTH and script.rects[-1].x2 == right.outer[0] + RING_WIDTH
    with pytest.raises(DeviceError, match="rings of VSSA and VDDA"):
        bridge(script, left, GuardRing("n", "VDDA", 3, 0, 5, 2))
    with pytest.raises(DeviceError, match="do not face"):
        bridge(script, right, left)
    with pytest.raises(DeviceError, match="do not face"):
        bridge(script, left, GuardRing("p", "VSSA", 3, 5, 5, 7))
