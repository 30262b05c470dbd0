# ============================================================================
# test_gmid.py: gm/ID tables, their reader and their generator
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from drover import gmid
from drover.gmid import GmidError, SweepError, load_table

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "data" / "gmid"

BOLTZMANN_OVER_CHARGE = 8.617333e-5   # V/K


def require_simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


def run_generator(*options, environment=None):
    return subprocess.run([sys.executable, "-m", "drover.gmid", *map(str, options)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def nfet():
    return load_table("nfet_01v8", "tt", TABLES)


# ---------------------------------------------------------------------------
# Committed tables
# ---------------------------------------------------------------------------

def test_every_device_and_corner_has_a_full_table():
    for device, lengths in gmid.LENGTHS.items():
        for corner in gmid.corners():
            table = load_table(device, corner, TABLES)
            assert table.lengths() == list(lengths)
            assert table.drain_voltages() == list(gmid.DRAIN_VOLTAGES)
            for length in lengths:
                for drain in gmid.DRAIN_VOLTAGES:
                    assert tuple(table.curve(length, drain)["vgs"]) == gmid.GATE_VOLTAGES


def test_regenerated_length_matches_the_committed_table(tmp_path):
    require_simulator()
    done = run_generator("--device", "nfet_01v8_lvt", "--corner", "ss", "--length", 0.5,
                         "--out", tmp_path / "out", "--build", tmp_path / "build", "--jobs", 1)
    assert done.returncode == 0, done.stderr
    fresh = load_table("nfet_01v8_lvt", "ss", tmp_path / "out")
    committed = load_table("nfet_01v8_lvt", "ss", TABLES)
    assert fresh.lengths() == [0.5]
    chosen = committed.l_um == 0.5
    for column in gmid.COLUMNS:
        np.testing.assert_allclose(fresh.columns[column], committed.columns[column][chosen], rtol=5e-3,
                                   err_msg=column)


def test_one_length_regenerated_in_place_keeps_the_others(tmp_path):
    require_simulator()
    out = tmp_path / "out"
    out.mkdir()
    shutil.copy(TABLES / "pfet_01v8_lvt_ff.csv", out)
    done = run_generator("--device", "pfet_01v8_lvt", "--corner", "ff", "--length", 2,
                         "--out", out, "--build", tmp_path / "build", "--jobs", 1)
    assert done.returncode == 0, done.stderr
    merged = load_table("pfet_01v8_lvt", "ff", out)
    committed = load_table("pfet_01v8_lvt", "ff", TABLES)
    assert merged.lengths() == committed.lengths()
    for column in gmid.COLUMNS:
        np.testing.assert_allclose(merged.columns[column], committed.columns[column], rtol=5e-3, err_msg=column)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def test_lookup_at_a_table_point_returns_its_row(nfet):
    curve = nfet.curve(0.5, 0.3)
    row = int(np.flatnonzero(np.isclose(curve["vgs"], 0.8))[0])
    found = nfet.lookup(0.5, 0.3, curve["gm_id"][row])
    for column in ("vgs", "id_w", "gm_gds", "ft_hz", "vdsat"):
        assert found[column] == pytest.approx(curve[column][row], rel=1e-9), column


def test_lookup_between_drain_voltages_is_linear(nfet):
    low, high = nfet.lookup(1.0, 0.3, 12), nfet.lookup(1.0, 0.6, 12)
    middle = nfet.lookup(1.0, 0.45, 12)
    for column in middle:
        assert middle[column] == pytest.approx((low[column] + high[column]) / 2, rel=1e-9), column
    assert low["gm_gds"] < middle["gm_gds"] < high["gm_gds"]


def test_gm_id_past_the_peak_fails(nfet):
    peak = nfet.falling(0.5, 0.3)["gm_id"][0]
    nfet.lookup(0.5, 0.3, peak)
    with pytest.raises(GmidError, match="gm_id"):
        nfet.lookup(0.5, 0.3, peak * 1.005)


def test_gm_id_below_the_strongest_inversion_fails(nfet):
    floor = nfet.falling(0.5, 0.3)["gm_id"][-1]
    with pytest.raises(GmidError, match="gm_id"):
        nfet.lookup(0.5, 0.3, floor * 0.995)


def test_length_not_in_the_table_fails(nfet):
    with pytest.raises(GmidError, match="l_um"):
        nfet.lookup(0.3, 0.3, 12)


@pytest.mark.parametrize("drain", [0.1, 0.7])
def test_drain_voltage_out_of_range_fails(nfet, drain):
    with pytest.raises(GmidError, match="vds"):
        nfet.lookup(0.5, drain, 12)


def test_lookup_skips_the_pfet_hump():
    table = load_table("pfet_01v8", "tt", TABLES)
    part = table.falling(0.15, 0.15)
    assert np.all(np.diff(part["gm_id"]) < 0)
    assert len(part["gm_id"]) < len(table.curve(0.15, 0.15)["gm_id"])
    assert table.lookup(0.15, 0.15, 10)["vgs"] == pytest.approx(0.9, abs=0.01)


# ---------------------------------------------------------------------------
# Broken tables
# ---------------------------------------------------------------------------

def copy_of_table(tmp_path):
    lines = (TABLES / "nfet_01v8_tt.csv").read_text().splitlines()
    return lines, tmp_path / "nfet_01v8_tt.csv"


def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="nfet_01v8_tt.csv"):
        load_table("nfet_01v8", "tt", tmp_path)


def test_wrong_kit_name_fails():
    with pytest.raises(GmidError, match="nokit"):
        load_table("nokit_fd_pr__nfet_01v8", "tt", TABLES)


@pytest.mark.parametrize("field", ["abc", "nan", ""])
def test_garbled_field_fails(tmp_path, field):
    lines, path = copy_of_table(tmp_path)
    cells = lines[9].split(",")
    cells[3] = field
    lines[9] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match=re.escape(f"{path}, line 10")):
        load_table("nfet_01v8", "tt", tmp_path)


