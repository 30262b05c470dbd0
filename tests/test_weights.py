# ============================================================================
# test_weights.py: element weight spread of the cap bench
# ============================================================================

import math

import pytest

from drover.weights import WeightError, figures, main, read_weights, side_spreads, spread_pct

UNIT = 215e-15


def with_outlier(delta, position=0, unit=UNIT):
    weights = [unit] * 15
    weights[position] = unit * (1 + delta)
    return weights


def outlier_spread(delta):
    # one unit off by delta: sample sigma is delta / sqrt(15) of a unit
    return 100 * abs(delta) / math.sqrt(15) / (1 + delta / 15)


def write(tmp_path, text):
    path = tmp_path / "weights.txt"
    path.write_text(text)
    return path


def line(name, weights):
    return f"{name} = ( " + "\t".join(f"{w:.10e}" for w in weights) + " )\n"


# ---------------------------------------------------------------------------
# Spread
# ---------------------------------------------------------------------------

def test_equal_weights_have_no_spread():
    assert spread_pct([UNIT] * 15) == pytest.approx(0, abs=1e-9)


def test_shrunk_unit_hand_calculation():
    assert spread_pct(with_outlier(-0.02)) == pytest.approx(0.5171, abs=5e-4)
    assert spread_pct(with_outlier(-0.02)) == pytest.approx(outlier_spread(-0.02), rel=1e-9)


def test_just_past_the_limit():
    # outlier sizes that read 0.1001 % and 0.0999 %
    for target, above in ((0.1001, True), (0.0999, False)):
        delta = target / 100 * math.sqrt(15)
        delta = delta / (1 - target / 100 * math.sqrt(15) / 15)
        value = spread_pct(with_outlier(delta))
        assert value == pytest.approx(target, rel=1e-6)
        assert (value > 0.1) is above


def test_outlier_position_does_not_matter():
    first = spread_pct(with_outlier(0.003, 0))
    last = spread_pct(with_outlier(0.003, 14))
    assert first == pytest.approx(last, rel=1e-12)


def test_unequal_sides_both_orders():
    small, large = with_outlier(0.001), with_outlier(0.004, 7)
    forward = side_spreads(small, large)
    backward = side_spreads(large, small)
    assert forward["weight_spread_pct"] == backward["weight_spread_pct"] == spread_pct(large)
    assert forward["spread_n_pct"] == backward["spread_p_pct"] == spread_pct(large)
    assert forward["spread_p_pct"] == backward["spread_n_pct"] == spread_pct(small)


def test_unit_and_side_ratio():
    values = figures([UNIT] * 15, [UNIT * 1.01] * 15)
    assert values["unit_ff"] == pytest.approx(215 * 1.005)
    assert values["side_ratio_pct"] == pytest.approx(100 * (1 / 1.01 - 1))


@pytest.mark.parametrize("weights", [
    [UNIT] * 14, [UNIT] * 16, [UNIT] * 14 + [-UNIT], [UNIT] * 14 + [0.0], [UNIT] * 14 + [math.nan],
])
def test_refuses_bad_weight_sets(weights):
    with pytest.raises(WeightError):
        spread_pct(weights)


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

def test_reads_ngspice_lines(tmp_path):
    p, n = with_outlier(0.002), with_outlier(-0.001, 3)
    path = write(tmp_path, line("wp", p) + line("wn", n))
    read_p, read_n = read_weights(path)
    assert read_p == pytest.approx(p, rel=1e-9)
    assert read_n == pytest.approx(n, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (line("wp", [UNIT] * 15), "wn missing"),
    (line("wp", [UNIT] * 15) + line("wn", [UNIT] * 14), "14 weights"),
    (line("wp", [UNIT] * 15) + "wn = ( 2.1e-13 abc )\n", "garbled"),
    (line("wp", [UNIT] * 15) + line("wn", [UNIT] * 15) + "Error: simulation aborted\n", "unparsed"),
    (line("wp", [UNIT] * 15) + line("wp", [UNIT] * 15), "twice"),
    ("", "wp missing"),
])
def test_refuses_garbled_files(tmp_path, text, message):
    with pytest.raises(WeightError, match=message):
        read_weights(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WeightError, match="missing"):
        read_weights(tmp_path / "weights.txt")
    assert main([str(tmp_path / "weights.txt")]) == 1


def test_post_script_prints_figures(tmp_path, capsys, monkeypatch):
    write(tmp_path, line("wp", with_outlier(0.002)) + line("wn", [UNIT] * 15))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = dict(entry.split(" = ") for entry in capsys.readouterr().out.splitlines())
    assert float(printed["weight_spread_pct"]) == pytest.approx(outlier_spread(0.002), rel=1e-5)
    assert float(printed["spread_n_pct"]) == pytest.approx(0, abs=1e-9)


def test_post_script_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
