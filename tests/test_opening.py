# ============================================================================
# test_opening.py: top-plate switch opening on the simulation netlist
# ============================================================================

import time

import pytest

from conftest import ROOT
from drover import clocks
from drover.clocks import (TIMED, ClockError, SwitchGates, check_opening, check_switch_opening,
                           crossing, opening_margins, read_waves, run_opening, switch_gates)
from drover.gmid import corners

NETLIST = ROOT / "build" / "sim" / "integrator.spice"
VDD     = 1.62
EDGE    = 100e-12
LEVELS  = {"ph1_n": 1.0, "ph1_p": 0.6, "ph2_n": 1.0, "ph2_p": 0.6}
HALVES  = [(phase, plate, line) for phase in TIMED for plate in clocks.TOP_PLATES for line in clocks.outputs(phase)]


@pytest.fixture(scope="module")
def opening(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make layout sim"
    started = time.monotonic()
    found = run_opening(corners()["ss"], NETLIST, tmp_path_factory.mktemp("opening"))
    print()
    print(clocks.opening_report([found]))
    print(f"opening at ss took {time.monotonic() - started:.1f} s")
    return found


# ---------------------------------------------------------------------------
# Built netlist
# ---------------------------------------------------------------------------

def test_every_half_of_every_switch_is_found():
    gates = switch_gates(NETLIST)
    assert sorted(gates.halves) == sorted(HALVES)
    for half, nodes in gates.halves.items():
        assert gates.fingers[half] == 16, half
        assert {clocks.group_of(node) for node in nodes} == {half[2]}, half
    for phase, delayed in TIMED.items():
        assert sorted(gates.delayed[phase]) == sorted(clocks.outputs(delayed))


def test_top_plate_switches_open_before_the_delayed_phase_at_ss(opening):
    margins = check_switch_opening(opening)
    assert sorted(margins) == sorted(HALVES)
    for half, margin in margins.items():
        assert margin < clocks.DELAY + clocks.GAP, half


def test_top_plate_switches_are_off_before_the_delayed_phase_leaves_its_pin_at_ss(opening):
    """The stricter reference: the delayed phase's fall at the buffers'
    pin, before its own line and the element columns' gates delay it."""
    for half in HALVES:
        assert opening.pin_margin(half) >= 0.0, (half, opening.pin_margin(half))


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def gates_of(halves, delayed):
    return SwitchGates("integrator", [], halves, {half: 16 for half in halves}, delayed)


def waves_of(offs, references):
    """Waves on one grid for gates that pass their off level at offs[node]
    and delayed gates that pass mid-supply at references[node]. Each swings
    the whole supply, linearly over EDGE, and the grid holds every knee."""
    edges = {}
    for node, cross in offs.items():
        line = clocks.group_of(node)
        edges[node] = (clocks.sense_off(line), cross, LEVELS[line])
    for node, cross in references.items():
        edges[node] = (clocks.sense_off(clocks.group_of(node)), cross, VDD / 2)

    def swing(sense):
        return (VDD, 0.0) if sense == "fall" else (0.0, VDD)

    begins = {}
    for node, (sense, cross, level) in edges.items():
        first, last = swing(sense)
        begins[node] = cross - EDGE * (level - first) / (last - first)
    times = sorted({0.0, 60e-9} | set(begins.values()) | {begin + EDGE for begin in begins.values()})
    waves = {}
    for node, (sense, _, _) in edges.items():
        first, last = swing(sense)
        shares = [min(1.0, max(0.0, (t - begins[node]) / EDGE)) for t in times]
        waves[node] = [first + share * (last - first) for share in shares]
    return times, waves


FALL_PH1D = 25.3e-9
FALL_PH2D = 50.3e-9


def case(ph1_offs, ph2_off=50.0e-9):
    """Every half off 100 ps before its reference but the PH1 halves given
    in ph1_offs, as {half: off time}."""
    halves, offs = {}, {}
    for index, half in enumerate(HALVES):
        node = f"{half[2]}.t{index}"
        halves[half] = [node]
        offs[node] = ph1_offs.get(half, (FALL_PH1D if half[0] == "PH1" else FALL_PH2D) - 100e-12)
    delayed = {"PH1": {"ph1d_n": ["ph1d_n.t1"], "ph1d_p": ["ph1d_p.t1"]},
               "PH2": {"ph2d_n": ["ph2d_n.t1"], "ph2d_p": ["ph2d_p.t1"]}}
    references = {"ph1d_n.t1": FALL_PH1D, "ph1d_p.t1": FALL_PH1D + 30e-12,
                  "ph2d_n.t1": FALL_PH2D + 20e-12, "ph2d_p.t1": FALL_PH2D}
    times, waves = waves_of(offs, references)
    return opening_margins(times, waves, gates_of(halves, delayed), LEVELS, VDD, "ss", "case.spice")


@pytest.mark.parametrize("half", [("PH1", "topp", "ph1_n"), ("PH1", "topn", "ph1_p")])
def test_half_off_a_picosecond_before_the_delayed_phase_passes(half):
    opening = case({half: FALL_PH1D - 1e-12})
    check_switch_opening(opening)
    assert opening.margins[half] == pytest.approx(1e-12, abs=1e-15)
    assert opening.least()[0] == half


@pytest.mark.parametrize("half", [("PH1", "topp", "ph1_n"), ("PH1", "topn", "ph1_p")])
def test_half_off_a_picosecond_after_the_delayed_phase_fails(half):
    opening = case({half: FALL_PH1D + 1e-12})
    assert opening.margins[half] == pytest.approx(-1e-12, abs=1e-15)
    name = clocks.half_name(half)
    with pytest.raises(ClockError, match=rf"^ss: .*: {name} by 1.0 ps$"):
        check_switch_opening(opening)


def timing_with(ph1_margin):
    figures = {"fall_ph1d": 25.5e-9, "fall_ph2d": 50.5e-9, "off_ph1_n": 25.5e-9 - ph1_margin,
               "off_ph1_p": 25.0e-9, "off_ph2_n": 50.0e-9, "off_ph2_p": 50.0e-9}
    return clocks.Timing("ss", VDD, {}, figures, clocks.WIRING)


@pytest.mark.parametrize("margin, passes", [(0.0, True), (-1e-15, False), (float("nan"), False)])
def test_zero_margin_is_judged_as_check_opening_judges_it(margin, passes):
    opening = clocks.Opening("ss", "case.spice", LEVELS, {}, {}, {HALVES[0]: margin, HALVES[4]: 1e-12})
    if passes:
        assert check_opening(timing_with(margin))["PH1"] == 0.0
        assert check_switch_opening(opening)[HALVES[0]] == 0.0
    else:
        with pytest.raises(ClockError):
            check_opening(timing_with(margin))
        with pytest.raises(ClockError):
            check_switch_opening(opening)


def test_reference_is_the_first_delayed_gate_to_pass():
    opening = case({})
    assert opening.references["PH1"] == (pytest.approx(FALL_PH1D, abs=1e-15), "ph1d_n.t1")
    assert opening.references["PH2"] == (pytest.approx(FALL_PH2D, abs=1e-15), "ph2d_p.t1")


@pytest.mark.parametrize("order", [(10e-12, 40e-12), (40e-12, 10e-12)])
def test_least_margin_is_picked_in_either_order(order):
    first, second = ("PH1", "topp", "ph1_p"), ("PH1", "topn", "ph1_n")
    opening = case({first: FALL_PH1D - order[0], second: FALL_PH1D - order[1]})
    expected = first if order[0] < order[1] else second
    half, margin = opening.least()
    assert half == expected
    assert margin == pytest.approx(min(order), abs=1e-15)


@pytest.mark.parametrize("order", [(10e-12, 40e-12), (40e-12, 10e-12)])
def test_last_gate_of_a_half_sets_its_off_time(order):
    half = ("PH2", "topn", "ph2_p")
    halves = {key: [f"{key[2]}.t{index}"] for index, key in enumerate(HALVES)}
    halves[half] = ["ph2_p.t90", "ph2_p.t91"]
    offs = {nodes[0]: (FALL_PH1D if key[0] == "PH1" else FALL_PH2D) - 100e-12 for key, nodes in halves.items()}
    offs["ph2_p.t90"], offs["ph2_p.t91"] = FALL_PH2D - order[0], FALL_PH2D - order[1]
    references = {"ph1d_n.t1": FALL_PH1D, "ph2d_p.t1": FALL_PH2D}
    delayed = {"PH1": {"ph1d_n": ["ph1d_n.t1"]}, "PH2": {"ph2d_p": ["ph2d_p.t1"]}}
    times, waves = waves_of(offs, references)
    opening = opening_margins(times, waves, gates_of(halves, delayed), LEVELS, VDD, "ss")
    later = "ph2_p.t90" if order[0] < order[1] else "ph2_p.t91"
    assert opening.offs[half][1] == later
    assert opening.margins[half] == pytest.approx(min(order), abs=1e-15)


def test_line_that_never_reaches_its_off_level_fails():
    halves = {half: [f"{half[2]}.t{index}"] for index, half in enumerate(HALVES)}
    offs = {nodes[0]: (FALL_PH1D if key[0] == "PH1" else FALL_PH2D) - 100e-12 for key, nodes in halves.items()}
    delayed = {"PH1": {"ph1d_n": ["ph1d_n.t1"]}, "PH2": {"ph2d_p": ["ph2d_p.t1"]}}
    times, waves = waves_of(offs, {"ph1d_n.t1": FALL_PH1D, "ph2d_p.t1": FALL_PH2D})
    stuck = halves[("PH2", "topp", "ph2_n")][0]
    waves[stuck] = [VDD] * len(times)
    with pytest.raises(ClockError, match=rf"ss: {stuck} never passes 1.0000 V \(fall\)"):
        opening_margins(times, waves, gates_of(halves, delayed), LEVELS, VDD, "ss")


def test_crossing_interpolates_and_keeps_its_sense():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert crossing(times, values, 0.25, "rise", 0.0) == pytest.approx(0.25)
    assert crossing(times, values, 0.25, "fall", 0.0) == pytest.approx(1.75)
    assert crossing(times, values, 0.25, "rise", 1.5) == pytest.approx(2.25)
    assert crossing(times, values, 2.0, "rise", 0.0) is None


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def wave_file(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:g}" for v in row) + "\n" for row in rows))
    return path


ROWS = [(index * 1e-11, 1.62, 0.0) for index in range(12)]


def test_wave_file_columns_are_named_by_node(tmp_path):
    path = wave_file(tmp_path / "opening.txt", ["time", "v(xdut.ph1_n.t3)", "xdut.ph1d_n.t1"], ROWS)
    times, waves = read_waves(path, ["ph1d_n.t1", "ph1_n.t3"])
    assert times[1] == pytest.approx(1e-11)
    assert waves["ph1_n.t3"][0] == 1.62 and waves["ph1d_n.t1"][0] == 0.0


@pytest.mark.parametrize("names, rows, message", [
    (["time", "v(xdut.ph1_n.t3)"], ROWS, "no column for ph1d_n.t1"),
    (["time", "v(xdut.ph1_n.t3)", "v(xdut.ph1d_n.t1)"], ROWS[:5] + [(5e-11, 1.62)] + ROWS[6:], "line 7 cannot be read"),
    (["time", "v(xdut.ph1_n.t3)", "v(xdut.ph1d_n.t1)"], ROWS[:3] + [(1e-11, 1.62, 0.0)] + ROWS[4:], "line 5: time runs"),
    (["time", "v(xdut.ph1_n.t3)", "v(xdut.ph1d_n.t1)"], ROWS[:9], "holds 9 rows"),
])
def test_garbled_wave_file_fails(tmp_path, names, rows, message):
    path = wave_file(tmp_path / "opening.txt", names, rows)
    with pytest.raises(ClockError, match=message):
        read_waves(path, ["ph1_n.t3", "ph1d_n.t1"])


def test_unreadable_value_or_missing_file_fails(tmp_path):
    path = wave_file(tmp_path / "opening.txt", ["time", "v(xdut.ph1_n.t3)", "v(xdut.ph1d_n.t1)"], ROWS)
    path.write_text(path.read_text().replace("1.62", "nan", 1))
    with pytest.raises(ClockError, match="line 2 cannot be read"):
        read_waves(path, ["ph1_n.t3", "ph1d_n.t1"])
    with pytest.raises(ClockError, match="wrote no none.txt"):
        read_waves(tmp_path / "none.txt", ["ph1_n.t3"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ClockError, match="empty.txt is empty"):
        read_waves(tmp_path / "empty.txt", ["ph1_n.t3"])


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

PORTS = "VDDA VSSA VCM SUMP SUMN"


def switch_netlist(tmp_path, drop=None, change=None):
    lines = [f".subckt integrator {PORTS}"]
    for index, (phase, plate, line) in enumerate(HALVES):
        other = "VCM" if phase == "PH1" else {"topp": "SUMP", "topn": "SUMN"}[plate]
        load = clocks.LOADS[line]
        body = "VSSA" if line.endswith("_n") else "VDDA"
        lines.append(f"X{index} {plate} {line}.t{index} {other} {body} sky130_fd_pr__{load.device} "
                     f"w=5 l={load.l:g} m=16 mult=16 nf=1")
    for index, line in enumerate(("ph1d_n", "ph1d_p", "ph2d_n", "ph2d_p")):
        device = "nfet_01v8_lvt" if line.endswith("_n") else "pfet_01v8_lvt"
        lines.append(f"X{20 + index} INP {line}.t1 bp0 VSSA sky130_fd_pr__{device} w=1 l=0.15 nf=1")
    lines.append("C1 topp VSSA 1e-12")
    lines.append(".ends integrator")
    text = "\n".join(lines) + "\n"
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop + " ")) + "\n"
    if change:
        text = text.replace(*change)
    path = tmp_path / "integrator.spice"
    path.write_text(text)
    return path


