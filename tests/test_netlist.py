# ============================================================================
# test_netlist.py: every written netlist names only its own models
# ============================================================================

from io import StringIO
from pathlib import Path

import hdl21 as h
import pytest
import sky130_hdl21

from drover.caparray import MODELS
from drover.netlist import NetlistError, check_models, models_used

ROOT = Path(__file__).resolve().parent.parent


def test_caparray_netlist_uses_only_the_mim(tmp_path):
    netlist = ROOT / "build" / "spice" / "caparray.spice"
    assert netlist.is_file(), "build/spice/caparray.spice missing: run make layout"
    assert check_models(netlist.read_text(), MODELS) == MODELS


def test_wrong_kit_name_fails():
    text = ".subckt top a b\nxc1 a b nokit_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n"
    with pytest.raises(NetlistError, match="nokit_fd_pr__cap_mim_m3_1"):
        check_models(text, MODELS)


def test_generic_mos_maps_to_the_20_volt_device():
    # the reason only sky130-hdl21's own primitives are used
    @h.module
    class Generic:
        a = h.Port()
        device = h.Mos()(d=a, g=a, s=a, b=a)

    sky130_hdl21.compile(Generic)
    stream = StringIO()
    h.netlist(Generic, stream, fmt="spice")
    with pytest.raises(NetlistError, match="nfet_20v0"):
        check_models(stream.getvalue(), MODELS)


def test_continuation_lines_and_local_subcircuits():
    text = ("* title\n.subckt unit a b\nxc a b\n+ sky130_fd_pr__cap_mim_m3_1\n+ w='10' l='10'\n.ends\n"
            ".subckt top a b\nxu a b unit\n.ends\n")
    assert models_used(text) == {"sky130_fd_pr__cap_mim_m3_1"}


@pytest.mark.parametrize("text", ["", "* only a title\n", "+ w=1\n", "xbad a\n"])
def test_empty_or_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        check_models(text, MODELS)


NFET = "sky130_fd_pr__nfet_01v8"


def test_transistor_with_a_wrong_model_fails():
    with pytest.raises(NetlistError, match="nokit_nfet"):
        check_models("M1 d g s b nokit_nfet w=1 l=1\n", {NFET})


def test_transistor_with_an_allowed_model_passes():
    assert check_models(f"M1 d g s b {NFET} w=1 l=0.15\n", {NFET}) == {NFET}


def test_transistor_parameters_are_not_taken_for_a_model():
    assert models_used(f"M1 d g s b w=1 l=0.15 {NFET}\n") == {NFET}
    with pytest.raises(NetlistError, match="transistor without a model"):
        models_used("M1 d g s b w=1 l=0.15\n")


def test_names_match_whatever_their_case():
    text = f".SUBCKT Unit a\nM1 A A A A {NFET.upper()} W=1 L=0.15\n.ENDS\nXU a UNIT\n"
    assert check_models(text, {NFET}) == {NFET}


def test_unnamed_subcircuit_fails():
    with pytest.raises(NetlistError, match="unnamed subcircuit"):
        models_used(".subckt\n")


def test_transistor_without_a_model_fails():
    with pytest.raises(NetlistError, match="transistor without a model"):
        models_used("M1 d g s\n")


def test_continuation_carries_the_model_onto_the_instance():
    assert models_used(f"X1 a b\n+ {NFET} w=1 l=0.15\n") == {NFET}


def test_netlist_naming_no_model_fails():
    with pytest.raises(NetlistError, match="names no device model"):
        check_models(".subckt top a b\nr1 a b 1k\n.ends\n", {NFET})


def test_quoted_expression_with_spaces_is_one_value():
    text = ("xm1\n+ d g s b\n+ sky130_fd_pr__nfet_01v8\n"
            "+ w='5' l='0.5' ad='int((nf+1)/2) * w/nf * 0.29' m='4'\n")
    assert check_models(text, {"sky130_fd_pr__nfet_01v8"}) == {"sky130_fd_pr__nfet_01v8"}


def test_spaced_assignment_is_a_parameter():
    text = "M1 d g s b sky130_fd_pr__nfet_01v8 w = 1 l = 0.15\n"
    assert check_models(text, {"sky130_fd_pr__nfet_01v8"}) == {"sky130_fd_pr__nfet_01v8"}


def test_unbalanced_quote_fails():
    with pytest.raises(NetlistError, match="unbalanced"):
        models_used("X1 a b sky130_fd_pr__nfet_01v8 w='5\n")
