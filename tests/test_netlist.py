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