def test_netlist_halves_are_read(tmp_path):
    gates = switch_gates(switch_netlist(tmp_path))
    assert sorted(gates.halves) == sorted(HALVES)
    assert gates.halves[("PH2", "topn", "ph2_p")] == ["ph2_p.t7"]
    assert gates.delayed["PH2"] == {"ph2d_n": ["ph2d_n.t1"], "ph2d_p": ["ph2d_p.t1"]}


@pytest.mark.parametrize("drop, change, message", [
    ("X7", None, "no ph2_p gate of a switch on topn"),
    ("X23", None, "no gate on ph2d_p"),
    (None, ("X2 topn ph1_n.t2", "X2 topn vcm"), "X2 on topn is no top-plate switch"),
    (None, ("X3 topn ph1_p.t3 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35",
            "X3 topn ph1_p.t3 VCM VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.35"), "X3 is .*pfet_01v8 l=0.35"),
    (None, ("X1 topp ph1_p.t1 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35",
            "X1 topp ph1_p.t1 VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5"), "X1 is .* l=0.5"),
    (None, ("C1 topp VSSA 1e-12", "C1 topp VSSA oops"), "is not a number"),
])
def test_netlist_that_cannot_be_judged_fails(tmp_path, drop, change, message):
    with pytest.raises(ClockError, match=message):
        switch_gates(switch_netlist(tmp_path, drop, change))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ClockError, match="netlist missing"):
        switch_gates(tmp_path / "none.spice")
