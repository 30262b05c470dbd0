# ============================================================================
# test_couplings.py: removal and grounding of net-to-net couplings
# ============================================================================

from collections import Counter

import pytest

from drover import couplings
from drover.couplings import CouplingError
from drover.simnet import SimnetError, group_of, read_flat, read_flat_file

CASE = """* couplings case
.subckt twins SUMP SUMN OUTP OUTN VSSA
C1 SUMP VSSA 100f
C2 SUMN VSSA 90f
C3 sump.n3 VSSA 10f
C4 SUMP SUMN 5f
C5 SUMN sump.n3 2f
C6 sump.n3 sumn.t1 1f
C7 OUTP OUTN 12f
C8 SUMP OUTN 3f
R1 SUMN sumn.t1 4
.ends twins
"""


def case():
    return read_flat(CASE, "case")


def to_ground(flat, net):
    """Total fF from every node of net to VSSA."""
    return round(sum(farads for a, b, farads in flat.capacitors
                     if {group_of(a).upper(), group_of(b).upper()} == {net, "VSSA"}) * 1e15, 6)


def between(flat, first, second):
    return round(couplings.coupling(flat, first, second) * 1e15, 6)


# ---------------------------------------------------------------------------
# Removal
# ---------------------------------------------------------------------------

def test_removal_takes_every_capacitor_of_the_pair_with_subnodes():
    flat, farads = couplings.edit(case(), "SUMP", "SUMN", "remove")
    assert round(farads * 1e15, 6) == 8.0
    assert between(flat, "SUMP", "SUMN") == 0.0
    assert len(flat.capacitors) == 5
    assert between(flat, "OUTP", "OUTN") == 12.0
    assert between(flat, "SUMP", "OUTN") == 3.0
    assert to_ground(flat, "SUMP") == 110.0


@pytest.mark.parametrize("first, second", [("SUMP", "SUMN"), ("SUMN", "SUMP"), ("sumn", "Sump")])
def test_pair_in_either_order_and_case(first, second):
    assert between(case(), first, second) == 8.0


def test_unequal_pairs_keep_their_own_values():
    flat = case()
    assert between(flat, "SUMP", "OUTN") == 3.0
    assert between(flat, "OUTN", "SUMP") == 3.0
    assert between(flat, "OUTP", "OUTN") == 12.0
    assert between(flat, "SUMN", "OUTP") == 0.0


def test_original_is_left_alone():
    flat = case()
    couplings.edit(flat, "SUMP", "SUMN", "remove")
    assert len(flat.capacitors) == 8


# ---------------------------------------------------------------------------
# Move to ground
# ---------------------------------------------------------------------------

def test_move_adds_the_coupling_to_each_net_on_ground():
    before = case()
    after, farads = couplings.edit(before, "SUMN", "SUMP", "move")
    assert round(farads * 1e15, 6) == 8.0
    assert between(after, "SUMP", "SUMN") == 0.0
    assert to_ground(before, "SUMP") == 110.0
    assert to_ground(after, "SUMP") == 118.0
    assert to_ground(before, "SUMN") == 90.0
    assert to_ground(after, "SUMN") == 98.0


def test_move_keeps_each_subnode_as_its_terminal():
    before = case()
    after, _ = couplings.edit(before, "SUMP", "SUMN", "move")
    added = Counter((a, b, round(farads * 1e15, 6)) for a, b, farads in after.capacitors)
    added.subtract((a, b, round(farads * 1e15, 6)) for a, b, farads in before.capacitors)
    assert sorted(added.elements()) == sorted([("SUMP", "VSSA", 5.0), ("SUMN", "VSSA", 5.0),
                                               ("SUMN", "VSSA", 2.0), ("sump.n3", "VSSA", 2.0),
                                               ("sump.n3", "VSSA", 1.0), ("sumn.t1", "VSSA", 1.0)])


def test_edited_text_reads_back_with_the_same_totals(tmp_path):
    after, _ = couplings.edit(case(), "SUMP", "SUMN", "move")
    path = tmp_path / "moved.spice"
    path.write_text(after.text())
    again = read_flat_file(path)
    assert to_ground(again, "SUMP") == 118.0
    assert to_ground(again, "SUMN") == 98.0
    assert again.resistors == after.resistors


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_line_writes_the_edited_copy(tmp_path, capsys):
    source = tmp_path / "case.spice"
    source.write_text(CASE)
    out = tmp_path / "edited.spice"
    assert couplings.main([str(source), str(out), "--pair", "SUMP:SUMN", "--pair", "OUTN:OUTP"]) == 0
    printed = capsys.readouterr().out
    assert "8.00 fF" in printed and "12.00 fF" in printed
    edited = read_flat_file(out)
    assert between(edited, "SUMP", "SUMN") == 0.0
    assert between(edited, "OUTP", "OUTN") == 0.0
    assert between(edited, "SUMP", "OUTN") == 3.0


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_net_fails():
    with pytest.raises(CouplingError, match="TOPP"):
        couplings.edit(case(), "TOPP", "SUMN", "remove")


def test_missing_net_fails_on_the_command_line(tmp_path, capsys):
    source = tmp_path / "case.spice"
    source.write_text(CASE)
    out = tmp_path / "edited.spice"
    assert couplings.main([str(source), str(out), "--pair", "SUMP:nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_missing_ground_fails_a_move():
    with pytest.raises(CouplingError, match="VDDA"):
        couplings.edit(case(), "SUMP", "SUMN", "move", ground="VDDA")


def test_same_net_twice_fails():
    with pytest.raises(CouplingError):
        couplings.edit(case(), "SUMP", "sump", "remove")


def test_garbled_netlist_fails(tmp_path, capsys):
    source = tmp_path / "garbled.spice"
    source.write_text(CASE.replace("C4 SUMP SUMN 5f", "C4 SUMP SUMN five"))
    with pytest.raises(SimnetError):
        read_flat_file(source)
    assert couplings.main([str(source), "--pair", "SUMP:SUMN"]) == 2
    assert "five" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert couplings.main([str(tmp_path / "absent.spice"), "--pair", "SUMP:SUMN"]) == 2
    assert "missing" in capsys.readouterr().err
