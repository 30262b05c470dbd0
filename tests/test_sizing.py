# ============================================================================
# test_sizing.py: gm/ID sizing of the telescopic OTA
# ============================================================================

import itertools
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from drover.gmid import GmidError
from drover.ota import Ota
from drover.sizing import (ROLES, SizingError, Tables, Targets, choose, evaluate, failures, judge,
                           worst_corner)

ROOT    = Path(__file__).resolve().parent.parent
TABLES  = ROOT / "data" / "gmid"
LENGTHS = [0.5, 1.0]
SHORT   = dict.fromkeys(ROLES, 0.5)

FIGURES = {
    "gain_db":     lambda design: min(figures.least_gain_db for figures in design.figures.values()),
    "headroom_mv": lambda design: min(figures.least_margin_mv for figures in design.figures.values()),
    "gm_ms":       lambda design: min(figures.gm_ms for figures in design.figures.values()),
}
STEPS = {"gain_db": 0.1, "headroom_mv": 1.0, "gm_ms": 0.01}

# sizes of the datasheet table in doc/ota.rst
#           device           L (um)  fingers of 5 um
SIZES = {
    "pair": ("nfet_01v8_lvt", 0.25,   16),
    "ncas": ("nfet_01v8",     0.5,    36),
    "pcas": ("pfet_01v8",     0.5,    48),
    "load": ("pfet_01v8",     0.5,    72),
    "tail": ("nfet_01v8",     1.0,   120),
}


@pytest.fixture(scope="module")
def tables():
    return Tables(TABLES)


@pytest.fixture(scope="module")
def designs(tables):
    return [evaluate(dict(zip(ROLES, combination)), Targets(), tables)
            for combination in itertools.product(LENGTHS, repeat=len(ROLES))]


def reach(designs, target):
    """Best figure among the designs that meet every other target."""
    others = [design for design in designs
              if all(reason.split()[0] == target for reason in failures(design))]
    assert others, f"no design over {LENGTHS} meets the targets other than {target}"
    return max(FIGURES[target](design) for design in others)


# ---------------------------------------------------------------------------
# Targets at the edge of reach
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("target", FIGURES)
def test_target_just_past_reach_is_named(target, tables, designs):
    limit = reach(designs, target)
    targets = replace(Targets(), **{target: limit + STEPS[target]})
    with pytest.raises(SizingError, match=target):
        choose(targets, tables, LENGTHS)


@pytest.mark.parametrize("target", FIGURES)
def test_target_just_inside_reach_is_met(target, tables, designs):
    limit = reach(designs, target)
    targets = replace(Targets(), **{target: limit - STEPS[target]})
    design = choose(targets, tables, LENGTHS)
    assert failures(design) == []
    assert FIGURES[target](design) >= getattr(targets, target)


# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({"tt": 65, "ss": 62}, "ss"),
    ({"ss": 62, "tt": 65}, "ss"),
    ({"ss": 60, "tt": 65, "ff": 70}, "ss"),
    ({"tt": 65, "ff": 70, "ss": 60}, "ss"),
    ({"tt": 62, "ss": 62}, "tt"),
    ({"ss": 62, "tt": 62}, "ss"),
    ({"ff": 70, "tt": 62.0, "ss": 62}, "tt"),
])
def test_worst_corner_is_the_least(values, expected):
    assert worst_corner(values) == expected


def test_worst_corner_of_nothing_fails():
    with pytest.raises(SizingError, match="no corner"):
        worst_corner({})


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, True, "62"])
def test_worst_corner_of_a_non_finite_value_fails(value):
    with pytest.raises(SizingError, match="corner ss"):
        worst_corner({"tt": 65, "ss": value, "ff": 70})


# ---------------------------------------------------------------------------
# Tables that cannot be read
# ---------------------------------------------------------------------------

