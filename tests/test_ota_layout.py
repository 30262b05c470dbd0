# ============================================================================
# test_ota_layout.py: OTA generator, its row builders and the trunks
# ============================================================================

import re
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from drover.magic import MagicScript
from drover.ota import PORTS, Ota, OtaLayout
from drover.primitives.cascode_mirror import Branch, CascodeMirror, aligned_mirror_rows
from drover.primitives.floor import Floor, find_shorts
from drover.primitives.mos import ISLAND_SPACE, DeviceError, island_rows, source_row
from drover.primitives.wiring import estimate
from drover.prelayout import CompareError, bench_deck, parse_figures, run

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------------------
# Row builders
# ---------------------------------------------------------------------------

def fingers(row):
    return Counter(gate.device for gate in row.gates if gate.device)


def test_source_row_gives_two_fingers_a_drain():
    row = source_row("nfet_01v8", 5.0, 1.0, ["t", "t", "x"], "VSSA", "IB")
    assert fingers(row) == {"m_t": 4, "m_x": 2}
    for index, net in enumerate(row.regions):
        if net != "VSSA":
            assert row.gates[index - 1].device == row.gates[index].device == "m_" + net
    dummies = [gate for gate in row.gates if not gate.device]
    assert len(dummies) == 2 and all(gate.net == "VSSA" and gate.level == 1 for gate in dummies)


def test_source_row_end_nets_take_one_finger_and_no_dummy():
    row = source_row("nfet_01v8", 5.0, 1.0, ["a", "a", "t", "b", "b"], "VSSA", "IB", ends=("a", "b"))
    assert fingers(row) == {"m_a": 5, "m_t": 2, "m_b": 5}
    assert row.regions[0] == "a" and row.regions[-1] == "b"
    assert all(gate.device for gate in row.gates)


def test_island_rows_keep_sources_outside_and_space_islands():
    rows = island_rows("nfet_01v8", 5.0, 0.5, [("s1", "d1", 4, "g", "top", "m1"), ("s2", "d2", 2, "g", "top", "m2")])
    assert rows[0].regions == ["s1", "d1", "s1", "d1", "s1"]
    assert rows[1].x == pytest.approx(rows[0].x + rows[0].width + ISLAND_SPACE)


def test_island_of_odd_fingers_fails():
    with pytest.raises(DeviceError, match="pairs"):
        island_rows("nfet_01v8", 5.0, 0.5, [("s", "d", 3, "g", "top", "m1")])


# ---------------------------------------------------------------------------
# Cascode islands over the mirror
# ---------------------------------------------------------------------------

def mirror(cascode=8, outputs=12, length=0.5):
    return CascodeMirror("probe", "pfet_01v8", 5.0, 0.5, length,
                         (Branch("A", outputs, cascode), Branch("B", outputs, cascode), Branch("R", 2, 4, diode=True)))


def test_island_sources_fall_on_rail_regions():
    lower, islands = aligned_mirror_rows(mirror(), "VDDA", "R", "C", gap=4.0)
    rails = [lower.region_center(i) for i, net in enumerate(lower.regions) if net == "VDDA"]
    drains = [lower.region_center(i) for i, net in enumerate(lower.regions) if net != "VDDA"]
    for island in islands:
        for index, net in enumerate(island.regions):
            if net.endswith("_mid"):
                x = island.region_center(index)
                assert min(abs(x - rail) for rail in rails) < 1e-6
                assert min(abs(x - drain) for drain in drains) >= 0.7


def test_cascode_fingers_not_in_fours_fail():
    with pytest.raises(DeviceError, match="islands of 4"):
        aligned_mirror_rows(mirror(cascode=6), "VDDA", "R", "C")


def test_too_many_islands_fail():
    with pytest.raises(DeviceError, match="do not fit"):
        aligned_mirror_rows(mirror(cascode=16, outputs=4), "VDDA", "R", "C")


def test_cascode_of_another_length_fails():
    with pytest.raises(DeviceError, match="lengths must match"):
        aligned_mirror_rows(mirror(length=1.0), "VDDA", "R", "C")


# ---------------------------------------------------------------------------
# Generator self-check and trunks
# ---------------------------------------------------------------------------

