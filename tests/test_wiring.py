# ============================================================================
# test_wiring.py: wiring capacitance estimate against hand and Magic
# ============================================================================

import subprocess

import hdl21 as h
import pytest

from conftest import ROOT, extract
from drover.magic import MagicScript
from drover.primitives.diff_pair import DiffPair
from drover.primitives.wiring import WiringError, add_wiring, estimate, kit_capacitance
from drover.testcells import CELLS

CONFIG = "signoff/integrator.toml"
SIGNALS = {"pair_test": ["D1", "D2", "G1", "G2", "S"],
           "mirror_test": ["OUTP", "OUTN", "REF", "CASC"]}


def test_kit_values():
    values = kit_capacitance()
    assert values["area"]["met1"] == 25.78
    assert values["fringe"]["met1"] == 40.57
    assert values["sidewall"]["met1"] == (44.0, 0.25)
    assert values["overlap"][("met2", "met1")] == 133.86


def test_kit_values_of_met3():
    values = kit_capacitance()
    assert values["area"]["met3"] == 12.37
    assert values["fringe"]["met3"] == 40.99
    assert values["sidewall"]["met3"] == (74.0, 0.40)
    overlaps = {"poly": (16.06, 43.53), "li": (20.79, 46.71), "met1": (34.54, 54.81), "met2": (86.19, 69.85)}
    for lower, (overlap, side) in overlaps.items():
        assert values["overlap"][("met3", lower)] == overlap, lower
        assert values["sideoverlap"][("met3", lower)] == side, lower


def nokit_tech(path, met3=True):
    """A small extraction section in the kit's syntax, with met3 given
    only in a non-default variant unless asked."""
    lines = ["tech", " nokit", "end", "", "extract", " style ngspice variants (),(si)", " variants (),(si)"]
    for magic, area, fringe, sidewall in (("*poly", 100.0, 50.0, "16.0"), ("allli", 30.0, 40.0, "25.0 0.1"),
                                          ("allm1", 20.0, 40.0, "40.0 0.2"), ("allm2", 15.0, 35.0, "50.0 0.3"),
                                          ("allm3", 10.0, 30.0, "70.0 0.4")):
        if magic == "allm3" and not met3:
            lines.append(" variants (si)")
        lines += [f" defaultsidewall    {magic} metal {sidewall}",
                  f" defaultareacap     {magic} metal {area}",
                  f" defaultperimeter   {magic} metal {fringe}"]
    lines += [" variants (),(si)", " defaultoverlap     allm3 metal allm2 metal 80.0", "end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_nokit_met3_values(tmp_path):
    values = kit_capacitance(nokit_tech(tmp_path / "nokit.tech"))
    assert values["area"]["met3"] == 10.0
    assert values["sidewall"]["met3"] == (70.0, 0.4)
    assert values["overlap"] == {("met3", "met2"): 80.0}


def test_met3_outside_the_default_variant_fails(tmp_path):
    with pytest.raises(WiringError, match="no area capacitance for met3"):
        kit_capacitance(nokit_tech(tmp_path / "nokit.tech", met3=False))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(WiringError, match="PDK_ROOT"):
        kit_capacitance()


def test_lone_wire_by_hand():
    script = MagicScript("wire")
    script.rect("met1", 0, 0, 10, 0.3, "A")
    area_and_fringe = 25.78 * 3.0 + 40.57 * 20.6
    assert estimate(script)["A"] == pytest.approx(area_and_fringe * 1e-18, rel=1e-6)


def test_met3_strip_by_hand():
    script = MagicScript("strip")
    script.rect("met3", 0, 0, 10, 0.3, "A")
    area_and_fringe = 12.37 * 3.0 + 40.99 * 20.6
    assert estimate(script)["A"] == pytest.approx(area_and_fringe * 1e-18, rel=1e-6)


def test_met3_over_met2_plate_by_hand():
    script = MagicScript("plate")
    script.rect("met2", -1, -1, 11, 1.3, "B")
    script.rect("met3", 0, 0, 10, 0.3, "A")
    overlap_and_side = 86.19 * 3.0 + 69.85 * 20.6
    assert estimate(script, ["A"])["A"] == pytest.approx(overlap_and_side * 1e-18, rel=1e-6)


def test_parallel_wires_against_magic():
    """Magic extracted 1.128 fF of coupling and 0.526 fF to the substrate
    for each of two 10 um met1 wires 0.3 um wide at 0.14 um."""
    script = MagicScript("wires")
    script.rect("met1", 0, 0, 10, 0.3, "A")
    script.rect("met1", 0, 0.44, 10, 0.74, "B")
    coupling = 44.0 * 10 / (0.14 + 0.25)
    total = estimate(script)["A"]
    assert total == pytest.approx((coupling + 77.34 + 40.57 * 10.6) * 1e-18, rel=1e-3)
    assert total == pytest.approx(1.654e-15, rel=0.05)


def test_empty_layout_fails():
    with pytest.raises(WiringError, match="no shapes"):
        estimate(MagicScript("empty"))


def extracted_totals(path):
    totals = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("C") and len(tokens) >= 4:
            value = tokens[3]
            farads = float(value[:-1]) * 1e-15 if value.endswith("f") else float(value)
            for net in tokens[1:3]:
                totals[net] = totals.get(net, 0.0) + farads
    return totals


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True)
    paths = extract(tmp_path_factory.mktemp("wiring"), CONFIG, list(SIGNALS))
    return {name: extracted_totals(path) for name, path in paths.items()}


@pytest.mark.parametrize("cell", sorted(SIGNALS))
def test_estimate_within_a_fifth_of_magic(cell, extraction):
    script, _, _ = CELLS[cell]().layout()
    estimated = estimate(script, SIGNALS[cell])
    for net in SIGNALS[cell]:
        assert estimated[net] == pytest.approx(extraction[cell][net], rel=0.20), net


def test_layout_aware_pair_adds_a_capacitor_per_net():
    pair = DiffPair("wired", "nfet_01v8_lvt", 2.0, 0.5, 4)
    module = pair.schematic(wiring={"d1": 2e-15, "d2": 2e-15})
    assert sorted(name for name in module.instances if name.startswith("cwire")) == ["cwire0", "cwire1"]
    with pytest.raises(WiringError, match="no net nokit"):
        add_wiring(pair.schematic(), {"nokit": 1e-15}, h.Signal(name="ground"))
    with pytest.raises(WiringError, match="not a positive"):
        pair.schematic(wiring={"d1": 0.0})
