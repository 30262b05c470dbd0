# ============================================================================
# test_settling.py: time constant of the judged settle steps
# ============================================================================

import numpy as np
import pytest

from drover import settling
from drover.settling import SettlingError

NS = 1e-9


def exponential(tau, final=0.2, size=0.53, start=0.0, stop=30 * NS, points=3001):
    time = np.linspace(start, stop, points)
    return time, final - size * np.exp(-(time - start) / tau)


def bench(tau4, tau6, step=0.533):
    """A differential output with the settle bench's two judged steps."""
    time = np.linspace(0, 400 * NS, 40001)
    _, rise4, _, _ = settling.STEPS["step4"]
    _, rise6, _, _ = settling.STEPS["step6"]
    vout = np.zeros_like(time)
    after4 = time >= rise4
    vout[after4] = step * (1 - np.exp(-(time[after4] - rise4) / tau4))
    level = step * (1 - np.exp(-(rise6 - rise4) / tau4))
    after6 = time >= rise6
    vout[after6] = level - 2 * step * (1 - np.exp(-(time[after6] - rise6) / tau6))
    return time, vout


def write(path, time, outp, outn, header=" time            v(outp)         v(outn)"):
    rows = [header] if header is not None else []
    rows += [f" {t:.8e}  {p:.8e}  {n:.8e}" for t, p, n in zip(time, outp, outn)]
    path.write_text("\n".join(rows) + "\n")
    return path


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [1.33 * NS, 2.3 * NS])
def test_exponential_returns_its_time_constant(tau):
    time, voltage = exponential(tau)
    fit = settling.time_constant(time, voltage, 0.2, 8 * NS, 18 * NS)
    assert fit.tau == pytest.approx(tau, rel=0.01)
    assert fit.residual < 1e-6


def test_uneven_grid_and_falling_step_return_the_time_constant():
    time = np.sort(np.concatenate([np.linspace(0, 30 * NS, 400), np.linspace(10 * NS, 12 * NS, 300)]))
    voltage = -0.1 + 0.53 * np.exp(-time / (1.5 * NS))
    fit = settling.time_constant(time, voltage, -0.1, 8 * NS, 18 * NS)
    assert fit.tau == pytest.approx(1.5 * NS, rel=0.01)


def test_window_of_the_least_points_passes_and_one_fewer_fails():
    time, voltage = exponential(1.5 * NS, stop=20 * NS, points=201)
    step = time[1] - time[0]
    start = 10 * NS - step / 2
    fit = settling.time_constant(time, voltage, 0.2, start, start + settling.MIN_POINTS * step)
    assert fit.points == settling.MIN_POINTS
    with pytest.raises(SettlingError, match="points in the window"):
        settling.time_constant(time, voltage, 0.2, start, start + (settling.MIN_POINTS - 1) * step)


def test_empty_window_fails():
    time, voltage = exponential(1.5 * NS)
    with pytest.raises(SettlingError, match="empty"):
        settling.time_constant(time, voltage, 0.2, 12 * NS, 12 * NS)


@pytest.mark.parametrize("sign", [1, -1])
def test_level_signal_fails(sign):
    time = np.linspace(0, 30 * NS, 301)
    voltage = np.full_like(time, 0.2 + sign * 1e-3)
    with pytest.raises(SettlingError, match="nepers"):
        settling.time_constant(time, voltage, 0.2, 8 * NS, 18 * NS)


def test_growing_signal_fails():
    time = np.linspace(0, 30 * NS, 301)
    voltage = 0.2 + 1e-4 * np.exp(time / (2 * NS))
    with pytest.raises(SettlingError, match="nepers"):
        settling.time_constant(time, voltage, 0.2, 8 * NS, 18 * NS)


@pytest.mark.parametrize("share, passes", [(1.02, True), (0.98, False)])
def test_decay_just_over_the_least_passes_and_just_under_fails(share, passes):
    tau = 10 * NS / (settling.MIN_DECAY * share)
    time, voltage = exponential(tau)
    if passes:
        assert settling.time_constant(time, voltage, 0.2, 8 * NS, 18 * NS).tau == pytest.approx(tau, rel=0.01)
    else:
        with pytest.raises(SettlingError, match="nepers"):
            settling.time_constant(time, voltage, 0.2, 8 * NS, 18 * NS)


@pytest.mark.parametrize("wobble, passes", [(0.98, True), (1.02, False)])
def test_residual_just_under_the_limit_passes_and_just_over_fails(wobble, passes):
    time = np.linspace(0, 30 * NS, 3001)
    ripple = settling.MAX_RESIDUAL * wobble * np.where(np.arange(time.size) % 2, 1.0, -1.0)
    voltage = 0.2 - 0.53 * np.exp(-time / (1.5 * NS) + ripple)
    if passes:
        fit = settling.time_constant(time, voltage, 0.2, 8 * NS, 18 * NS)
        assert fit.residual == pytest.approx(settling.MAX_RESIDUAL * wobble, rel=0.01)
    else:
        with pytest.raises(SettlingError, match="leaves its line"):
            settling.time_constant(time, voltage, 0.2, 8 * NS, 18 * NS)


