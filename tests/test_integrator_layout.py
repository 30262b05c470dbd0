# ============================================================================
# test_integrator_layout.py: integrator floorplan and simulation netlist
# ============================================================================

import os
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from drover import simnet
from drover.integrator import (BAND, ELEMENTS, LANDING, PORTS, STACK, SWITCH_X, TOP_EXIT, Integrator,
                               IntegratorLayout)

BUILD = ROOT / "build"
GDS = BUILD / "gds" / "integrator.gds"
SCHEMATIC = BUILD / "spice" / "integrator.spice"
NETLIST = BUILD / "sim" / "integrator.spice"
LUMPED = BUILD / "sim" / "integrator_lumped.spice"
FULL = BUILD / "sim" / "integrator_full.spice"

PHASES = ("ph1_n", "ph1_p", "ph1d_n", "ph1d_p", "ph2_n", "ph2_p", "ph2d_n", "ph2d_p")
NETWORKED = PHASES + ("VREFP", "VREFN")
PROBED = ("topp", "topn") + tuple(f"b{side}{i}" for side in "pn" for i in range(ELEMENTS)) + PHASES


@pytest.fixture(scope="module")
def layout():
    drawn = IntegratorLayout(Integrator())
    drawn.build()
    return drawn


@pytest.fixture(scope="module")
def netlist():
    for path in (GDS, SCHEMATIC, NETLIST, LUMPED):
        assert path.is_file(), f"{path} is missing: run make layout sim"
    return simnet.read_flat_file(NETLIST)


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

def test_ports_are_the_schematics_in_order(layout):
    assert layout.script.ports == list(PORTS)


def test_probed_and_networked_names_are_labels_not_ports(layout):
    names = [label.text for label in layout.script.labels if not label.port]
    assert sorted(names) == sorted(PROBED)


EDGES = {"VDDA": "right", "VSSA": "bottom", "INP": "left", "INN": "left", "VREFP": "left", "VREFN": "left",
         "VCM": "top", "IBIAS": "right", "PH1": "right", "PH1D": "right", "PH2": "right", "PH2D": "right",
         "OUTP": "top", "OUTN": "top", "SUMP": "top", "SUMN": "right", **{f"D{i}": "bottom" for i in range(ELEMENTS)}}


def test_every_port_is_labelled_on_a_shape_at_its_edge(layout):
    """Each port's label touches its edge of the cell and lies on a shape
    of its own net and metal that reaches that edge."""
    x1, y1, x2, y2 = layout.script.bbox()
    assert sorted(EDGES) == sorted(PORTS)
    for label in layout.script.labels:
        if not label.port:
            continue
        box = label.rect
        edge = EDGES[label.text]
        at = {"left": box.x1 == x1, "right": box.x2 == x2, "bottom": box.y1 == y1, "top": box.y2 == y2}[edge]
        assert at, f"{label.text} is labelled off the {edge} edge: {box}"
        under = [r for r in layout.script.rects if r.layer == box.layer and r.net == label.text
                 and r.x1 <= box.x1 and r.y1 <= box.y1 and r.x2 >= box.x2 and r.y2 >= box.y2]
        assert under, f"{label.text}: no {box.layer} shape of its net under its label"


def test_risers_land_on_their_switches(layout):
    for net, gap in TOP_EXIT.items():
        assert layout.array.gap_x(gap) == pytest.approx(SWITCH_X + LANDING[net])
    assert [layout.switch_net(name, "a") for name in STACK] == ["topn", "topp", "topn", "topp"]


def test_band_lines_end_further_left_the_lower_they_run(layout):
    columns = [layout.channel_x(index) for index in range(len(BAND))]
    assert columns == sorted(columns)


def test_every_transistor_group_has_a_ring_entry(layout):
    # four switches of two groups, fifteen columns of sixteen, the OTA's
    # blocks and the clock buffers' stages
    names = list(layout.groups)
    assert sum(name.startswith("top_") for name in names) == 8
    assert sum(name.startswith("column") for name in names) == 16 * ELEMENTS
    assert any(name.startswith("ota_") for name in names)
    assert any(name.startswith("clocks_") for name in names)


# ---------------------------------------------------------------------------
# Simulation netlist
# ---------------------------------------------------------------------------

def test_simulation_netlist_keeps_names_and_ports(netlist):
    ports, _ = simnet.schematic_file(SCHEMATIC, "integrator")
    assert ports == list(PORTS)
    assert simnet.check_names(netlist, PROBED + NETWORKED, ports) == []


def test_simulation_netlist_sizes_equal_the_schematic(netlist):
    _, leaves = simnet.schematic_file(SCHEMATIC, "integrator")
    assert simnet.check_devices(netlist, NETLIST, GDS, leaves) == []
    devices, instances, problem = simnet.check_count(netlist, leaves)
    assert problem is None, problem
    assert devices <= 2 * instances


def test_every_networked_net_has_resistors(netlist):
    networked = {simnet.group_of(node) for a, b, _ in netlist.resistors for node in (a, b)}
    assert set(NETWORKED) <= networked


def test_a_netlist_older_than_its_gds_fails(netlist, tmp_path):
    _, leaves = simnet.schematic_file(SCHEMATIC, "integrator")
    gds = tmp_path / "integrator.gds"
    stale = tmp_path / "integrator.spice"
    shutil.copy(NETLIST, stale)
    shutil.copy(GDS, gds)
    os.utime(stale, (1_000_000_000, 1_000_000_000))
    problems = simnet.check_devices(netlist, stale, gds, leaves)
    assert any("older" in problem for problem in problems), problems


