# ============================================================================
# test_cap_drive.py: cap bench DAC drive against the one-plate drive
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CONFIG, ROOT, extract
from drover.weights import ELEMENTS, figures, read_weights

BENCH     = ROOT / "benches" / "cap.sp"
ONE_PLATE = ROOT / "tests" / "cases" / "caparray" / "cap_one_plate.sp"
TIMEOUT   = 60

# Model cards of the tt corner, in the order of signoff's own run deck.
TT_MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|could not find|simulation\(s\) aborted|no such command|"
                     r"unable to open|undefined parameter|not a valid .* line|too (few|many) parameters",
                     re.I | re.M)

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

# On the interleaved array of the first layout the DAC drive took 0.86 to
# 1.14 fF of cross term off each weight and the drives differed by up to
# 0.0721 % about the mean (the caparray datasheet, Section 4). With the
# sides apart they must agree within AGREE_PCT.
AGREE_PCT   = 0.005
PLANTED     = 1e-15


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def model_header():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in TT_MODELS:
        path = combined / name
        assert path.is_file(), f"model file missing: {path}"
        lines.append(f".include {path}")
    return lines + [".temp 27", ".param vdd=1.8"]


def run_bench(deck, netlist, folder):
    """Weights (P, N) of a cap deck on an extracted caparray netlist."""
    deck, netlist, folder = Path(deck), Path(netlist), Path(folder)
    assert deck.is_file(), f"deck missing: {deck}"
    assert netlist.is_file(), f"netlist missing: {netlist}"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    folder.mkdir(parents=True, exist_ok=True)
    title, *body = deck.read_text().splitlines()
    lines = [title, *model_header(), f".include {netlist}", *body]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=TIMEOUT)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, log
    failed = FAILURE.findall(log)
    assert not failed, log
    return read_weights(folder / "weights.txt")


_CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def couplings(netlist):
    """Capacitance between every pair of nets of an extracted netlist, in F."""
    netlist = Path(netlist)
    assert netlist.is_file(), f"netlist missing: {netlist}"
    found = {}
    for line in netlist.read_text().splitlines():
        if line[:1] not in ("C", "c"):
            continue
        match = _CAPACITOR.match(line.strip())
        assert match, f"unparsed capacitor in {netlist}: {line.strip()[:80]}"
        first, second, value = match.groups()
        pair = frozenset((first.upper(), second.upper()))
        found[pair] = found.get(pair, 0.0) + float(value)
    assert found, f"no capacitors in {netlist}"
    return found


def cross_term(found, plate, half):
    """Capacitance from one bottom plate to the other side's half."""
    return sum(found.get(frozenset((plate, net)), 0.0) for net in half)


def shifts_pct(before, after):
    return [100.0 * (new / old - 1.0) for old, new in zip(before, after, strict=True)]


def relative_pct(weights):
    mean = sum(weights) / len(weights)
    return [100.0 * (weight / mean - 1.0) for weight in weights]


def worst(values):
    """The value of largest magnitude, the first of equals."""
    values = list(values)
    assert values, "no values to judge"
    return max(values, key=abs)


# ---------------------------------------------------------------------------
# Both drives on one extraction
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cap_drive")
    return extract(folder, CONFIG, ["caparray"])["caparray"]


