# ============================================================================
# test_twins.py: coupling check between the integrator's halves
# ============================================================================

import pytest

from conftest import ROOT, once, shared_folder, signoff_extraction
from drover import simnet, twins
from drover.simnet import read_flat
from drover.twins import TwinError

CASES = ROOT / "tests" / "cases" / "twins"
APART = CASES / "apart.spice"
NETLIST = ROOT / "build" / "sim" / "integrator.spice"

GROUNDS = {"SUMP": 100, "TOPP": 50, "SUMN": 90, "TOPN": 40, "OUTP": 200, "OUTN": 210}


def netlist(couplings, grounds=GROUNDS, extra=()):
    """A flat cell with each twin net on VSSA and the given couplings (fF)."""
    ports = [net for net in ("SUMP", "SUMN", "OUTP", "OUTN") if net in grounds]
    lines = ["* twins case", f".subckt twins {' '.join(ports)} VSSA"]
    for net, femtofarads in grounds.items():
        lines.append(f"C{len(lines)} {net} VSSA {femtofarads}f")
    for first, second, femtofarads in couplings:
        lines.append(f"C{len(lines)} {first} {second} {femtofarads}f")
    lines += list(extra) + [".ends twins", ""]
    return read_flat("\n".join(lines), "case")


def verdicts(flat):
    return {row.name: row.verdict for row in twins.judge(twins.figures(flat)) if row.limit is not None}


# ---------------------------------------------------------------------------
# Figures against hand sums
# ---------------------------------------------------------------------------

def test_apart_case_figures_equal_the_hand_sum():
    found = twins.figures(simnet.read_flat_file(APART))
    assert found == {"halves": 18.0, "SUMP-SUMN": 5.0, "TOPP-TOPN": 6.0, "OUTP-OUTN": 12.0, "SUM-OUT": 3.0,
                     "ground P": 159.0, "ground N": 131.0}


def test_apart_case_passes_on_the_command_line(capsys):
    assert twins.main([str(APART)]) == 0
    printed = capsys.readouterr().out
    assert "over" not in printed
    assert "SUMP-SUMN" in printed and "ground N" in printed


def test_ground_leaves_out_couplings_inside_and_between_halves():
    flat = netlist([("SUMP", "TOPP", 30), ("SUMP", "SUMN", 5), ("TOPN", "OUTP", 8)])
    found = twins.figures(flat)
    assert found["ground P"] == 150.0
    assert found["ground N"] == 138.0


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

LIMIT_CASES = {
    "halves":    [("SUMP", "SUMN", 10), ("TOPP", "TOPN", 10), ("SUMP", "TOPN", 10), ("TOPP", "SUMN", None)],
    "SUMP-SUMN": [("SUMP", "SUMN", None)],
    "TOPP-TOPN": [("TOPP", "TOPN", None)],
    "OUTP-OUTN": [("OUTP", "OUTN", None)],
    "SUM-OUT":   [("SUMP", "OUTN", 10), ("SUMN", "OUTP", None)],
}


def limit_case(name, total):
    """The row's couplings summing to total fF, the last one taking the rest."""
    fixed = sum(value for _, _, value in LIMIT_CASES[name] if value is not None)
    return netlist([(first, second, value if value is not None else round(total - fixed, 6))
                    for first, second, value in LIMIT_CASES[name]])


@pytest.mark.parametrize("name", LIMIT_CASES)
def test_just_over_the_limit_fails(name):
    limit = dict((row, limit) for row, _, limit in twins.LIMITS)[name]
    assert verdicts(limit_case(name, limit + 0.01))[name] == "over"


@pytest.mark.parametrize("name", LIMIT_CASES)
@pytest.mark.parametrize("below", [0.0, 0.01], ids=["at", "under"])
def test_at_or_just_under_the_limit_passes(name, below):
    limit = dict((row, limit) for row, _, limit in twins.LIMITS)[name]
    assert set(verdicts(limit_case(name, limit - below)).values()) == {"ok"}


def test_over_case_exits_non_zero(tmp_path, capsys):
    path = tmp_path / "over.spice"
    path.write_text(APART.read_text().replace("C0  SUMP SUMN 5f", "C0  SUMP SUMN 20.01f"))
    assert twins.main([str(path)]) == 1
    assert "SUMP-SUMN" in capsys.readouterr().err


@pytest.mark.parametrize("over, under", [("SUMP", "TOPP"), ("TOPP", "SUMP")])
def test_only_the_row_over_is_marked(over, under):
    twin = {"SUMP": "SUMN", "TOPP": "TOPN"}
    found = verdicts(netlist([(over, twin[over], 25), (under, twin[under], 12)]))
    assert found[f"{over}-{twin[over]}"] == "over"
    assert found[f"{under}-{twin[under]}"] == "ok"


# ---------------------------------------------------------------------------
# Counting
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("SUMP", "SUMN"), ("TOPP", "TOPN"), ("SUMP", "TOPN"),
                                           ("TOPP", "SUMN"), ("OUTP", "OUTN"), ("SUMP", "OUTN"),
                                           ("SUMN", "OUTP")])
def test_both_orders_of_the_terminals_read_alike(first, second):
    forward = twins.figures(netlist([(first, second, 7)]))
    backward = twins.figures(netlist([(second, first, 7)]))
    assert forward == backward
    assert sum(forward[name] for name, _, _ in twins.LIMITS) >= 7.0


