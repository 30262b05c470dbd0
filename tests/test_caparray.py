# ============================================================================
# test_caparray.py: caparray placement, routing and parameter checks
# ============================================================================

from collections import defaultdict

import pytest

from drover import tech
from drover.caparray import ELEMENTS, CF_UNITS, PLACEMENT, build_array
from drover.magic import LayoutError
from drover.primitives.mim_array import MimArray, Site


@pytest.fixture(scope="module")
def array():
    return build_array()


@pytest.fixture(scope="module")
def script(array):
    return array.layout()


def centroid(places):
    places = list(places)
    return (sum(c for c, r in places) / len(places), sum(r for c, r in places) / len(places))


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def test_unit_counts(array):
    kinds = defaultdict(int)
    for site in array.sites.values():
        kinds[(site.kind, site.top)] += 1
    assert kinds[("dac", "TOPP")] == ELEMENTS
    assert kinds[("dac", "TOPN")] == ELEMENTS
    assert kinds[("cf", "SUMP")] == CF_UNITS
    assert kinds[("cf", "SUMN")] == CF_UNITS


def test_centroids_coincide(array):
    centre = ((array.columns - 1) / 2, (array.rows - 1) / 2)
    groups = defaultdict(list)
    for place, site in array.sites.items():
        groups[(site.kind, site.top)].append(place)
    for key in (("dac", "TOPP"), ("dac", "TOPN"), ("cf", "SUMP"), ("cf", "SUMN")):
        assert centroid(groups[key]) == pytest.approx(centre, abs=1e-12), key


def test_pairs_adjacent(array):
    where = {site.bottom: place for place, site in array.sites.items() if site.kind == "dac"}
    diagonal = 0
    for element in range(ELEMENTS):
        (cp, rp), (cn, rn) = where[f"BP{element}"], where[f"BN{element}"]
        assert max(abs(cp - cn), abs(rp - rn)) == 1, element
        diagonal += cp != cn and rp != rn
    assert diagonal == 1


def test_dummy_ring_complete(array, script):
    capm = {(r.x1, r.y1): r for r in script.rects if r.layer == "capm"}
    ring = 0
    for c in range(array.ring_columns):
        for r in range(array.ring_rows):
            shape = capm[array.origin(c, r)]
            if c in (0, array.ring_columns - 1) or r in (0, array.ring_rows - 1):
                ring += 1
                assert shape.net == "VSSA", (c, r)
    assert ring == 2 * array.ring_columns + 2 * array.rows
    assert len(capm) == array.ring_columns * array.ring_rows


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def element_tracks(script):
    return {r.net: r for r in script.rects
            if r.layer == "met2" and r.net[:2] in ("BP", "BN")}


def test_tracks_equal_length(script):
    tracks = [r for r in script.rects if r.layer == "met2"]
    lengths = {round(r.height, 3) for r in tracks}
    assert len(lengths) == 1
    assert len(element_tracks(script)) == 2 * ELEMENTS


# In PH2 each side's top-plate bus joins its summing node, so a track's
# coupling to either counts in its weight: the two are taken together.
SIDE = {"TOPP": "P", "SUMP": "P", "TOPN": "N", "SUMN": "N"}


def test_tracks_equal_overlap_and_crossings(script):
    buses = [r for r in script.rects if r.layer == "met5" and r.net in SIDE]
    seen = set()
    for net, track in element_tracks(script).items():
        crossings = {"P": 0, "N": 0}
        area = {"P": 0.0, "N": 0.0}
        for bus in buses:
            overlap = track.overlap(bus)
            if overlap > 0:
                crossings[SIDE[bus.net]] += 1
                area[SIDE[bus.net]] += overlap
        seen.add((crossings["P"], crossings["N"], round(area["P"], 4), round(area["N"], 4)))
    assert len(seen) == 1, seen
    (p_side, n_side, _, _), = seen
    assert p_side == n_side > 0


def test_every_column_has_one_bus_of_each_side_a_row(array):
    segments = array.bus_segments()
    for (row, index), pieces in segments.items():
        for column in range(array.columns):
            x, _ = array.origin(column + 1, 0)
            covering = [net for net, x1, x2 in pieces if x1 <= x and x + array.unit <= x2]
            assert len(covering) == 1, (row, index, column, covering)
        for (_, a1, a2), (_, b1, _) in zip(pieces, pieces[1:]):
            assert b1 - a2 >= tech.RULES["met5.2"] - 1e-9