def script_with(*rects):
    script = MagicScript("probe")
    for layer, x1, y1, x2, y2, net in rects:
        script.rect(layer, x1, y1, x2, y2, net)
    return script


def test_overlap_of_two_nets_is_a_short():
    shorts = find_shorts(script_with(("met1", 0, 0, 1, 1, "A"), ("met1", 0.5, 0.5, 2, 2, "B")))
    assert [(layer, a.net, b.net) for layer, a, b in shorts] == [("met1", "A", "B")]


def test_touching_edges_are_a_short_in_both_orders():
    for first, second in (("A", "B"), ("B", "A")):
        shorts = find_shorts(script_with(("met2", 0, 0, 1, 1, first), ("met2", 1, 0, 2, 1, second)))
        assert len(shorts) == 1


def test_one_net_other_layers_and_gaps_are_no_short():
    script = script_with(("met1", 0, 0, 1, 1, "A"), ("met1", 0.5, 0, 2, 1, "A"),
                         ("met2", 0, 0, 1, 1, "B"), ("met1", 1.2, 2, 3, 3, "C"), ("via1", 0, 0, 0.26, 0.26, ""))
    assert find_shorts(script) == []


def test_a_net_takes_one_trunk():
    floor = Floor(MagicScript("probe"))
    with pytest.raises(DeviceError, match="two trunks"):
        floor.assign(["A", "B"], ["B"])


def test_a_trunk_must_join_two_points():
    floor = Floor(script_with(("met1", 0, 0, 1, 1, "A")))
    floor.assign(["A"], [])
    floor.place_trunks()
    floor.via2("A", floor.trunks["A"], 0.5)
    with pytest.raises(DeviceError, match="joins only 1"):
        floor.draw_trunks()


def test_channels_lie_at_equal_distances_from_the_axis():
    floor = Floor(script_with(("met1", -3, 0, 1, 1, "A")))
    floor.assign(["P"], ["N"])
    floor.place_trunks()
    assert floor.trunks["P"] == pytest.approx(-floor.trunks["N"])


# ---------------------------------------------------------------------------
# The OTA
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ota_layout():
    layout = OtaLayout(Ota())
    return layout, layout.build()


@pytest.fixture(scope="module")
def ota_wiring(ota_layout):
    _, script = ota_layout
    return estimate(script)


def test_every_pin_is_labelled_once(ota_layout):
    _, script = ota_layout
    assert sorted(label.text for label in script.labels) == sorted(PORTS)


def test_every_block_has_a_ring_of_its_well(ota_layout):
    layout, _ = ota_layout
    groups = layout.groups()
    assert {name: entry["net"] for name, entry in groups.items()} == {
        "sinks1": "VSSA", "sinks2": "VSSA", "sinks3": "VSSA", "sinks4": "VSSA", "sense": "VSSA",
        "input_pair": "VSSA", "ncas": "VSSA", "loads1": "VDDA", "loads2": "VDDA", "pbias": "VDDA"}


def test_drawn_fingers_match_the_schematic(ota_layout):
    layout, _ = ota_layout
    ota = layout.ota
    drawn = defaultdict(int)
    for blocks, _ in layout.bands:
        for block in blocks:
            for row, _ in block.rows:
                for gate in row.gates:
                    if gate.device:
                        drawn[(block.cell, gate.device)] += 1
    pair = ota.pair.fingers
    assert drawn[("input_pair", "m1")] == drawn[("input_pair", "m2")] == pair
    assert drawn[("ncas", "ncas_p")] == drawn[("ncas", "ncas_n")] == ota.ncas.fingers
    tail = sum(count for (block, device), count in drawn.items() if device == "m_tail")
    assert tail == ota.tail.fingers
    load = sum(count for (block, device), count in drawn.items() if device == "m_OUTP")
    assert load == 2 * ota.loads.branches[0].fingers


# The halves differ by their pad columns and the order of shared tracks,
# which the estimate puts at 2 to 4 % on these nets.
SYMMETRY = 0.05


@pytest.mark.parametrize("first, second", [("OUTP", "OUTN"), ("SUMP", "SUMN"), ("d1p", "d1n"),
                                           ("sa1", "sb1"), ("sa2", "sb2")])
def test_halves_carry_equal_wiring(ota_wiring, first, second):
    assert ota_wiring[first] == pytest.approx(ota_wiring[second], rel=SYMMETRY)