def test_names_differ_in_case():
    upper = twins.figures(netlist([("TOPP", "TOPN", 9)]))
    lower = twins.figures(netlist([("topp", "topn", 9)], {net.lower(): value for net, value in GROUNDS.items()}))
    assert upper == lower
    assert upper["TOPP-TOPN"] == 9.0


def test_subnodes_are_counted():
    extra = ["R1 SUMP SUMP.n1 5", "R2 SUMN SUMN.n2 5"]
    flat = netlist([("SUMP.n1", "SUMN", 3), ("SUMN.n2", "SUMP", 4), ("SUMP.n1", "SUMN.n2", 5),
                    ("SUMP.n1", "VSSA", 11), ("SUMP.n1", "SUMP", 1)], extra=extra)
    found = twins.figures(flat)
    assert found["SUMP-SUMN"] == 12.0
    assert found["halves"] == 12.0
    assert found["ground P"] == 161.0


def test_a_capacitor_counts_once_in_each_row():
    found = twins.figures(netlist([("SUMP", "SUMN", 15)]))
    assert found["halves"] == 15.0
    assert found["SUMP-SUMN"] == 15.0
    assert found["TOPP-TOPN"] == 0.0


def test_no_coupling_between_twins_reads_zero_and_passes():
    flat = netlist([])
    found = twins.figures(flat)
    assert all(found[name] == 0.0 for name, _, _ in twins.LIMITS)
    assert set(verdicts(flat).values()) == {"ok"}


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net", twins.TWIN_NETS)
def test_a_missing_twin_net_fails(net):
    grounds = {name: value for name, value in GROUNDS.items() if name != net}
    with pytest.raises(TwinError, match=f"missing: {net}"):
        twins.figures(netlist([], grounds))


@pytest.mark.parametrize("half", [twins.HALF_P, twins.HALF_N])
def test_a_half_without_capacitors_fails(half):
    grounds = {name: value for name, value in GROUNDS.items() if name not in half}
    extra = [f"R{index} {net} VSSA 1k" for index, net in enumerate(half)]
    with pytest.raises(TwinError, match="no capacitor"):
        twins.figures(netlist([], grounds, extra))


@pytest.mark.parametrize("line", ["C0  SUMP SUMN fivef", "C0  SUMP SUMN", "C0  SUMP"],
                         ids=["word", "no value", "one terminal"])
def test_a_garbled_capacitor_line_fails(tmp_path, capsys, line):
    path = tmp_path / "garbled.spice"
    path.write_text(APART.read_text().replace("C0  SUMP SUMN 5f", line))
    assert twins.main([str(path)]) == 2
    assert "twins:" in capsys.readouterr().err


def test_a_missing_file_fails(tmp_path, capsys):
    assert twins.main([str(tmp_path / "none.spice")]) == 2
    assert "missing" in capsys.readouterr().err


def test_a_bad_reference_fails(tmp_path):
    path = tmp_path / "reference.spice"
    path.write_text(APART.read_text().replace("C1  topn topp 6f", "C1  topn topp six"))
    assert twins.main([str(APART), "--reference", str(path)]) == 2
    assert twins.main([str(APART), "--reference", str(tmp_path / "none.spice")]) == 2


def test_reference_printed_beside(tmp_path, capsys):
    path = tmp_path / "reference.spice"
    path.write_text(APART.read_text().replace("C0  SUMP SUMN 5f", "C0  SUMP SUMN 20.5f"))
    assert twins.main([str(APART), "--reference", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "reference (fF)" in printed
    sump_sumn = next(line for line in printed.splitlines() if line.startswith("SUMP-SUMN")).split()
    assert [float(word) for word in sump_sumn[1:3]] == [5.0, 20.5]


# ---------------------------------------------------------------------------
# Built simulation netlist
# ---------------------------------------------------------------------------

PLAN_FIRST_LAYOUT = {"SUMP-SUMN": 223, "TOPP-TOPN": 133, "OUTP-OUTN": 186, "SUM-OUT": 19}


@pytest.fixture(scope="module")
def built():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make layout sim"
    return twins.figures(simnet.read_flat_file(NETLIST))


def test_first_layout_figures_near_the_plans():
    for name, figure in PLAN_FIRST_LAYOUT.items():
        assert twins.FIRST_LAYOUT[name] == pytest.approx(figure, abs=1.0)
    assert twins.FIRST_LAYOUT["halves"] - twins.FIRST_LAYOUT["SUMP-SUMN"] - twins.FIRST_LAYOUT["TOPP-TOPN"] \
        == pytest.approx(25 + 11, abs=1.0)


def test_built_netlist_reads_every_figure(built):
    assert set(built) == set(twins.FIRST_LAYOUT)
    assert all(figure > 0 for figure in built.values())


def test_built_netlist_within_limits(built):
    over = [row.name for row in twins.judge(built) if row.over]
    assert over == []


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """signoff's own c netlist of the integrator's GDS, shared by the workers."""
    def make(folder):
        folder.mkdir(parents=True, exist_ok=True)
        return str(signoff_extraction("integrator", folder))

    path = once(shared_folder(tmp_path_factory), "twins_integrator_extracted", make)
    return twins.figures(simnet.read_flat_file(path))


def test_built_netlist_agrees_with_signoffs_extraction(built, reference):
    for name, figure in reference.items():
        assert built[name] == pytest.approx(figure, abs=max(0.05 * figure, 2.0)), name