@pytest.fixture(scope="module")
def reference(integrator_extracted):
    """signoff's own c netlist of the integrator's GDS, one extraction for
    the session."""
    return simnet.read_flat_file(integrator_extracted)


def test_small_couplings_kept(netlist, reference):
    compared, missing = simnet.check_couplings(netlist, reference)
    assert compared > 100
    assert missing == []


def test_networked_capacitance_within_one_percent(netlist, reference):
    rows = simnet.check_networks(netlist, reference, NETWORKED)
    assert len(rows) == len(NETWORKED)
    failed = [row for row in rows if row[-1] != "ok"]
    assert failed == []


# ---------------------------------------------------------------------------
# Merged devices and node shares against Magic's own output
# ---------------------------------------------------------------------------

MAGIC = BUILD / "sim" / "integrator.magic"


@pytest.mark.parametrize("path", [NETLIST, LUMPED, FULL], ids=["reduced", "lumped", "full"])
def test_diffusion_per_net_equals_the_fingers(path):
    fingers = simnet.read_flat_file(MAGIC / "integrator_fingers.spice")
    assert simnet.check_diffusion(simnet.read_flat_file(path), fingers) == []


@pytest.mark.parametrize("path", [NETLIST, FULL], ids=["reduced", "full"])
def test_every_terminal_on_its_network(path):
    assert simnet.check_terminals(simnet.read_flat_file(path), NETWORKED) == []


def test_switch_halves_merge_alike(netlist):
    for gate in ("ph1_n", "ph1_p", "ph2_n", "ph2_p"):
        counts = {side: sorted(device.count for device in netlist.devices
                               if simnet.group_of(device.nodes[1]) == gate and side in device.nodes[::2])
                  for side in ("topp", "topn")}
        assert counts["topp"] == counts["topn"], (gate, counts)
        assert sum(counts["topp"]) == 16, (gate, counts)


def test_full_network_nodes_hold_extresists_share():
    full = simnet.read_flat_file(FULL)
    rnodes, _ = simnet.read_rnodes(MAGIC / "integrator.res.ext")
    on_resistors = {node for a, b, _ in full.resistors for node in (a, b)}
    shares = {net: {node: rnodes[node] for node in on_resistors if simnet.group_of(node) == net}
              for net in NETWORKED}
    rows = simnet.check_node_shares(full, shares)
    assert len(rows) == len(NETWORKED)
    assert [row[-1] for row in rows] == ["ok"] * len(NETWORKED)


def test_magic_warnings_all_accepted():
    fingers = simnet.read_flat_file(MAGIC / "integrator_fingers.spice")
    judged = simnet.judge_warnings(simnet.read_feedback(MAGIC / "integrator_feedback.tcl"), fingers)
    assert [text for text, reason in judged if reason is None] == []


# ---------------------------------------------------------------------------
# Reduced networks against the full ones
# ---------------------------------------------------------------------------

SETTLE_FIGURES = ("error_pct", "supply_ma", "vref_charge_pc", "step4", "step6")


def test_reduced_networks_keep_every_net(netlist):
    assert FULL.is_file(), f"{FULL} is missing: run make sim"
    full = simnet.read_flat_file(FULL)
    rows = simnet.check_reduction(full, netlist, NETWORKED)
    assert [row[-1] for row in rows] == ["ok"] * len(NETWORKED)
    assert len(netlist.nodes()) < len(full.nodes())


def settle_deck(netlist):
    """The settle bench at ss behind the sign-off header, as signoff sim writes it."""
    from drover.gmid import corners, model_header

    corner = corners()["ss"]
    bench = (ROOT / "benches" / "settle.sp").read_text().splitlines()
    header = [bench[0], model_header(corner).rstrip(), ".option seed=1", f".param vdd={corner.vdd:g}",
              f".include {netlist.resolve()}"]
    return "\n".join(header + bench[1:]) + "\n"


def settle_figures(folder, netlist):
    from drover import gmid

    log = gmid.run_ngspice(folder, settle_deck(netlist), f"settle on {netlist.name}")
    return gmid.printed_values(log, SETTLE_FIGURES, gmid.SweepError, f"{netlist.name}: ")


def test_reduced_networks_settle_as_the_full_ones(netlist, tmp_path, monkeypatch):
    from drover import gmid

    # a networked point takes minutes on a busy machine
    monkeypatch.setattr(gmid, "TIMEOUT", 1800)
    assert FULL.is_file(), f"{FULL} is missing: run make sim"
    with ThreadPoolExecutor(max_workers=2) as pool:
        reduced = pool.submit(settle_figures, tmp_path / "reduced", NETLIST)
        full = pool.submit(settle_figures, tmp_path / "full", FULL)
        reduced, full = reduced.result(), full.result()
    assert abs(reduced["error_pct"] - full["error_pct"]) <= 0.005, (reduced, full)
    assert abs(reduced["supply_ma"] - full["supply_ma"]) <= 0.15, (reduced, full)
    for step in ("step4", "step6"):
        assert abs(reduced[step] / full[step] - 1) <= 0.0005, (step, reduced, full)