def test_top_plates_and_feedback_plates_are_apart(array, script):
    top_nets = {r.net for r in script.rects if r.layer == "capm"}
    assert {"TOPP", "TOPN", "SUMP", "SUMN"} <= top_nets
    links = array.bus_links(array.bus_segments())
    jumpers = [net for net, _, _, _, _, _ in links if net in ("SUMP", "SUMN")]
    assert sorted(jumpers) == ["SUMN", "SUMN", "SUMP", "SUMP"]


def test_every_dac_unit_has_one_line_of_each_side_beside_it(array):
    links = array.bus_links(array.bus_segments())
    lines = {round(x, 3): (net, y1, y2) for net, x, y1, y2, _, _ in links if net in ("TOPP", "TOPN")}
    for (c, r), site in array.sites.items():
        if site.kind != "dac":
            continue
        x, y = array.origin(c + 1, r + 1)
        beside = []
        for gap in (c, c + 1):
            net, y1, y2 = lines[round(array.gap_x(gap), 3)]
            assert y1 <= y - 1.0 + 1e-9 and y + array.unit + 1.0 <= y2 + 1e-9, (c, r, gap)
            beside.append(net)
        assert sorted(beside) == ["TOPN", "TOPP"], (c, r)


def test_met4_links_short_nothing(script):
    from drover.primitives.floor import find_shorts
    assert find_shorts(script, layers=("met4", "met5")) == []


def test_cut_off_summing_run_with_nowhere_to_go_fails():
    sites = {(0, 0): Site("TOPP", "BP0", 0, "dac"), (1, 0): Site("TOPN", "BN0", 0, "dac"),
             (2, 0): Site("SUMP", "OUTP", 0, "cf")}
    array = MimArray("a", 3, 1, sites, tops=("TOPP", "TOPN"))
    with pytest.raises(LayoutError, match="reaches neither"):
        array.bus_links(array.bus_segments())


def test_top_buses_come_in_pairs():
    with pytest.raises(LayoutError, match="tops names"):
        MimArray("a", 1, 1, small_sites(), tops=("TOPP",))


def test_each_element_on_its_own_track(array, script):
    vias = [r for r in script.rects if r.layer == "via2" and r.net[:2] in ("BP", "BN")]
    assert sorted(v.net for v in vias) == sorted(element_tracks(script))
    for via in vias:
        track = element_tracks(script)[via.net]
        assert track.x1 <= via.x1 and via.x2 <= track.x2


def test_ports_labelled_once(script):
    names = [label.text for label in script.labels]
    assert len(names) == len(set(names)) == 2 * ELEMENTS + 7


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def small_sites(columns=1, rows=1):
    return {(c, r): Site("SUMP", f"BP{c}", 0, "dac") for c in range(columns) for r in range(rows)}


def test_refuses_unit_under_capm_width():
    limit = tech.RULES["capm.1"]
    with pytest.raises(LayoutError, match="unit"):
        MimArray("a", 1, 1, small_sites(), unit=limit - 0.005)
    MimArray("a", 1, 1, small_sites(), unit=10.0)
    with pytest.raises(LayoutError, match="unit"):
        build_array(unit=0.5)


@pytest.mark.parametrize("name, value", [
    ("columns", -1), ("columns", 0), ("rows", 2.5), ("tracks", -3), ("tracks", 1.5),
])
def test_refuses_bad_counts(name, value):
    arguments = {"columns": 1, "rows": 1, "tracks": 5}
    arguments[name] = value
    with pytest.raises(LayoutError, match=name):
        MimArray("a", arguments["columns"], arguments["rows"], small_sites(), tracks=arguments["tracks"])


def test_refuses_track_out_of_range():
    sites = {(0, 0): Site("SUMP", "BP0", 5, "dac")}
    with pytest.raises(LayoutError, match="track"):
        MimArray("a", 1, 1, sites, tracks=5)


def test_refuses_gap_in_sites():
    with pytest.raises(LayoutError, match="missing"):
        MimArray("a", 2, 1, small_sites(1, 1))


def test_refuses_unknown_token():
    with pytest.raises(LayoutError, match="P15"):
        build_array(PLACEMENT.replace("P14", "P15"))