def test_distance_through_zero_fails():
    time = np.linspace(0, 30 * NS, 3001)
    voltage = 0.2 + 1e-3 * np.cos(time / (2 * NS)) * np.exp(-time / (5 * NS))
    with pytest.raises(SettlingError, match="changes sign"):
        settling.time_constant(time, voltage, 0.2, 0, 18 * NS)


@pytest.mark.parametrize("time, voltage, match", [
    ([0, 1, 2], [0, 1], "shape"),
    ([0, 2, 1], [0, 1, 2], "backwards"),
    ([0, 1, 2], [0, np.nan, 2], "finite"),
])
def test_bad_arrays_fail(time, voltage, match):
    with pytest.raises(SettlingError, match=match):
        settling.time_constant(time, voltage, 0.0, 0, 2)


# ---------------------------------------------------------------------------
# Judged steps
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tau4, tau6", [(1.4 * NS, 2.2 * NS), (2.2 * NS, 1.4 * NS)])
def test_judged_step_is_the_slower_in_either_order(tau4, tau6):
    time, vout = bench(tau4, tau6)
    steps = [settling.step_fit(time, vout, name) for name in settling.STEPS]
    assert [step.fit.tau for step in steps] == pytest.approx([tau4, tau6], rel=0.01)
    pick = settling.judged(steps)
    assert pick.fit.tau == pytest.approx(max(tau4, tau6), rel=0.01)
    assert pick.name == ("step6" if tau6 > tau4 else "step4")


def test_step_sizes_and_error_follow_the_bench_definition():
    tau = 2.0 * NS
    time, vout = bench(tau, tau)
    step4, step6 = (settling.step_fit(time, vout, name) for name in settling.STEPS)
    assert step4.size == pytest.approx(0.533, rel=1e-6)
    assert step6.size == pytest.approx(-2 * 0.533, rel=1e-6)
    assert step4.error_pct == pytest.approx(100 * np.exp(-23.5 / 2.0), rel=1e-3)


def test_no_step_to_judge_fails():
    with pytest.raises(SettlingError):
        settling.judged([])


def test_waveform_ending_before_the_held_end_fails():
    time, vout = bench(1.5 * NS, 1.5 * NS)
    short = time < 390 * NS
    with pytest.raises(SettlingError, match="ends before"):
        settling.step_fit(time[short], vout[short], "step6")


# ---------------------------------------------------------------------------
# Waveform file and command line
# ---------------------------------------------------------------------------

def test_file_gives_the_judged_time_constant(tmp_path, capsys):
    time, vout = bench(1.5 * NS, 2.3 * NS)
    path = write(tmp_path / "settle.txt", time[::4], 0.9 + vout[::4] / 2, 0.9 - vout[::4] / 2)
    steps = settling.steps_of_file(path)
    assert settling.judged(steps).fit.tau == pytest.approx(2.3 * NS, rel=0.01)
    assert settling.main([str(path)]) == 0
    assert "judged step6: tau 2.3" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert settling.main([str(tmp_path / "none.txt")]) == 1
    assert "settling:" in capsys.readouterr().err
    with pytest.raises(SettlingError):
        settling.read_wrdata(tmp_path / "none.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(SettlingError, match="empty"):
        settling.read_wrdata(path)


def test_file_without_header_fails(tmp_path):
    time, vout = bench(1.5 * NS, 1.5 * NS)
    path = write(tmp_path / "bare.txt", time[::40], vout[::40], -vout[::40], header=None)
    with pytest.raises(SettlingError, match="header"):
        settling.read_wrdata(path)


def test_garbled_value_fails(tmp_path):
    time, vout = bench(1.5 * NS, 1.5 * NS)
    path = write(tmp_path / "garbled.txt", time[::40], vout[::40], -vout[::40])
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SettlingError, match=":51:"):
        settling.read_wrdata(path)


def test_short_row_fails(tmp_path):
    time, vout = bench(1.5 * NS, 1.5 * NS)
    path = write(tmp_path / "short.txt", time[::40], vout[::40], -vout[::40])
    lines = path.read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SettlingError, match="2 values, 3 named"):
        settling.read_wrdata(path)


def test_file_without_an_output_fails(tmp_path):
    time, vout = bench(1.5 * NS, 1.5 * NS)
    path = write(tmp_path / "one.txt", time[::40], vout[::40], -vout[::40],
                 header=" time            v(outp)         v(sump)")
    with pytest.raises(SettlingError, match="no v\\(outn\\)"):
        settling.steps_of_file(path)
