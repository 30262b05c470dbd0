# ============================================================================
# test_extracted_unit.py: caparray unit capacitance against the kit's MIM data
# ============================================================================

import os
import re
from pathlib import Path

import pytest

from conftest import signoff

UNIT_UM = 10.0

# Magic adds the metal4 landing over metal3 inside capm (about 8.7 fF for
# the 9.4 um landing), so the extracted unit reads up to a few % high.
EXTRACTED_MARGIN = 0.08


def kit_parameter(text, name):
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    assert match, f"{name} not found in the kit's capacitor parameters"
    return float(match.group(1))


def hand_unit_ff():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
    text = path.read_text()
    area = kit_parameter(text, "sw_cap_mim_ca")
    grow = kit_parameter(text, "sw_cap_mim_dw") * 1e6
    return 1e15 * area * (UNIT_UM + grow) ** 2


def bench_unit_ff(folder, *extra):
    done = signoff(folder, "sim", "signoff/integrator.toml", "cap", "--corner", "tt", "--samples", "0", *extra,
                   timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    line = next((l for l in done.stdout.splitlines() if l.startswith("cap tt:")), None)
    assert line, done.stdout
    match = re.search(r"\bunit_ff=([-+0-9.eE]+)", line)
    assert match, line
    return float(match.group(1))


def test_hand_calculation_is_about_206_ff():
    assert hand_unit_ff() == pytest.approx(206.0, abs=0.5)


def test_bench_reads_the_schematic_unit(tmp_path):
    assert bench_unit_ff(tmp_path, "--schematic") == pytest.approx(hand_unit_ff(), rel=0.005)


def test_unit_capacitance_against_kit_parameters(tmp_path):
    hand = hand_unit_ff()
    extracted = bench_unit_ff(tmp_path)
    assert hand <= extracted <= hand * (1 + EXTRACTED_MARGIN), (extracted, hand)