@pytest.fixture(scope="module")
def drives(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cap_drive_runs")
    one_plate = run_bench(ONE_PLATE, extracted, folder / "one_plate")
    dac = run_bench(BENCH, extracted, folder / "dac")
    return {"one_plate": dict(zip("pn", one_plate)), "dac": dict(zip("pn", dac))}


@pytest.mark.parametrize("side", ["p", "n"])
def test_drives_agree_weight_by_weight(drives, side):
    shifts = shifts_pct(drives["one_plate"][side], drives["dac"][side])
    assert len(shifts) == ELEMENTS
    assert abs(worst(shifts)) <= AGREE_PCT, shifts


def test_drives_agree_on_the_spread(drives):
    before = figures(drives["one_plate"]["p"], drives["one_plate"]["n"])
    after = figures(drives["dac"]["p"], drives["dac"]["n"])
    for name in ("spread_p_pct", "spread_n_pct", "weight_spread_pct"):
        assert abs(after[name] - before[name]) <= AGREE_PCT, (name, before[name], after[name])


# ---------------------------------------------------------------------------
# Hand check of the cross term
# ---------------------------------------------------------------------------

HALF = {"p": ("SUMP", "TOPP"), "n": ("SUMN", "TOPN")}
OTHER_PLATE = {"p": "BN", "n": "BP"}


@pytest.mark.parametrize("side", ["p", "n"])
def test_cross_terms_are_under_the_agreement(drives, extracted, side):
    found = couplings(extracted)
    weights = drives["one_plate"][side]
    for element in range(ELEMENTS):
        cross = cross_term(found, f"{OTHER_PLATE[side]}{element}", HALF[side])
        assert 100.0 * cross / weights[element] <= AGREE_PCT, (element, cross)


def planted(extracted, folder, plate, net):
    """A copy of the extraction with PLANTED farads from plate to net."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(extracted).read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends"))
    lines.insert(end, f"Cplanted {plate} {net} {PLANTED}")
    path = folder / "planted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("side, net", [("p", "TOPP"), ("p", "SUMP"), ("n", "TOPN"), ("n", "SUMN")])
def test_planted_cross_term_comes_off_its_weight(drives, extracted, tmp_path, side, net):
    """1 fF from element 0's other-side plate into this half: the DAC drive
    must take exactly that off element 0 and nothing off the others, and
    the one-plate drive must not see it."""
    netlist = planted(extracted, tmp_path, f"{OTHER_PLATE[side]}0", net)
    dac = dict(zip("pn", run_bench(BENCH, netlist, tmp_path / "dac")))[side]
    one_plate = dict(zip("pn", run_bench(ONE_PLATE, netlist, tmp_path / "one_plate")))[side]
    change = [new - old for old, new in zip(drives["dac"][side], dac)]
    assert change[0] == pytest.approx(-PLANTED, rel=0.02), change[0]
    assert max(abs(value) for value in change[1:]) < 0.02 * PLANTED, change
    assert max(abs(new - old) for old, new in zip(drives["one_plate"][side], one_plate)) < 0.02 * PLANTED


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert worst([0.1, -0.3]) == -0.3
    assert worst([-0.3, 0.1]) == -0.3
    assert worst([0.2, 0.5]) == 0.5
    assert worst([0.5, 0.2]) == 0.5


def test_worst_of_nothing_fails():
    with pytest.raises(AssertionError):
        worst([])


def test_shifts_need_equal_lengths():
    with pytest.raises(ValueError):
        shifts_pct([1.0, 2.0], [1.0])


def test_cross_term_adds_both_nets_of_the_half(tmp_path):
    netlist = tmp_path / "caparray.spice"
    netlist.write_text(".subckt caparray BN0 TOPP SUMP SUMN\nC0 BN0 TOPP 1e-15\nC1 SUMP BN0 0.2e-15\n"
                       "C2 BN0 SUMN 5e-15\nC3 BN0 TOPP 0.1e-15\n.ends\n")
    found = couplings(netlist)
    assert cross_term(found, "BN0", HALF["p"]) == pytest.approx(1.3e-15)
    assert cross_term(found, "BN1", HALF["p"]) == 0.0


def test_couplings_refuse_a_garbled_capacitor(tmp_path):
    netlist = tmp_path / "caparray.spice"
    netlist.write_text(".subckt caparray BN0 TOPP\nC0 BN0 TOPP 1f5\n.ends\n")
    with pytest.raises(AssertionError, match="unparsed"):
        couplings(netlist)


def test_couplings_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        couplings(tmp_path / "nokit.spice")


def test_bench_on_a_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        run_bench(BENCH, tmp_path / "nokit.spice", tmp_path / "run")


def test_bench_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no caparray\n")
    with pytest.raises(AssertionError, match="unknown subckt"):
        run_bench(BENCH, netlist, tmp_path / "run")
