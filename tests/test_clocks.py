# ============================================================================
# test_clocks.py: clock buffers on the switch loads over the corners
# ============================================================================

import dataclasses
import math
import re
from io import StringIO

import hdl21 as h
import pytest

from drover import clocks
from drover.clocks import (DELAY, LOADS, OUTPUTS, PHASES, STAGES, ClockBuffers, ClockError, bench_deck,
                           check_opening, measures, off_level, parse_measures, read_columns, run_bench)
from drover.gmid import SweepError, corners, run_ngspice
from drover.netlist import check_models, subcircuits
from drover.primitives.inverter import RING_GAP, Inverter
from drover.primitives.mos import DeviceError

CORNERS = ("tt", "ss", "ff")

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
