# ============================================================================
# test_clocks.py: clock buffers on the switch loads over the corners
# ============================================================================

import dataclasses
import math
import re
from io import StringIO
from pathlib import Path

import hdl21 as h
import pytest

from drover import clocks, integrator
from drover.clocks import (DELAY, LOADS, OUTPUTS, PHASES, STAGES, ClockBuffers, ClockError, bench_deck,
                           check_opening, measures, off_level, parse_measures, read_columns, run_bench)
from drover.gmid import SweepError, corners, run_ngspice
from drover.netlist import check_models, statements, subcircuits
from drover.primitives.inverter import RING_GAP, Inverter
from drover.primitives.mos import DeviceError

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
PREFIX  = "sky130_fd_pr__"
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")

# The last stage of the ph1_p chain cut from 12/32 fingers to 1/4 still
# opens the switch in time at ss; at 1/3 it is just too late.
INSIDE = ((1, 4), (6, 2), (1, 4))
PAST   = ((1, 4), (6, 2), (1, 3))


@pytest.fixture(scope="module")
def timings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clocks")
    table = corners()
    found = {name: run_bench(table[name], folder / name) for name in CORNERS}
    print()
    print(clocks.report(found.values()))
    return found


def shrunk(chain):
    return {**STAGES, "ph1_p": chain}


# ---------------------------------------------------------------------------
# Inverter
# ---------------------------------------------------------------------------

def test_inverter_checks_its_devices():
    with pytest.raises(DeviceError, match="is not an NMOS"):
        Inverter(2, 4, n_device="pfet_01v8")
    with pytest.raises(DeviceError, match="is not a PMOS"):
        Inverter(2, 4, p_device="nfet_01v8_lvt")
    with pytest.raises(DeviceError, match="fingers"):
        Inverter(0, 4)


def test_inverter_netlist():
    stream = StringIO()
    h.netlist(Inverter(3, 8).schematic(), stream, fmt="spice")
    cell = subcircuits(stream.getvalue())["inverter_n3_p8_w1_l0p15"]
    assert cell["ports"] == ["in", "out", "vdda", "vssa"]
    assert sorted((nets, callee) for _, nets, callee in cell["instances"]) == [
        (["out", "in", "vdda", "vdda"], "sky130_fd_pr__pfet_01v8"),
        (["out", "in", "vssa", "vssa"], "sky130_fd_pr__nfet_01v8"),
    ]
    assert Inverter(3, 8).schematic() is Inverter(3, 8).schematic()


@pytest.mark.parametrize("fingers", [(1, 1), (3, 8), (12, 32)])
def test_inverter_layout(fingers):
    drawn = Inverter(*fingers).layout("inverter_probe")
    labels = sorted(label.text for label in drawn.script.labels)
    assert labels == ["IN", "OUT", "VDDA", "VSSA"]
    assert [(ring.kind, ring.net) for ring in drawn.rings] == [("p", "VSSA"), ("n", "VDDA")]
    lower, upper = drawn.rings
    assert upper.outer[1] - lower.outer[3] == pytest.approx(RING_GAP)
    fingers_drawn = {"nfet": 0, "pfet": 0}
    for rect in drawn.script.rects:
        if rect.layer in fingers_drawn:
            fingers_drawn[rect.layer] += 1
    assert (fingers_drawn["nfet"], fingers_drawn["pfet"]) == fingers


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def test_chain_parity():
    assert all(len(chain) % 2 == (output.endswith("_p")) for output, chain in STAGES.items())
    with pytest.raises(ClockError, match="ph1_p needs an odd number of stages"):
        ClockBuffers({**STAGES, "ph1_p": ((1, 3), (6, 2))})
    with pytest.raises(ClockError, match="ph2_n needs an even number of stages"):
        ClockBuffers({**STAGES, "ph2_n": ((12, 6),)})
    with pytest.raises(ClockError, match="exactly"):
        ClockBuffers({output: STAGES[output] for output in OUTPUTS[:-1]})


