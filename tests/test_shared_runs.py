# ============================================================================
# test_shared_runs.py: signoff helpers and runs shared between workers
# ============================================================================

import multiprocessing
import os
import time

import pytest

from conftest import CONFIG, bench_figures, extract, once, shared_folder

PRINTED = """signoff: integrator (analog, sky130)
ota tt: dc_gain_db=61.25 ugb_mhz=223 cm_error_mv=1.5e-3
ota ss: dc_gain_db=60.1..60.9 ugb_mhz=181
cap tt: unit_ff=206.4
row ota_gain, pass: 61.25 dB
"""


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def test_figures_per_corner_of_the_named_bench():
    assert bench_figures(PRINTED, "ota") == {
        "tt": {"dc_gain_db": 61.25, "ugb_mhz": 223.0, "cm_error_mv": 1.5e-3},
        "ss": {"dc_gain_db": 60.9, "ugb_mhz": 181.0},
    }
    assert bench_figures(PRINTED, "cap") == {"tt": {"unit_ff": 206.4}}


def test_a_range_gives_its_printed_upper_end():
    assert bench_figures("ota ss: dc_gain_db=60.1..60.9\n", "ota")["ss"]["dc_gain_db"] == 60.9
    assert bench_figures("ota ss: dc_gain_db=60.9..60.1\n", "ota")["ss"]["dc_gain_db"] == 60.1


def test_output_without_the_bench_gives_no_corner():
    assert bench_figures("SIGNOFF FAIL\n", "ota") == {}
    assert bench_figures("ota tt dc_gain_db=61\n", "ota") == {}


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def test_extraction_of_an_unknown_cell_fails(tmp_path):
    with pytest.raises(AssertionError):
        extract(tmp_path, CONFIG, ["nokit_cell"])
    assert not (tmp_path / "extracted" / "nokit_cell.spice").exists()


# ---------------------------------------------------------------------------
# Runs made once a session
# ---------------------------------------------------------------------------

def counted(log, value):
    def make(folder):
        with open(log, "a") as stream:
            stream.write(f"{folder.name}\n")
        return value
    return make


def test_second_call_reads_the_first_value(tmp_path):
    log = tmp_path / "made.txt"
    assert once(tmp_path, "bench", counted(log, {"tt": {"ugb_mhz": 223.0}})) == {"tt": {"ugb_mhz": 223.0}}
    assert once(tmp_path, "bench", counted(log, {"tt": {"ugb_mhz": 1.0}})) == {"tt": {"ugb_mhz": 223.0}}
    assert once(tmp_path, "extraction", counted(log, "ota.spice")) == "ota.spice"
    assert log.read_text() == "bench\nextraction\n"


def test_failed_run_leaves_no_value(tmp_path):
    def broken(folder):
        raise AssertionError("signoff failed")

    with pytest.raises(AssertionError, match="signoff failed"):
        once(tmp_path, "bench", broken)
    assert not (tmp_path / "bench.json").exists()
    with pytest.raises(TypeError):
        once(tmp_path, "bench", lambda folder: {"path": tmp_path})
    assert not (tmp_path / "bench.json").exists()
    assert once(tmp_path, "bench", lambda folder: 1.5) == 1.5


def slow_make(folder):
    time.sleep(0.5)
    with open(folder.parent / "made.txt", "a") as stream:
        stream.write(f"{os.getpid()}\n")
    return os.getpid()


def test_two_workers_asking_at_once_share_one_run(tmp_path):
    context = multiprocessing.get_context("fork")
    with context.Pool(2) as pool:
        values = pool.starmap(once, [(tmp_path, "slow", slow_make)] * 2)
    assert len((tmp_path / "made.txt").read_text().split()) == 1
    assert values[0] == values[1]


class Factory:
    def __init__(self, base):
        self.base = base

    def getbasetemp(self):
        self.base.mkdir(parents=True, exist_ok=True)
        return self.base


def test_workers_share_the_session_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTEST_XDIST_WORKER", raising=False)
    assert shared_folder(Factory(tmp_path / "alone")) == tmp_path / "alone" / "shared"
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw1")
    for worker in ("popen-gw0", "popen-gw1"):
        assert shared_folder(Factory(tmp_path / "session" / worker)) == tmp_path / "session" / "shared"
