# ============================================================================
# test_review_cases.py: integrator polarity, top plates and PH1 sampling
# ============================================================================
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

DECKS   = Path(__file__).parent / "cases" / "review"
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
TIMEOUT = 30

PH1_S   = 23.5e-9
CS_HIGH = 3.35e-12


def run_deck(name, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # A .spiceinit in the working folder would be read, so the deck runs in an empty one.
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", str(DECKS / name)],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=TIMEOUT,
    )
    log = result.stdout + result.stderr
    (tmp_path / f"{name}.log").write_text(log)
    assert result.returncode == 0, log
    assert "error" not in result.stderr.lower(), log
    return {key: float(value) for key, value in FIGURE.findall(result.stdout)}, log


def figure(figures, name, log):
    assert name in figures, f"{name} not printed\n{log}"
    return figures[name]


def test_plan_wiring_integrates_with_the_wrong_sign(tmp_path):
    figures, log = run_deck("polarity_plan.sp", tmp_path)
    expected = figure(figures, "expected", log)
    dvout    = figure(figures, "dvout", log)
    doutn    = figure(figures, "doutn", log)

    assert expected > 0
    assert dvout < 0
    assert abs(dvout / expected + 1) < 0.02
    assert abs(doutn / (expected / 2) - 1) < 0.02


def test_fixed_wiring_follows_the_integrator_equation(tmp_path):
    figures, log = run_deck("polarity_fixed.sp", tmp_path)
    expected = figure(figures, "expected", log)
    dvout    = figure(figures, "dvout", log)

    assert dvout > 0
    assert abs(dvout / expected - 1) < 0.02


def test_one_kilohm_input_path_misses_ph1_sampling(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT", "")
    assert pdk_root, "PDK_ROOT is not set"
    assert (Path(pdk_root) / "sky130A/libs.tech/combined/continuous").is_dir(), pdk_root

    figures, log = run_deck("sampling_rc.sp", tmp_path)

    # ideal C against the closed form
    for ohms in (1000, 760, 740):
        simulated = figure(figures, f"residual_{ohms}_pct", log)
        exact     = 100 * math.exp(-PH1_S / (ohms * CS_HIGH))
        assert abs(simulated / exact - 1) < 0.02, (ohms, simulated, exact)

    assert figure(figures, "residual_1000_pct", log) > 0.05
    assert figure(figures, "residual_740_pct", log) <= 0.01
    assert figure(figures, "residual_mim_1000_pct", log) > 0.05


def test_top_plates_on_the_summing_node_lose_the_state(tmp_path):
    figures, log = run_deck("topplate_shared.sp", tmp_path)
    expected = figure(figures, "expected", log)
    first    = figure(figures, "first", log)
    second   = figure(figures, "second", log)

    assert abs(first / expected - 1) < 0.02
    assert abs(second / first - 1) < 0.02


def test_switched_top_plates_integrate(tmp_path):
    figures, log = run_deck("topplate_switched.sp", tmp_path)
    expected = figure(figures, "expected", log)
    first    = figure(figures, "first", log)
    second   = figure(figures, "second", log)

    assert abs(first / expected - 1) < 0.02
    assert abs(second / first - 2) < 0.02