def test_netlist_ports_and_models():
    stream = StringIO()
    h.netlist(ClockBuffers().schematic(), stream, fmt="spice")
    text = stream.getvalue()
    assert check_models(text, clocks.MODELS) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    cells = subcircuits(text)
    assert cells["clock_buffers"]["ports"] == [port.lower() for port in PHASES + OUTPUTS + ("VDDA", "VSSA")]

    # each output is driven by the last stage of its own chain
    drivers = {}
    for name, nets, callee in cells["clock_buffers"]["instances"]:
        drivers.setdefault(nets[1], []).append(callee)
    for output in OUTPUTS:
        last = Inverter(*STAGES[output][-1], clocks.FINGER_W, clocks.FINGER_L)
        assert drivers[output] == [last.name]


def test_pins_drive_small_inputs():
    for phase in PHASES:
        assert ClockBuffers().input_width(phase) <= 10.0


# ---------------------------------------------------------------------------
# Off level
# ---------------------------------------------------------------------------

def test_off_level_interpolates_in_log_current():
    gates = [index * 0.1 for index in range(19)]
    # a decade per 0.1 V below 1.0 V, flat above
    currents = [10 ** (min(gate, 1.0) / 0.1) * 1e-12 for gate in gates]
    assert off_level(gates, currents, "n") == pytest.approx(0.8, abs=1e-9)
    assert off_level(gates, currents[::-1], "p") == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(ClockError, match="never falls"):
        off_level(gates, [1e-6] * len(gates), "n")


def test_off_levels_lie_between_the_channel_and_the_rail(timings):
    for timing in timings.values():
        for phase in clocks.TIMED:
            n, p = clocks.outputs(phase)
            assert clocks.SWITCH_NODE < timing.levels[n] < timing.vdd
            assert 0 < timing.levels[p] < clocks.SWITCH_NODE


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "off.txt"
    rows = "\n".join(f"{index * 0.01:g} 1e-6 -1e-6" for index in range(20))
    path.write_text("v-sweep i(vhigh0) i(vhigh1)\n" + rows + "\n0.2 1e-6 oops\n")
    with pytest.raises(ClockError, match="line 22 cannot be read"):
        read_columns(path, 2, "sweep")
    with pytest.raises(ClockError, match="wrote no"):
        read_columns(tmp_path / "none.txt", 2, "sweep")


# ---------------------------------------------------------------------------
# Opening of the top-plate switches
# ---------------------------------------------------------------------------

def test_top_plate_switches_open_within_the_window_at_ss(timings):
    ss = timings["ss"]
    margins = check_opening(ss)
    assert set(margins) == {"PH1", "PH2"}
    for phase, margin in margins.items():
        assert margin >= 0, phase
        for output in clocks.outputs(phase):
            assert 0 < ss.off_delay(output) <= DELAY, output


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_top_plate_switches_open_in_time_at_the_other_corners(timings, corner):
    check_opening(timings[corner])


def test_ss_is_the_slowest_corner(timings):
    for phase in clocks.TIMED:
        assert timings["ss"].margins[phase] < min(timings[name].margins[phase] for name in ("tt", "ff"))


def test_stage_just_inside_the_limit_passes(tmp_path):
    timing = run_bench(corners()["ss"], tmp_path, shrunk(INSIDE))
    print(f"ph1_p last stage {INSIDE[-1]}: PH1 margin {timing.margins['PH1'] * 1e12:.0f} ps at ss")
    check_opening(timing)
    assert timing.margins["PH1"] < 0.2 * DELAY


def test_stage_just_past_the_limit_fails(tmp_path):
    timing = run_bench(corners()["ss"], tmp_path, shrunk(PAST))
    print(f"ph1_p last stage {PAST[-1]}: PH1 margin {timing.margins['PH1'] * 1e12:.0f} ps at ss")
    with pytest.raises(ClockError, match=r"ss: .*PH1 by \d+ ps"):
        check_opening(timing)
    # one finger fewer than the case just inside, the nearest drawn size
    assert timing.margins["PH1"] < 0
    assert PAST[-1][1] == INSIDE[-1][1] - 1
    assert timing.margins["PH2"] >= 0


def test_doubled_load_costs_margin(tmp_path, timings):
    loads = {**LOADS, "ph1_p": dataclasses.replace(LOADS["ph1_p"], width=2 * LOADS["ph1_p"].width)}
    timing = run_bench(corners()["ss"], tmp_path, loads=loads)
    print(f"ph1_p load doubled: off after {timing.off_delay('ph1_p') * 1e12:.0f} ps, "
          f"PH1 margin {timing.margins['PH1'] * 1e12:.0f} ps at ss")
    assert timing.off_delay("ph1_p") > timings["ss"].off_delay("ph1_p")
    assert timing.margins["PH1"] < timings["ss"].margins["PH1"]
    assert timing.margins["PH2"] == pytest.approx(timings["ss"].margins["PH2"], abs=2e-12)


