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


def side_centre(array, side):
    columns = array.side_columns(side)
    return ((columns[0] + columns[-1]) / 2, (array.rows - 1) / 2)


def test_centroids_coincide_on_each_side(array):
    groups = defaultdict(list)
    for place, site in array.sites.items():
        groups[(site.kind, site.top)].append(place)
    for side, keys in ((0, (("dac", "TOPP"), ("cf", "SUMP"))), (1, (("dac", "TOPN"), ("cf", "SUMN")))):
        for key in keys:
            assert centroid(groups[key]) == pytest.approx(side_centre(array, side), abs=1e-12), key


def test_sides_mirror_about_the_seam(array):
    where = {site.bottom: place for place, site in array.sites.items() if site.kind == "dac"}
    for element in range(ELEMENTS):
        (cp, rp), (cn, rn) = where[f"BP{element}"], where[f"BN{element}"]
        assert (cn, rn) == (2 * array.seam - cp, rp), element
    for (c, r), site in array.sites.items():
        twin = array.sites[(2 * array.seam - c, r)]
        assert (site.kind, array.bus_index(site.top)) == (twin.kind, array.bus_index(twin.top)), (c, r)


def test_seam_and_sides_apart(array):
    assert {array.sites[(array.seam, r)].top for r in range(array.rows)} == {"VSSA"}
    sides = {"TOPP": 0, "SUMP": 0, "TOPN": 1, "SUMN": 1}
    for (c, r), site in array.sites.items():
        if site.top in sides:
            assert array.side_of(c) == sides[site.top], (c, r)


def unit_neighbours(array, c, r):
    """Kinds of the four units beside one active unit; the ring counts as a dummy."""
    found = []
    for dc, dr in ((-1, 0), (1, 0), (0, -1), (0, 1)):
        site = array.sites.get((c + dc, r + dr))
        found.append("dummy" if site is None else (site.kind, site.top))
    return found


def test_every_dac_unit_has_only_its_own_side_beside_it(array):
    other = {"TOPP": ("TOPN", "SUMN"), "TOPN": ("TOPP", "SUMP")}
    for (c, r), site in array.sites.items():
        if site.kind != "dac":
            continue
        beside = unit_neighbours(array, c, r)
        assert not any(entry != "dummy" and entry[1] in other[site.top] for entry in beside), (c, r)


def test_element_twins_have_alike_neighbourhoods(array):
    where = {site.bottom: place for place, site in array.sites.items() if site.kind == "dac"}
    rename = {"TOPN": "TOP", "TOPP": "TOP", "SUMN": "SUM", "SUMP": "SUM"}

    def kinds(place):
        found = unit_neighbours(array, *place)
        # the N side is the mirror, so its left and right swap
        return sorted(("dummy", "") if entry == "dummy" else (entry[0], rename[entry[1]]) for entry in found)

    for element in range(ELEMENTS):
        assert kinds(where[f"BP{element}"]) == kinds(where[f"BN{element}"]), element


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
        own, other = net[1], "N" if net[1] == "P" else "P"
        assert crossings[other] == 0, net
        seen.add((crossings[own], round(area[own], 4)))
    assert len(seen) == 1, seen
    (count, _), = seen
    assert count > 0


def test_every_column_carries_its_own_buses(array):
    segments = array.bus_segments()
    dac_rows = {r for (c, r), site in array.sites.items() if site.kind == "dac"}
    for (row, index), pieces in segments.items():
        for column in range(array.columns):
            x, _ = array.origin(column + 1, 0)
            covering = [net for net, x1, x2 in pieces if x1 <= x and x + array.unit <= x2]
            if column == array.seam:
                assert covering == [], (row, index)
                continue
            side = array.side_of(column)
            expected = array.summing[side] if index == 0 else array.tops[side]
            assert covering == [expected], (row, index, column, covering)
        for (_, a1, a2), (_, b1, _) in zip(pieces, pieces[1:]):
            assert b1 - a2 >= tech.RULES["met5.2"] - 1e-9
    assert {row for row, index in segments if index == 1} == dac_rows
    assert {row for row, index in segments if index == 0} == set(range(array.rows))


def test_no_summing_jumpers(array):
    links = array.bus_links(array.bus_segments())
    assert [net for net, *_ in links if net in ("SUMP", "SUMN")] == []


def test_every_dac_unit_has_a_line_of_its_own_side_on_either_hand(array):
    links = array.bus_links(array.bus_segments())
    lines = {round(x, 3): (net, y1, y2) for net, x, y1, y2, _, _ in links if net in ("TOPP", "TOPN")}
    for (c, r), site in array.sites.items():
        if site.kind != "dac":
            continue
        x, y = array.origin(c + 1, r + 1)
        for gap in (c, c + 1):
            net, y1, y2 = lines[round(array.gap_x(gap), 3)]
            assert y1 <= y - 1.0 + 1e-9 and y + array.unit + 1.0 <= y2 + 1e-9, (c, r, gap)
            assert net == site.top, (c, r, gap)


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


def test_refuses_a_unit_on_the_wrong_side_of_the_seam():
    rows = PLACEMENT.strip().splitlines()
    rows[1] = rows[1].replace("p   p   S   n", "p   n   S   n", 1)
    with pytest.raises(LayoutError, match="wrong side"):
        build_array("\n".join(rows))


def test_refuses_a_placement_without_one_seam():
    with pytest.raises(LayoutError, match="0 seam columns"):
        build_array(PLACEMENT.replace("S", "X"))
    with pytest.raises(LayoutError, match="not an inner column"):
        MimArray("a", 2, 1, {(0, 0): Site("VSSA", "VSSA", 0, "dummy"), (1, 0): Site("SUMN", "OUTN", 1, "cf")},
                 seam=0)
