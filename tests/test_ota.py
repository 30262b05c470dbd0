# ============================================================================
# test_ota.py: OTA netlist, polarity, common mode and cross-checks
# ============================================================================

import math
import re
import subprocess

import pytest

from conftest import ROOT
from drover import sizing
from drover.gmid import corners, load_table
from drover.headroom import operating_point
from drover.netlist import check_models, subcircuits
from drover.ota import MODELS, PORTS

NETLIST = ROOT / "build" / "spice" / "ota.spice"
CLOAD   = 3.124e-12
CM_LIMIT_MV = 20.0


@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "netlist"], cwd=ROOT, check=True, capture_output=True)
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def bench(netlist, ota_bench):
    return ota_bench


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_models(netlist):
    assert check_models(netlist, MODELS) == {name.lower() for name in MODELS}


def test_ports(netlist):
    assert subcircuits(netlist)["ota"]["ports"] == [port.lower() for port in PORTS]


def test_sump_drives_the_half_of_outp(netlist):
    cells = subcircuits(netlist)
    top = {name: (nets, callee) for name, nets, callee in cells["ota"]["instances"]}
    pair_nets, pair_cell = top["xpair"]
    pair = dict(zip(cells[pair_cell]["ports"], pair_nets))
    drain_of_sump = pair["d1"] if pair["g1"] == "sump" else pair["d2"]
    assert "sump" in (pair["g1"], pair["g2"])

    # the NMOS cascode on that drain ends on OUTP
    cascodes = [nets for nets, callee in top.values()
                if callee == "sky130_fd_pr__nfet_01v8" and nets[2] == drain_of_sump]
    assert len(cascodes) == 1
    assert cascodes[0][0] == "outp"


# ---------------------------------------------------------------------------
# Bench figures on the schematic
# ---------------------------------------------------------------------------

def test_common_mode_held_on_the_schematic(bench):
    """At tt. The own row ota_cm_error judges every corner on the extracted OTA."""
    for corner, figures in bench.items():
        assert figures["cm_error_mv"] <= CM_LIMIT_MV, corner


def test_least_gain_is_the_least_of_three(bench):
    for figures in bench.values():
        three = (figures["gain_balance_db"], figures["gain_plus_db"], figures["gain_minus_db"])
        assert figures["dc_gain_db"] == pytest.approx(min(three), abs=1e-3)


def hand_figures(folder):
    """Gain at balance and gm1 at tt from table values at the simulated operating point."""
    corner = corners()["tt"]
    _, points = operating_point(NETLIST, corner, 0.0, folder)
    by_name = {point.short: point for point in points}
    design = sizing.choose()
    # the load mirror is two halves in parallel, each with half the fingers
    roles = {"pair": ("xdut.xpair.xm1", 1), "ncas": ("xdut.xncas_p", 1),
             "pcas": ("xdut.xloads.xc_outp", 2), "load": ("xdut.xloads.xm_outp", 2)}
    gm, gds = {}, {}
    for role, (name, share) in roles.items():
        device = design.devices[role]
        values = by_name[name].values
        current = abs(values["id"]) * share
        table = load_table(device.device, "tt")
        gm_id = sizing.gm_id_at_density(table, device.l, 0.3, current / device.width)
        drains = table.drain_voltages()
        vds = min(max(abs(values["vds"]), drains[0]), drains[-1])
        gm[role] = gm_id * current
        gds[role] = gm[role] / table.lookup(device.l, vds, gm_id)["gm_gds"]
    # cascodes work with gm + gmb, their sources above their bulks
    vsb_ncas = abs(by_name["xdut.xpair.xm1"].values["vds"]) + abs(by_name["xdut.xtail_source"].values["vds"])
    vsb_pcas = abs(by_name["xdut.xloads.xm_outp"].values["vds"])
    gm["ncas"] *= 1 + sizing.body_factor(vsb_ncas)
    gm["pcas"] *= 1 + sizing.body_factor(vsb_pcas)
    gain = gm["pair"] / (gds["pair"] * gds["ncas"] / gm["ncas"] + gds["pcas"] * gds["load"] / gm["pcas"])
    # drain overlap and junction of both cascodes, and the CMFB sense gate
    output_cap = sum(abs(by_name[name].values[key]) for name, key in
                     (("xdut.xncas_p", "cgdo"), ("xdut.xncas_p", "capbd"),
                      ("xdut.xloads.xc_outp", "cgdo"), ("xdut.xloads.xc_outp", "capbd"),
                      ("xdut.xloads_twin.xc_outp", "cgdo"), ("xdut.xloads_twin.xc_outp", "capbd"),
                      ("xdut.xsense_a.xm1", "cgg")))
    return 20 * math.log10(gain), gm["pair"], output_cap