def test_missing_table_is_named(tmp_path):
    tables = Tables(root=tmp_path)
    path = re.escape(str(tmp_path / "nfet_01v8_lvt_ss.csv"))
    with pytest.raises(GmidError, match=path):
        evaluate(SHORT, Targets(), tables)
    with pytest.raises((GmidError, SizingError), match=path):
        choose(Targets(), tables, LENGTHS)


def test_garbled_table_is_named(tmp_path):
    root = tmp_path / "gmid"
    shutil.copytree(TABLES, root)
    path = root / "nfet_01v8_lvt_ss.csv"
    lines = path.read_text().splitlines()
    fields = lines[100].split(",")
    fields[3] = "garbled"
    lines[100] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")

    named = re.escape(f"{path}, line 101")
    with pytest.raises(GmidError, match=named):
        evaluate(SHORT, Targets(), Tables(root))
    with pytest.raises((GmidError, SizingError), match=named):
        choose(Targets(), Tables(root), LENGTHS)


def test_length_outside_the_tables_is_named(tables):
    with pytest.raises(SizingError, match="l_um = 3"):
        choose(Targets(), tables, [3.0])


# ---------------------------------------------------------------------------
# Chosen design
# ---------------------------------------------------------------------------

def test_default_targets_choose_the_known_lengths(tables):
    design = choose(Targets(), tables)
    lengths = {role: design.devices[role].l for role in ROLES}
    assert lengths == {"pair": 0.25, "ncas": 0.5, "pcas": 0.5, "load": 0.5}
    assert set(design.figures) == set(tables.corners) == {"tt", "ss", "ff"}
    assert failures(design) == []

    assert design.devices["pair"].fingers % 2 == 0
    assert design.devices["pcas"].fingers % 6 == 0
    assert design.devices["load"].fingers % 6 == 0

    # lower VDS margin at the edges of the swing costs gain
    slow = design.figures["ss"]
    assert slow.least_gain_db < slow.gains_db["balance"]


def sizes(design):
    assert all(device.w == 5.0 for device in design.devices.values())
    return {role: (device.device, device.l, device.fingers) for role, device in design.devices.items()}


def test_default_targets_give_the_committed_sizes(tables, monkeypatch):
    assert sizes(choose(Targets(), tables)) == SIZES

    # default tables, as the OTA takes them
    monkeypatch.chdir(ROOT)
    assert sizes(choose()) == SIZES
    assert sizes(Ota().design) == SIZES


def with_least_margin(design, margin):
    """The design with every margin moved so that each corner's least is margin (V)."""
    figures = {}
    for name, corner in design.figures.items():
        shift = margin - corner.least_margin_mv / 1000
        points = [replace(point, margin={role: value + shift for role, value in point.margin.items()})
                  for point in corner.points]
        figures[name] = replace(corner, points=points)
    return replace(design, figures=figures)


@pytest.mark.parametrize("margin, expected", [
    (0.051, []),
    (0.049, [f"headroom_mv 49 mV under 50 mV at {name}" for name in ("tt", "ss", "ff")]),
])
def test_default_headroom_target_is_50_mv(tables, margin, expected):
    lengths = {role: SIZES[role][1] for role in ROLES}
    design = with_least_margin(evaluate(lengths, Targets(), tables), margin)
    assert failures(design) == expected


# ---------------------------------------------------------------------------
# Tables of judge
# ---------------------------------------------------------------------------

def test_judge_without_tables_reads_the_committed_tables(tables, monkeypatch):
    devices = choose(Targets(), tables).devices
    monkeypatch.chdir(ROOT)
    assert judge(devices) == judge(devices, Targets(), Tables(TABLES))


def test_judge_reads_the_tables_it_is_given(tables):
    devices = choose(Targets(), tables).devices
    design = judge(devices, Targets(), Tables(TABLES, corner_names=["ss"]))
    assert list(design.figures) == ["ss"]
    assert design.figures["ss"] == judge(devices, Targets(), tables).figures["ss"]