def cells_with_parameters(text):
    """Each .subckt with its ports and its x instances as (nets, callee, parameters)."""
    found, current = {}, None
    for statement in statements(text):
        parameters = {name.lower(): value.strip("'") for name, value in PARAMETER.findall(statement)}
        words = PARAMETER.sub(" ", statement).lower().split()
        if words[0] == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "instances": []})
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x") and current is not None:
            current["instances"].append((words[1:-1], words[-1], parameters))
    return found


def gate_loads(cells, cell, net, found):
    """(width, l) of every transistor gate on net inside cell, by device."""
    for nets, callee, parameters in cells[cell]["instances"]:
        if callee.startswith(PREFIX):
            if nets[1] == net:
                width = float(parameters["w"]) * int(parameters.get("m", "1"))
                found.setdefault(callee[len(PREFIX):], []).append((width, float(parameters["l"])))
        else:
            assert callee in cells, f"{cell} calls {callee}, which the netlist does not define"
            for port, outer in zip(cells[callee]["ports"], nets):
                if outer == net:
                    gate_loads(cells, callee, port, found)
    return found


def test_loads_are_the_gates_of_the_integrator(tmp_path, monkeypatch):
    # A line that drives both device types is taken as its own polarity's
    # device with the total width (the reference select's NAND and NOR).
    monkeypatch.chdir(ROOT)
    cells = cells_with_parameters(integrator.write_netlist(tmp_path).read_text())
    for output in OUTPUTS:
        load = LOADS[output]
        found = gate_loads(cells, "integrator", output, {})
        own = {device for device in found if device.startswith(output[-1] + "fet")}
        gates = [gate for device in found for gate in found[device]]
        assert own == {load.device}, output
        assert sum(width for width, _ in gates) == pytest.approx(load.width, abs=1e-6), output
        assert {l for _, l in gates} == {load.l}, output


def test_loads_must_name_every_line(tmp_path):
    with pytest.raises(ClockError, match="loads must name"):
        run_bench(corners()["ss"], tmp_path, loads={"ph1_n": LOADS["ph1_n"]})


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

def log_of(timing):
    return "\n".join(f"{name:20s}=  {value:e}" for name, value in timing.figures.items())


def test_measures_are_read_back(timings):
    ss = timings["ss"]
    names = list(measures(ss.vdd, ss.levels))
    assert parse_measures(log_of(ss), names) == ss.figures


def replaced(name, text):
    return lambda log: re.sub(rf"^({name}\s*=\s*)\S+", rf"\g<1>{text}", log, flags=re.M)


@pytest.mark.parametrize("change, message", [
    (replaced("off_ph1_p", "x"), "not a number"),
    (replaced("off_ph2_n", "nan"), "not a number"),
    (replaced("fall_ph2d", "1.5e-07s"), "not a number"),
    (lambda log: re.sub(r"^fall_ph1d\s.*$", "", log, flags=re.M), "no value for measure fall_ph1d"),
    (lambda log: log + "\ncharge              =  1e-12", "printed twice"),
])
def test_garbled_or_missing_measure_fails(timings, change, message):
    ss = timings["ss"]
    names = list(measures(ss.vdd, ss.levels))
    with pytest.raises(ClockError, match=message):
        parse_measures(change(log_of(ss)), names)


def test_measure_that_cannot_be_taken_fails(tmp_path):
    """An off level above the supply is never crossed; ngspice reports the
    measure as failed and the run must not pass."""
    corner = corners()["ss"]
    levels = {output: 0.5 * corner.vdd for output in OUTPUTS}
    levels["ph1_n"] = 2 * corner.vdd
    buffers = clocks.write_netlist(ClockBuffers().schematic(), tmp_path / "clock_buffers.spice")
    switches = clocks.write_netlist(clocks.loads_module(LOADS), tmp_path / "clock_loads.spice")
    with pytest.raises(SweepError, match="off_ph1_n"):
        run_ngspice(tmp_path / "tran", bench_deck(corner, buffers, switches, levels), "unreachable level")