def test_short_row_fails(tmp_path):
    lines, path = copy_of_table(tmp_path)
    lines[20] = lines[20].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match="line 21"):
        load_table("nfet_01v8", "tt", tmp_path)


def test_missing_generated_by_line_fails(tmp_path):
    lines, path = copy_of_table(tmp_path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(GmidError, match="line 1"):
        load_table("nfet_01v8", "tt", tmp_path)


def test_wrong_columns_fail(tmp_path):
    lines, path = copy_of_table(tmp_path)
    lines[1] = lines[1].replace("gm_gds", "gain")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match="line 2"):
        load_table("nfet_01v8", "tt", tmp_path)


# ---------------------------------------------------------------------------
# Physics
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("device", sorted(gmid.LENGTHS))
def test_gm_id_stays_below_the_thermal_limit(device, corner):
    temperature = gmid.corners()[corner].temp + 273.15
    limit = 1 / (BOLTZMANN_OVER_CHARGE * temperature)
    table = load_table(device, corner, TABLES)
    assert table.gm_id.max() < limit

    # At 0.3 V only the standard-threshold devices of 0.5 um and longer are
    # still in weak inversion, with a slope factor of about 1.2 to 1.5.
    if device in ("nfet_01v8", "pfet_01v8"):
        for length in (0.5, 1.0, 2.0):
            for drain in gmid.DRAIN_VOLTAGES:
                assert table.curve(length, drain)["gm_id"][0] > limit / 1.6


def test_short_nfet_reaches_tens_of_ghz():
    curve = load_table("nfet_01v8", "tt", TABLES).curve(0.15, 0.6)
    strong = curve["ft_hz"][curve["vgs"] >= 0.9]
    assert 1e10 < strong.min() and strong.max() < 1e11


def test_ft_uses_the_whole_gate_capacitance(tmp_path):
    require_simulator()
    corner = gmid.corners()["tt"]
    text = "\n".join([
        "* gate capacitance of nfet_01v8 from an AC analysis",
        gmid.model_header(corner).rstrip(),
        "vs s 0 0",
        "vg g s dc 0.9 ac 1",
        "vd d s dc 0.6",
        f"xdut d g s s {gmid.PREFIX}nfet_01v8 l=0.15 w={gmid.WIDTH:g} nf=1",
        ".control",
        "ac lin 1 1e6 1e6",
        "let cgate = -imag(i(vg)) / (2 * pi * 1e6)",
        "print cgate",
        ".endc",
        ".end",
    ]) + "\n"
    log = gmid.run_ngspice(tmp_path / "ac", text, "nfet_01v8_ac")
    measured = float(re.search(r"^cgate\s*=\s*(\S+)", log, re.M)[1])

    curve = load_table("nfet_01v8", "tt", TABLES).curve(0.15, 0.6)
    row = int(np.flatnonzero(np.isclose(curve["vgs"], 0.9))[0])
    gm = curve["gm_id"][row] * curve["id_w"][row] * gmid.WIDTH
    assert gm / (2 * np.pi * curve["ft_hz"][row]) == pytest.approx(measured, rel=0.03)


# ---------------------------------------------------------------------------
# Generator failures
# ---------------------------------------------------------------------------

def test_length_without_a_model_bin_fails(tmp_path):
    require_simulator()
    corner = gmid.corners()["tt"]
    with pytest.raises(SweepError, match="pfet_01v8_lvt_tt_0.15: ngspice failed"):
        gmid.sweep("pfet_01v8_lvt", corner, 0.15, tmp_path)


def test_missing_model_file_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    done = run_generator("--device", "nfet_01v8", "--corner", "tt", "--out", tmp_path / "out",
                         "--build", tmp_path / "build", environment=environment)
    assert done.returncode == 1
    assert "model file missing" in done.stderr
    assert not (tmp_path / "out").exists()


