# ============================================================================
# test_integrator.py: integrator netlist, planted cases and cross-checks
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from drover import caparray
from drover.clocks import ClockBuffers
from drover.gmid import NUMBER, corners, model_header, run_ngspice
from drover.integrator import PORTS, SELECT_INVERTER, Integrator
from drover.netlist import subcircuits
from drover.primitives.cmos_switch import INPUT, REF_N, REF_P, TOP_PLATE
from drover.primitives.mos import Mos

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).parent / "cases" / "integrator"
NETLIST = ROOT / "build" / "spice" / "integrator.spice"
CONFIG  = "signoff/integrator.toml"

A1       = 0.5
BETA     = 0.593           # the ota bench's feedback factor
COX      = 8.3e-15         # F/um2, 1.8 V devices (toxe 4.15 nm)
OVERLAP  = 0.5e-15         # F/um of gate edge, both sides together
FS       = 20e6


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "-s", "build/spice/integrator.spice"], cwd=ROOT, check=True, capture_output=True)
    return NETLIST.read_text()


def test_pins_follow_the_block_table(netlist):
    ports = subcircuits(netlist)["integrator"]["ports"]
    assert [port.upper() for port in ports] == list(PORTS)
    assert PORTS[:8] == ("VDDA", "VSSA", "INP", "INN", "VREFP", "VREFN", "VCM", "IBIAS")
    assert [f"D{i}" for i in range(15)] == list(PORTS[12:27])


def test_cf_joins_each_summing_node_to_its_own_output(netlist):
    array = caparray.build_array()
    cf = {(site.top, site.bottom) for site in array.sites.values() if site.kind == "cf"}
    assert cf == {("SUMP", "OUTP"), ("SUMN", "OUTN")}
    instances = subcircuits(netlist)["integrator"]["instances"]
    ota = [nets for _, nets, callee in instances if callee == "ota"]
    assert ota == [["sump", "sumn", "outp", "outn", "vcm", "ibias", "vdda", "vssa"]]


def test_every_unit_has_its_own_input_and_reference_switches(netlist):
    instances = {name: nets for name, nets, _ in subcircuits(netlist)["integrator"]["instances"]}
    for side in "pn":
        for i in range(15):
            bottom = f"b{side}{i}"
            for name in (f"xin_{side}{i}", f"xref_{side}_hi{i}", f"xref_{side}_lo{i}"):
                assert bottom in instances[name], name


# ---------------------------------------------------------------------------
# Runs on patched copies and on the tree
# ---------------------------------------------------------------------------

def copy_with(patch, folder):
    """The project without its build, with one patch applied."""
    target = folder / "copy"
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__"))
    (target / ".venv").symlink_to(ROOT / ".venv")
    if patch:
        subprocess.run(["patch", "-p1", "--fuzz=0", "-s", "-i", str(CASES / patch)], cwd=target, check=True)
    subprocess.run(["make", "-s", "build/spice/integrator.spice"], cwd=target, check=True, capture_output=True)
    return target


def bench_in(project, bench, figure, corner="tt"):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "--samples", "0"],
                          cwd=project, capture_output=True, text=True)
    match = re.search(rf"\b{figure}=({NUMBER})", done.stdout)
    assert match, done.stdout + done.stderr
    return float(match.group(1))


def deck_run(folder, body, netlist=NETLIST, corner="tt"):
    corner = corners()[corner]
    header = "\n".join([model_header(corner).rstrip(), f".param vdd={corner.vdd:g}",
                        f".include {Path(netlist).resolve()}"])
    lines = body.splitlines()
    if "MODELS" in lines:
        text = "\n".join(header if line == "MODELS" else line for line in lines)
    else:
        text = "\n".join([lines[0], header] + lines[1:])
    log = run_ngspice(folder, text + "\n", "integrator case")
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", log, re.M)}


def cross_check_deck():
    """The settle bench with its operating point first, PH1 high, and two
    readings inside the held PH2 of cycle 4, 8 and 12 ns after it starts,
    where the settling is linear."""
    text = (ROOT / "benches" / "settle.sp").read_text()
    static = "op\nlet static_ma = -1000 * i(vdda)\nprint static_ma\n"
    extra = """meas tran va find vout at=233n
meas tran vb find vout at=237n
let tau_ns = 4 / ln(abs(va - long4) / abs(vb - long4))
print error_pct supply_ma tau_ns
"""
    tran = re.search(r"^tran ", text, re.M)
    assert tran, "settle.sp has no tran line"
    text = text[:tran.start()] + static + text[tran.start():]
    return text.replace("print error_pct supply_ma vref_charge_pc step4 step6 error4 error6\n", extra)


def sampling_deck():
    """The circuit of settle_edges up to its control block, with the control
    block of the sampling row alone: cycles 0 to 2 and the long-PH1 twin,
    under half of the bench's simulated time."""
    text = (ROOT / "benches" / "settle_edges.sp").read_text()
    return text[:text.index(".control")] + (CASES / "sampling_control.sp").read_text()


SAMPLING_NAMES = {"v0", "v1", "sample_step", "step1", "rest", "step1_rest", "twin", "vtwin", "change",
                  "sample_error_pct"}


def sampling_lines_apart(bench, control):
    """Lines of the cut control block that the bench lacks, and lines of the
    bench's control block on the sampling row's names that the cut block
    lacks. Prints and comments are left out."""
    def lines(text):
        found = [" ".join(line.split()) for line in text.splitlines()]
        return [line for line in found if line and not line.startswith(("*", "print"))]

    theirs = lines(bench[bench.index(".control"):])
    ours = lines(control)
    extra = [line for line in ours if line not in theirs]
    lacking = [line for line in theirs if SAMPLING_NAMES & set(re.findall(r"\w+", line)) and line not in ours]
    return extra, lacking