# ---------------------------------------------------------------------------
# Delays and supply
# ---------------------------------------------------------------------------

def test_delayed_phase_buffers_and_supply(timings):
    for timing in timings.values():
        for output in ("ph1d_n", "ph1d_p", "ph2d_n", "ph2d_p"):
            assert 0 < timing.delay(output) < 2 * DELAY, (timing.corner, output)
            assert 0 < timing.delay(output, "rise") < 4 * DELAY, (timing.corner, output)

    # the supply carries at least the wiring allowance's C V f
    tt = timings["tt"]
    least = len(OUTPUTS) * tt.wiring * tt.vdd / clocks.PERIOD
    assert math.isfinite(tt.supply_current) and tt.supply_current > least
    print(f"tt: buffers draw {tt.supply_current * 1e6:.1f} uA from VDDA at 20 MHz "
          f"({-tt.figures['charge'] * 1e12:.2f} pC per period)")


# ---------------------------------------------------------------------------
# Layout of the clock_buffers cell
# ---------------------------------------------------------------------------

import subprocess  # noqa: E402
from collections import Counter  # noqa: E402

from drover import clock_layout  # noqa: E402
from drover.clock_layout import EDGES, LINE_LEAST, check_lines, check_pins  # noqa: E402
from drover.clocks import read_buffers  # noqa: E402
from drover.magic import LayoutError, MagicScript, Rect  # noqa: E402
from drover.primitives.floor import find_shorts  # noqa: E402
from drover.testcells import CELLS, write_views  # noqa: E402
from drover import simnet  # noqa: E402
from drover.simnet import SimnetError  # noqa: E402
from conftest import extract  # noqa: E402


@pytest.fixture(scope="module")
def drawn_buffers():
    return ClockBuffers().layout()


def layout_fingers(script):
    """Fingers per (device type, gate net): each gate box and the poly
    finger that carries it."""
    poly = [rect for rect in script.rects if rect.layer == "poly" and rect.net]
    found = Counter()
    for gate in (rect for rect in script.rects if rect.layer in ("nfet", "pfet")):
        nets = {rect.net for rect in poly if (rect.x1, rect.x2) == (gate.x1, gate.x2)
                and rect.y1 <= gate.y1 and gate.y2 <= rect.y2}
        assert len(nets) == 1, (gate, nets)
        assert (round(gate.width, 3), round(gate.height, 3)) == (clocks.FINGER_L, clocks.FINGER_W)
        found[(gate.layer, nets.pop())] += 1
    return found