@pytest.fixture(scope="module")
def hand(netlist, tmp_path_factory):
    return hand_figures(tmp_path_factory.mktemp("ota_hand"))


def test_gain_against_hand_calculation(bench, hand):
    gain_db, _, _ = hand
    assert abs(bench["tt"]["gain_balance_db"] - gain_db) <= 1.5


def test_ugb_against_gm_over_load(bench, hand):
    _, gm_pair, output_cap = hand
    expected_mhz = gm_pair / (2 * math.pi * (CLOAD + output_cap)) / 1e6
    assert bench["tt"]["ugb_mhz"] == pytest.approx(expected_mhz, rel=0.25)


# ---------------------------------------------------------------------------
# CMFB slope at the edges
# ---------------------------------------------------------------------------

SLOPE_DECK = """* CMFB slope with the outputs forced
{header}
.include {netlist}
.param split = 0 cm = 0.9
xdut sump sumn outp outn vcm ibias vdda 0 ota
vdda vdda 0 {vdd}
vcmr vcm 0 0.9
iref vdda ibias 10u
vsp sump 0 0.9
vsn sumn 0 0.9
vop outp 0 {{cm + split}}
von outn 0 {{cm - split}}
.control
{steps}
.endc
.end
"""


def cmfb_slopes(corner, folder):
    """dV(vcmfb)/dVcm at balance and with the outputs split by 0.2 V per side."""
    from drover.gmid import model_header, run_ngspice
    steps = []
    for index, split in enumerate((0.0, 0.2)):
        for level in (0.895, 0.905):
            steps += [f"alterparam split = {split}", f"alterparam cm = {level}", "reset", "op",
                      f"let y = v(xdut.vcmfb)", f'echo "slope{index}_{level} = $&y"']
    text = SLOPE_DECK.format(header=model_header(corner).rstrip(), netlist=NETLIST.resolve(),
                             vdd=corner.vdd, steps="\n".join(steps))
    log = run_ngspice(folder, text, f"cmfb slope {corner.name}")
    values = dict(re.findall(r"^(slope\d_[\d.]+) = (\S+)$", log, re.M))
    assert len(values) == 4, log[-2000:]
    return [(float(values[f"slope{index}_0.905"]) - float(values[f"slope{index}_0.895"])) / 0.01
            for index in (0, 1)]


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_cmfb_keeps_its_slope_at_the_edges(netlist, name, tmp_path):
    balance, edge = cmfb_slopes(corners()[name], tmp_path)
    assert balance > 0.1
    assert edge / balance >= 0.5


# ---------------------------------------------------------------------------
# Supply current against a second reading
# ---------------------------------------------------------------------------

SUPPLY_DECK = """* OTA supply at balance, the bench's DC loop, IBIAS from its own source
{header}
.include {netlist}
xdut sump sumn outp outn vcm ibias vdda 0 ota
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
vcmr vcm 0 0.9
iref vbias ibias 10u
lfbp outp sump 1G
lfbn outn sumn 1G
.control
op
let pins_ma = -1000 * i(vdda)
echo "pins_ma = $&pins_ma"
.endc
.end
"""


def test_supply_counts_ibias_once(bench, tmp_path):
    """The bench draws IBIAS from VDDA; here it comes from a source of its
    own, so the OTA's VDDA pin current plus 10 uA must equal supply_ma.
    Counting IBIAS twice is 1.4 % too much, over the 0.5 % allowed."""
    from drover.gmid import model_header, run_ngspice
    corner = corners()["tt"]
    text = SUPPLY_DECK.format(header=model_header(corner).rstrip(), netlist=NETLIST.resolve(), vdd=corner.vdd)
    log = run_ngspice(tmp_path, text, "ota supply")
    found = re.findall(r"^pins_ma = (\S+)$", log, re.M)
    assert len(found) == 1, log[-2000:]
    assert bench["tt"]["supply_ma"] == pytest.approx(float(found[0]) + 0.010, rel=0.005)