@pytest.fixture(scope="module")
def runs(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("integrator")

    def patched(patch, bench="settle", figure="error_pct", corner="tt"):
        return bench_in(copy_with(patch, folder / patch.split(".")[0]), bench, figure, corner)

    def weak_input():
        copy = copy_with("input_switch_weak.patch", folder / "input_switch_weak")
        return deck_run(folder / "weak_input_run", sampling_deck(), copy / "build" / "spice" / "integrator.spice",
                        "ss")["sample_error_pct"]

    def offset():
        copy = copy_with("sump_offset.patch", folder / "offset")
        body = (CASES / "zero_steps.sp").read_text()
        return deck_run(folder / "offset_run", body, copy / "build" / "spice" / "integrator.spice")

    jobs = {
        "cf_halved": lambda: patched("cf_halved.patch"),
        "ota_swapped": lambda: patched("ota_inputs_swapped.patch"),
        "weak_input": weak_input,
        "offset": offset,
        "cross": lambda: deck_run(folder / "cross", cross_check_deck()),
    }
    # Under xdist the other worker holds the second core, and more runs at
    # once than cores only add to the core time, so the jobs go one at a time.
    workers = 1 if os.environ.get("PYTEST_XDIST_WORKER") else 2
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# ---------------------------------------------------------------------------
# Planted cases
# ---------------------------------------------------------------------------

def test_cf_halved_fails_the_settling_row(runs):
    assert runs["cf_halved"] == 100


def test_ota_inputs_swapped_fail_the_sign_check(runs):
    assert runs["ota_swapped"] == 100


def test_weak_input_switch_fails_the_sampling_row(runs):
    assert runs["weak_input"] > 0.01


def test_sampling_deck_is_the_benchs_sampling_row():
    bench = (ROOT / "benches" / "settle_edges.sp").read_text()
    assert sampling_lines_apart(bench, (CASES / "sampling_control.sp").read_text()) == ([], [])
    assert sampling_deck().startswith(bench[:bench.index(".control")])


def test_sampling_deck_drifting_from_the_bench_fails():
    bench = (ROOT / "benches" / "settle_edges.sp").read_text()
    control = (CASES / "sampling_control.sp").read_text()
    moved = "meas tran v1     find vout at=98.0n"
    extra, lacking = sampling_lines_apart(bench.replace("meas tran v1     find vout at=98.5n", moved), control)
    assert extra == ["meas tran v1 find vout at=98.5n"]
    assert lacking == ["meas tran v1 find vout at=98.0n"]
    extra, lacking = sampling_lines_apart(bench, control.replace("/ 0.5\n", "/ 0.25\n"))
    assert extra == ["let sample_error_pct = 100 * abs($change) / 0.25"]
    assert lacking == ["let sample_error_pct = 100 * abs($change) / 0.5"]
    with pytest.raises(ValueError):
        sampling_lines_apart(bench.replace(".control", ".c0ntrol"), control)


def test_offset_at_sump_ramps_the_output_by_a1_per_cycle(runs):
    ramp = runs["offset"]["ramp_mv"]
    assert abs(ramp) == pytest.approx(A1 * 1.0, rel=0.2)


# ---------------------------------------------------------------------------
# Cross-checks
# ---------------------------------------------------------------------------

def test_settling_time_constant_against_the_ota_bandwidth(runs, ota_bench):
    expected_ns = 1e3 / (2 * math.pi * BETA * ota_bench["tt"]["ugb_mhz"])
    assert runs["cross"]["tau_ns"] == pytest.approx(expected_ns, rel=0.3)


def gate_area_and_edge():
    """um2 and um of the gates that switch once a cycle. Every clock-line
    gate does. Of the reference select only the gates on PH2D do, and for
    each element only one of its two select paths: the NAND's when D is
    asserted, the NOR's when not, each with one inverter and one switch of
    each polarity."""
    area = edge = 0.0

    def add(mos, count, fingers=None):
        nonlocal area, edge
        width = mos.w * (mos.fingers if fingers is None else fingers)
        area += count * width * mos.l
        edge += count * width

    clocks = ClockBuffers()
    for output in clocks.stages:
        for inverter in clocks.chain(output):
            add(inverter.nmos, 1)
            add(inverter.pmos, 1)
    for switch, count in ((TOP_PLATE, 4), (INPUT, 30), (REF_N, 15), (REF_P, 15)):
        for mos in (switch.n, switch.p):
            if mos is not None:
                add(mos, count)
    integrator = Integrator()
    for gate, (n_fingers, p_fingers) in ((integrator.nand, (2, 2)), (integrator.nor, (1, 4))):
        add(Mos("nfet_01v8", gate.w, gate.l), 15, n_fingers)
        add(Mos("pfet_01v8", gate.w, gate.l), 15, p_fingers)
    add(SELECT_INVERTER.nmos, 15)
    add(SELECT_INVERTER.pmos, 15)
    return area, edge


def test_supply_against_operating_point_and_switched_charge(runs):
    area, edge = gate_area_and_edge()
    switched = (area * COX + edge * OVERLAP) * corners()["tt"].vdd * FS
    expected_ma = runs["cross"]["static_ma"] + 1e3 * switched + 0.010
    assert runs["cross"]["supply_ma"] == pytest.approx(expected_ma, rel=0.1)


def test_settles_within_the_row_at_tt(runs):
    assert 0 <= runs["cross"]["error_pct"] < 0.05