def test_unset_pdk_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = run_generator("--device", "nfet_01v8", "--corner", "tt", "--out", tmp_path / "out",
                         "--build", tmp_path / "build", environment=environment)
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr


def test_missing_ngspice_fails(tmp_path):
    require_simulator()
    environment = dict(os.environ, PATH=str(tmp_path))
    done = run_generator("--device", "nfet_01v8", "--corner", "tt", "--length", 0.5, "--out", tmp_path / "out",
                         "--build", tmp_path / "build", environment=environment)
    assert done.returncode == 1
    assert "nfet_01v8_tt_0.5: ngspice is not on the PATH" in done.stderr


@pytest.mark.parametrize("options", [["--length", 0.3], ["--corner", "nokit"]])
def test_unknown_length_or_corner_fails(tmp_path, options):
    done = run_generator("--device", "nfet_01v8", *options, "--out", tmp_path / "out")
    assert done.returncode == 1
    assert str(options[1]) in done.stderr


def test_too_many_jobs_fail(tmp_path):
    done = run_generator("--jobs", gmid.JOB_LIMIT + 1, "--out", tmp_path / "out")
    assert done.returncode == 2
    assert "--jobs" in done.stderr


def sweep_file(tmp_path, case):
    path = tmp_path / "sweep0.txt"
    names = " ".join(gmid.probe("nfet_01v8", quantity) for quantity in gmid.OPERATING_POINT)
    if case == "wrong columns":
        path.write_text("v-sweep v(g)\n0.3 0.3\n")
    elif case == "not a number":
        path.write_text(f"v-sweep {names}\n" + " ".join(["0.3"] + ["nan"] * len(gmid.OPERATING_POINT)) + "\n")
    elif case == "short sweep":
        path.write_text(f"v-sweep {names}\n" + " ".join(["0.3"] + ["1e-9"] * len(gmid.OPERATING_POINT)) + "\n")
    return path


@pytest.mark.parametrize("case", ["missing", "wrong columns", "not a number", "short sweep"])
def test_unreadable_sweep_output_fails(tmp_path, case):
    with pytest.raises(SweepError, match="nfet_01v8_tt_0.5"):
        gmid.read_sweep(sweep_file(tmp_path, case), "nfet_01v8", "nfet_01v8_tt_0.5")


def write_sweeps(folder, spoiled=None):
    """Sweep files of plausible values; spoiled is (quantity, value) at VDS 0.3 V, VGS 0.8 V."""
    point = {"id": 1e-5, "gm": 1e-4, "gds": 1e-6, "cgg": 1e-14, "cgso": 1e-15, "cgdo": 1e-15, "cgbo": 1e-16,
             "vdsat": 0.1}
    names = " ".join(gmid.probe("nfet_01v8", quantity) for quantity in gmid.OPERATING_POINT)
    for index, drain in enumerate(gmid.DRAIN_VOLTAGES):
        lines = [f"v-sweep {names}"]
        for gate in gmid.GATE_VOLTAGES:
            values = dict(point)
            if spoiled and drain == 0.3 and gate == 0.8:
                values[spoiled[0]] = spoiled[1]
            lines.append(" ".join(f"{value:g}" for value in [gate, *values.values()]))
        (folder / f"sweep{index}.txt").write_text("\n".join(lines) + "\n")


def fake_ngspice(monkeypatch, spoiled=None):
    def run(folder, text, name):
        folder.mkdir(parents=True, exist_ok=True)
        write_sweeps(folder, spoiled)
        return ""
    monkeypatch.setattr(gmid, "deck", lambda device, corner, length: "* no deck\n")
    monkeypatch.setattr(gmid, "run_ngspice", run)


def test_sweep_of_physical_points_gives_every_row(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch)
    rows = gmid.sweep("nfet_01v8", gmid.corners()["tt"], 0.5, tmp_path)
    assert len(rows) == len(gmid.DRAIN_VOLTAGES) * len(gmid.GATE_VOLTAGES)
    assert rows[0][4] == pytest.approx(10.0)
    assert rows[0][5] == pytest.approx(100.0)


@pytest.mark.parametrize("spoiled", [("gds", 0.0), ("gm", -1e-4), ("id", 0.0), ("cgg", -1e-13)])
def test_sweep_point_with_one_non_physical_quantity_fails(tmp_path, monkeypatch, spoiled):
    fake_ngspice(monkeypatch, spoiled)
    with pytest.raises(SweepError, match="non-physical operating point at VDS 0.3 V, VGS 0.8 V"):
        gmid.sweep("nfet_01v8", gmid.corners()["tt"], 0.5, tmp_path)


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------

def test_words_after_a_value_fail_unless_asked_for():
    text = "charge              =  -1.25e-12 from=  5.05e-08 to=  1.005e-07\n"
    with pytest.raises(GmidError, match="charge = .* is not a number"):
        gmid.printed_values(text, ["charge"], GmidError)
    assert gmid.printed_values(text, ["charge"], GmidError, trailing=True) == {"charge": -1.25e-12}
