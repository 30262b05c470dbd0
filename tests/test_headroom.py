# ============================================================================
# test_headroom.py: VDS - VDSAT check of the OTA
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from drover.headroom import (DevicePoint, HeadroomError, check, device_paths, judge,
                             parse_values, worst)

NETLIST = ROOT / "build" / "spice" / "ota.spice"
CASES   = ROOT / "tests" / "cases" / "ota"


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        subprocess.run(["make", "netlist"], cwd=ROOT, check=True, capture_output=True)
    return NETLIST


def point(name, vds, vdsat):
    return DevicePoint(f"m.xdut.{name}.msky130_fd_pr__nfet_01v8", "nfet_01v8",
                       {"vds": vds, "vdsat": vdsat})


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def test_margin_just_under_the_limit_fails():
    assert judge([point("xa", 0.2499, 0.2)])
    assert judge([point("xa", 0.2501, 0.2)]) == []


def test_pmos_magnitudes():
    assert judge([point("xa", -0.2499, -0.2)])
    assert judge([point("xa", -0.2501, -0.2)]) == []


def test_worst_in_both_orders():
    low, high = point("xlow", 0.20, 0.12), point("xhigh", 0.30, 0.12)
    assert worst([low, high]).short == "xdut.xlow"
    assert worst([high, low]).short == "xdut.xlow"
    with pytest.raises(HeadroomError):
        worst([])


# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

def test_values_read():
    assert parse_values("a = 1.5e-3\nb = -2\n", ["a", "b"], "log") == {"a": 1.5e-3, "b": -2.0}


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "no value for b"),
    ("a = 1\nb = x2\n", "not a number"),
    ("a = 1\nb = 2\nb = 3\n", "printed twice"),
    ("a = 1\nb = nan\n", "not a number"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(HeadroomError, match=message):
        parse_values(text, ["a", "b"], "log")


def test_device_paths(netlist):
    paths = device_paths(netlist.read_text(), "ota")
    names = [path for path, _ in paths]
    assert "m.xdut.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt" in names
    assert "m.xdut.xloads.xc_outp.msky130_fd_pr__pfet_01v8" in names
    assert len(names) == len(set(names)) == 36


def test_unknown_cell_fails():
    text = ".subckt ota a b\nx1 a b nokit_nfet w=1\n.ends\n"
    with pytest.raises(HeadroomError, match="nokit_nfet"):
        device_paths(text, "ota")
    with pytest.raises(HeadroomError, match="no .subckt top"):
        device_paths(text, "top")


# ---------------------------------------------------------------------------
# The OTA and the case past the limit
# ---------------------------------------------------------------------------

def test_ota_keeps_headroom_everywhere(netlist, tmp_path):
    rows, failures = check(netlist, tmp_path)
    assert failures == []
    assert len(rows) == 9
    assert all(margin >= 0.05 and math.isfinite(margin) for _, _, _, margin in rows)


def test_bias_past_the_limit_fails(tmp_path):
    _, failures = check(CASES / "ota_vbp_past.spice", tmp_path, corner_names=("ff",))
    assert failures
    assert any("xdump.xm_xcmfb has 48.9 mV" in failure for failure in failures)


def test_bias_just_inside_the_limit_passes(tmp_path):
    rows, failures = check(CASES / "ota_vbp_inside.spice", tmp_path, corner_names=("ff",))
    assert failures == []
    assert min(margin for _, _, _, margin in rows) < 0.055


def test_missing_netlist_fails(tmp_path):
    with pytest.raises((HeadroomError, OSError)):
        check(tmp_path / "none.spice", tmp_path)


def test_missing_ngspice_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HeadroomError, match="ngspice"):
        check(netlist, tmp_path, corner_names=("tt",), offsets=(0.0,))


def test_unknown_corner_fails(netlist, tmp_path):
    with pytest.raises(HeadroomError, match="nokit"):
        check(netlist, tmp_path, corner_names=("nokit",))