def schematic_fingers():
    """The same count from the written netlist: m of each inverter's
    devices, on the net that the instance ties to its IN."""
    stream = StringIO()
    h.netlist(ClockBuffers().schematic(), stream, fmt="spice")
    devices, current, found = {}, None, Counter()
    for statement in statements(stream.getvalue()):
        words = statement.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            devices[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current != "clock_buffers" and words[0].lower().startswith("x"):
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            fingers = int(re.search(r"\bm='?(\d+)", statement).group(1))
            devices[current].append((model.split("__")[1][:4], fingers))
        elif current == "clock_buffers" and words[0].lower().startswith("x"):
            net_in, callee = words[1], words[-1]
            for kind, fingers in devices[callee]:
                found[(kind, net_in.lower())] += fingers
    return found


def test_layout_fingers_match_the_schematic(drawn_buffers):
    script, _, _ = drawn_buffers
    drawn = Counter({(kind, net.lower()): count for (kind, net), count in layout_fingers(script).items()})
    expected = schematic_fingers()
    assert drawn == expected
    assert expected[("pfet", "ph1_p_2")] == 32 and expected[("nfet", "ph1_p_2")] == 12
    assert sum(expected.values()) == sum(n + p for chain in STAGES.values() for n, p in chain)


def test_layout_pins_lie_on_their_edges(drawn_buffers):
    script, drawn, _ = drawn_buffers
    x1, y1, x2, y2 = drawn.bbox
    assert drawn.size == (round(x2 - x1, 3), round(y2 - y1, 3))
    assert set(drawn.pins) == set(ClockBuffers().ports) == set(script.ports)
    for net in EDGES["left"]:
        assert drawn.pins[net].x1 == x1, net
    for net in EDGES["top"]:
        assert drawn.pins[net].y2 == y2, net
    for net in EDGES["right"]:
        assert drawn.pins[net].x2 == x2, net
    for net in EDGES["bottom"]:
        assert drawn.pins[net].y1 == y1, net
    assert {pin.layer for pin in drawn.pins.values()} == {"met3"}
    print(f"clock_buffers: {drawn.size[0]:g} x {drawn.size[1]:g} um")
    for net, pin in drawn.pins.items():
        print(f"  {net:7s} ({pin.x1:g}, {pin.y1:g}) ({pin.x2:g}, {pin.y2:g})")


def test_pin_one_grid_step_off_its_edge_fails(drawn_buffers):
    _, drawn, _ = drawn_buffers
    check_pins(drawn.pins, drawn.bbox)
    for net, shift in (("ph1d_n", (0.005, 0, 0.005, 0)), ("ph2_p", (0, -0.005, 0, -0.005)),
                       ("PH2D", (-0.005, 0, -0.005, 0)), ("VSSA", (0, 0.005, 0, 0.005))):
        pin = drawn.pins[net]
        moved = Rect(pin.layer, *(round(a + b, 3) for a, b in zip((pin.x1, pin.y1, pin.x2, pin.y2), shift)), net)
        with pytest.raises(LayoutError, match=f"{net} is not on the"):
            check_pins({**drawn.pins, net: moved}, drawn.bbox)
    with pytest.raises(LayoutError, match="ph1_n has no pin"):
        check_pins({net: pin for net, pin in drawn.pins.items() if net != "ph1_n"}, drawn.bbox)
    with pytest.raises(LayoutError, match="nokit is no port"):
        check_pins({**drawn.pins, "nokit": drawn.pins["VDDA"]}, drawn.bbox)


def test_output_lines_are_wide(drawn_buffers):
    script, _, _ = drawn_buffers
    widths = [min(rect.width, rect.height) for rect in script.rects if rect.layer == "met3" and rect.net in OUTPUTS]
    assert min(widths) >= LINE_LEAST
    check_lines(script)


def lines_of(widths):
    script = MagicScript("lines")
    for index, output in enumerate(OUTPUTS):
        script.rect("met3", 0, 2 * index, 5, round(2 * index + 0.6, 3), output)
    for index, width in enumerate(widths):
        script.rect("met3", 10 + 2 * index, 0, round(10 + 2 * index + width, 3), 5, "ph1_p")
    return script


def test_line_just_under_the_least_width_fails():
    check_lines(lines_of([0.5]))
    with pytest.raises(LayoutError, match=r"ph1_p is 0.495 um wide"):
        check_lines(lines_of([0.495]))
    for widths in ([0.45, 0.48], [0.48, 0.45]):
        with pytest.raises(LayoutError, match=r"0.45 um wide"):
            check_lines(lines_of(widths))
    bare = MagicScript("lines")
    bare.rect("met3", 0, 0, 5, 0.6, "ph1_n")
    with pytest.raises(LayoutError, match="no met3 line for ph1_p"):
        check_lines(bare)


def test_layout_has_no_generator_shorts(drawn_buffers, monkeypatch):
    script, drawn, _ = drawn_buffers
    assert find_shorts(script) == []

    # the ph2d_p line laid straight on top of the ph2d_n pad must be caught
    monkeypatch.setattr(clock_layout, "CROSSING", 0.0)
    with pytest.raises(DeviceError, match="generator shorts: met3 ph2d_"):
        ClockBuffers().layout()


def test_layout_groups_have_their_own_rings(drawn_buffers):
    _, drawn, ring_of = drawn_buffers
    groups = drawn.group_boxes()
    assert len(groups) == 2 * sum(len(chain) for chain in STAGES.values()) == len(drawn.rings)
    assert set(ring_of) == set(groups)
    for name, boxes in groups.items():
        holding = [ring for ring in drawn.rings if ring.net == ring_of[name]
                   and all(ring.x1 < x1 < x2 < ring.x2 and ring.y1 < y1 < y2 < ring.y2 for x1, y1, x2, y2 in boxes)]
        assert len(holding) == 1, name
        assert ring_of[name] == ("VSSA" if name.endswith("nmos") else "VDDA")


def test_buffer_netlist_must_match_the_ports(tmp_path):
    with pytest.raises(ClockError, match="no buffer netlist"):
        read_buffers(tmp_path / "none.spice")
    ports = " ".join(ClockBuffers().ports)
    body = "m1 ph1_n PH1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    swapped = ports.replace("PH1 PH1D", "PH1D PH1")
    for text, message in ((f".subckt other {ports}\n{body}.ends\n", "defines no clock_buffers"),
                          (f".subckt clock_buffers {swapped}\n{body}.ends\n", "are not")):
        path = tmp_path / "buffers.spice"
        path.write_text(text)
        with pytest.raises(ClockError, match=message):
            read_buffers(path)
    path.write_text(f".subckt clock_buffers {ports}\n{body}.ends\n")
    assert read_buffers(path) == path
    with pytest.raises(ClockError, match="its own stages"):
        run_bench(corners()["ss"], tmp_path, stages=STAGES, netlist=path)


def merged_fingers(text, source="extracted netlist"):
    """The flat cell with every set of fingers that agree in model, nets in
    order and every parameter written as one device with m. The circuit is
    the same, and ngspice evaluates far fewer devices; the capacitors and
    resistors are kept as read."""
    flat = simnet.read_flat(text, source)
    counts = {}
    for device in flat.devices:
        if not device.is_mos or len(device.nodes) != 4:
            raise ClockError(f"{source}: {device.name} is not a four-terminal MOS")
        parameters = tuple(sorted((name, value) for name, value in device.parameters if name != "m"))
        key = (device.model, tuple(device.nodes), parameters)
        counts[key] = counts.get(key, 0) + device.count
    lines = [f".subckt {flat.cell} {' '.join(flat.ports)}"]
    for index, ((model, nodes, parameters), count) in enumerate(counts.items()):
        words = [f"X{index}", *nodes, model, *(f"{name}={value}" for name, value in parameters), f"m={count}"]
        lines.append(" ".join(words))
    lines += [f"R{index} {a} {b} {ohms!r}" for index, (a, b, ohms) in enumerate(flat.resistors)]
    lines += [f"C{index} {a} {b} {farads!r}" for index, (a, b, farads) in enumerate(flat.capacitors)]
    lines.append(f".ends {flat.cell}")
    return "\n".join(lines) + "\n"


FINGERS = """* probe
.subckt probe A Y VDDA VSSA
X0 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X2 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.14 ps=1.28 w=1 l=0.15
X3 VSSA A Y VSSA sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X4 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15 m=2
X5 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
C0 Y VSSA 2.94047e-15
C1 A Y 2.06e-18
.ends probe
"""


def test_equal_fingers_merge_and_others_stay():
    merged = simnet.read_flat(merged_fingers(FINGERS))
    devices = [(device.nodes, device.get("ad"), device.count) for device in merged.devices]
    assert devices == [(["Y", "A", "VSSA", "VSSA"], "0.14", 2), (["Y", "A", "VSSA", "VSSA"], "0.285", 1),
                       (["VSSA", "A", "Y", "VSSA"], "0.14", 1), (["Y", "A", "VDDA", "VDDA"], "0.14", 3)]
    assert merged.capacitors == [("Y", "VSSA", 2.94047e-15), ("A", "Y", 2.06e-18)]
    assert merged.ports == ["A", "Y", "VDDA", "VSSA"]


def test_fingers_differing_in_one_parameter_stay_apart():
    for first, second in (("l=0.15", "l=0.16"), ("l=0.16", "l=0.15")):
        lines = FINGERS.splitlines()
        lines[2] = lines[2].replace("l=0.15", first)
        lines[3] = lines[3].replace("l=0.15", second)
        merged = simnet.read_flat(merged_fingers("\n".join(lines)))
        assert sorted(device.get("l") for device in merged.devices if device.get("ad") == "0.14"
                      and device.nodes[0] == "Y" and "nfet" in device.model) == ["0.15", "0.16"]


def test_garbled_or_foreign_netlist_fails_the_merge():
    with pytest.raises(SimnetError, match="holds no subcircuit"):
        merged_fingers("* nothing\n")
    with pytest.raises(SimnetError, match="is not a number"):
        merged_fingers(FINGERS.replace("2.06e-18", "oops"))
    with pytest.raises(ClockError, match="X9 is not a four-terminal MOS"):
        merged_fingers(FINGERS.replace(".ends", "X9 A Y sky130_fd_pr__res_generic_po w=1 l=2\n.ends"))


@pytest.fixture(scope="module")
def extracted_buffers(tmp_path_factory):
    """The cell written to its own folder, extracted by signoff and written
    again with its equal fingers merged."""
    folder = tmp_path_factory.mktemp("clock_cell")
    write_views("clock_buffers", folder)
    config = folder / "clocks.toml"
    config.write_text(f'include = "{ROOT / "signoff" / "integrator.limits.toml"}"\nname = "clock_cell"\n'
                      f'[library]\ncells = ["clock_buffers"]\nlayout = "{folder}/gds/{{cell}}.gds"\n'
                      f'schematic = "{folder}/spice/{{cell}}.spice"\nparasitics = "c"\n')
    extracted = extract(folder, config, ["clock_buffers"])["clock_buffers"]
    netlist = folder / "clock_buffers.merged.spice"
    netlist.write_text(merged_fingers(extracted.read_text(), str(extracted)))
    return extracted, netlist


def test_merged_buffers_keep_every_finger(extracted_buffers):
    extracted, merged = extracted_buffers

    def fingers(path):
        found = Counter()
        for device in simnet.read_flat_file(path).devices:
            found[(device.model, device.nodes[1], device.get("w"), device.get("l"))] += device.count
        return found

    assert fingers(merged) == fingers(extracted)
    assert sum(fingers(extracted).values()) == sum(n + p for chain in STAGES.values() for n, p in chain)
    assert simnet.read_flat_file(merged).capacitors == simnet.read_flat_file(extracted).capacitors


def test_extracted_buffers_open_the_switches_in_time_at_ss(extracted_buffers, timings, tmp_path):
    assert "clock_buffers" in CELLS
    _, merged = extracted_buffers
    timing = run_bench(corners()["ss"], tmp_path, netlist=merged)
    for phase in clocks.TIMED:
        print(f"extracted at ss: {phase} margin {timing.margins[phase] * 1e12:.0f} ps "
              f"(schematic {timings['ss'].margins[phase] * 1e12:.0f} ps)")
    check_opening(timing)
    for phase in clocks.TIMED:
        # the cell's own wiring only adds load
        assert timing.margins[phase] < timings["ss"].margins[phase]


# ---------------------------------------------------------------------------
# Edges of the checks
# ---------------------------------------------------------------------------

def timing_at(late, off):
    """PH1 with its later half off at `off` and the other 100 ps earlier,
    PH1D falling at 25.5 ns; PH2 with 300 ps to spare."""
    early = off - 100e-12
    figures = {"fall_ph1d": 25.5e-9, "fall_ph2d": 50.5e-9, "off_ph2_n": 50.2e-9, "off_ph2_p": 50.1e-9,
               "off_ph1_n": off if late == "n" else early, "off_ph1_p": off if late == "p" else early}
    return clocks.Timing("ss", 1.8, {}, figures, clocks.WIRING)


@pytest.mark.parametrize("late", ["n", "p"])
def test_switch_off_exactly_as_the_delayed_phase_falls_passes(late):
    margins = check_opening(timing_at(late, 25.5e-9))
    assert margins["PH1"] == 0.0
    assert margins["PH2"] == pytest.approx(300e-12)


@pytest.mark.parametrize("late", ["n", "p"])
def test_switch_off_a_picosecond_after_the_delayed_phase_fails(late):
    with pytest.raises(ClockError, match=r"^ss: top-plate switches open after the delayed phase: PH1 by 1 ps$"):
        check_opening(timing_at(late, 25.501e-9))


@pytest.mark.parametrize("count", [10, 9])
def test_sweep_file_needs_ten_rows(tmp_path, count):
    path = tmp_path / "off.txt"
    rows = "".join(f"{index * 0.01:g} 1e-6 -1e-6\n" for index in range(count))
    path.write_text("v-sweep i(vhigh0) i(vhigh1)\n" + rows)
    if count == 10:
        assert len(read_columns(path, 2, "sweep")) == 10
    else:
        with pytest.raises(ClockError, match="off.txt holds 9 rows"):
            read_columns(path, 2, "sweep")