# ---------------------------------------------------------------------------
# Estimated wiring against Magic's extraction
# ---------------------------------------------------------------------------

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}

# Nets of the top level that the comparison covers, and the tolerance. The
# pair's gate nets are short, so their fringe terms weigh most, and the
# estimate read 22 to 28 % high on them; IBIAS, whose gate bars run through
# all four sink rows, read 17 % low.
COMPARED = {"OUTP": 0.10, "OUTN": 0.10, "d1p": 0.10, "d1n": 0.10, "tail": 0.10, "vcmfb": 0.10,
            "vbp2": 0.10, "vbn2": 0.10, "xcmfb": 0.10, "SUMP": 0.30, "SUMN": 0.30, "IBIAS": 0.25}


def extracted_wiring(path):
    totals = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Cc":
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[fF]?", tokens[3])
        if not match:
            raise AssertionError(f"unread capacitor line: {line}")
        farads = float(match.group(1)) * UNITS[match.group(2).lower()]
        for net in tokens[1:3]:
            totals[net] += farads
    return totals


@pytest.fixture(scope="module")
def magic_wiring(ota_extracted):
    return extracted_wiring(ota_extracted)


def test_estimate_follows_magic(ota_wiring, magic_wiring):
    for net, tolerance in COMPARED.items():
        assert ota_wiring[net] == pytest.approx(magic_wiring[net], rel=tolerance, abs=0), net


# ---------------------------------------------------------------------------
# Bench runner of the comparison before and after layout
# ---------------------------------------------------------------------------

def test_figures_take_the_last_printed_value():
    log = "dc_gain_db = 6.0e+01\nugb_mhz = 2.2e+02\ndc_gain_db = 6.1e+01\n"
    assert parse_figures(log, ("dc_gain_db", "ugb_mhz")) == {"dc_gain_db": 61.0, "ugb_mhz": 220.0}


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(CompareError, match="no ugb_mhz"):
        parse_figures("dc_gain_db = 60\n", ("dc_gain_db", "ugb_mhz"))
    with pytest.raises(CompareError, match="no dc_gain_db"):
        parse_figures("dc_gain_db = sixty\n", ("dc_gain_db",))


def test_deck_keeps_the_title_and_sets_the_supply(tmp_path):
    from drover.gmid import corners
    bench = tmp_path / "bench.sp"
    bench.write_text("probe title\nxdut a b ota\n.end\n")
    deck = bench_deck(tmp_path / "ota.spice", corners()["ss"], bench).splitlines()
    assert deck[0] == "probe title"
    assert ".param vdd=1.62" in deck
    assert deck.index(f".include {(tmp_path / 'ota.spice').resolve()}") < deck.index("xdut a b ota")


def test_missing_netlist_and_unknown_corner_fail(tmp_path):
    with pytest.raises(CompareError, match="no netlist"):
        run(tmp_path / "none.spice", "tt", tmp_path)
    with pytest.raises(CompareError, match="no corner nokit"):
        run(tmp_path / "none.spice", "nokit", tmp_path)


# ---------------------------------------------------------------------------
# Inline gate join of a diode
# ---------------------------------------------------------------------------

def diode_block(drain):
    from drover.primitives.block import Block, tracks_above
    from drover.primitives.mos import Gate, MosRow
    block = Block("probe", (), pad_side={"D": "inline"})
    row = block.add_row(MosRow("nfet_01v8", 1.2, 1.0, ["S", drain], [Gate("D", "m1", "top")]), "probe")
    for net, y in tracks_above(row, ["S", drain]).items():
        block.add_track(net, y)
    return block


def test_diode_bar_joins_its_drain_without_a_pad():
    block = diode_block("D")
    script = MagicScript("probe")
    block.draw(script)
    assert block.pads == []
    assert find_shorts(script) == []
    joins = [r for r in script.rects if r.layer == "li" and r.net == "D"]
    row = block.rows[0][0]
    assert any(r.y1 <= row.y + row.w / 2 and r.y2 > row.top for r in joins)


def test_inline_bar_with_no_region_of_its_net_fails():
    with pytest.raises(DeviceError, match="no region of its own net"):
        diode_block("X").draw(MagicScript("probe"))
