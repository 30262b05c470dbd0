# ============================================================================
# prelayout.py: OTA bench before and after layout
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import hdl21 as h

from drover.gmid import NUMBER, SweepError, corners, model_header, run_ngspice
from drover.netlist import NetlistError, check_models
from drover.ota import MODELS, PORTS, Ota, OtaLayout
from drover.primitives.mos import DeviceError
from drover.primitives.wiring import WiringError, add_wiring, estimate

BENCH   = Path("benches/ota.sp")
FIGURES = ("dc_gain_db", "gain_balance_db", "ugb_mhz", "phase_margin_deg", "cm_error_mv", "supply_ma")
SUPPLIES = ("VDDA", "VSSA")


class CompareError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Netlist with the estimated wiring
# ---------------------------------------------------------------------------

def schematic_nets(module):
    names = set(PORTS)
    names.update(name for name in module.signals)
    return names


def wiring_of_layout(ota):
    """Estimated wiring of every net that the schematic's top level holds.
    The load mirrors' cascode nodes lie inside their subcircuits and are
    left out, as are the supplies."""
    script = OtaLayout(ota).build()
    module = ota.schematic()
    nets = schematic_nets(module)
    return {net: farads for net, farads in estimate(script).items() if net in nets and net not in SUPPLIES}


def write_wired(build, design=None):
    ota = Ota(design)
    wiring = wiring_of_layout(ota)
    module = ota.schematic()
    add_wiring(module, wiring, module.VSSA)
    path = Path(build) / "spice" / "ota_wired.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        h.netlist(module, stream, fmt="spice")
    check_models(path.read_text(), MODELS, str(path))
    return path, wiring


# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------

def bench_deck(netlist, corner, bench=BENCH):
    lines = Path(bench).read_text().splitlines()
    if not lines:
        raise CompareError(f"{bench} is empty")
    return "\n".join([lines[0], model_header(corner).rstrip(), f".param vdd={corner.vdd:g}",
                      f".include {Path(netlist).resolve()}", *lines[1:]]) + "\n"


def parse_figures(log, names=FIGURES):
    found = {}
    for name in names:
        # a measure prints its value as well as the closing print
        matches = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", log, re.M)
        if not matches:
            raise CompareError(f"the bench printed no {name}")
        found[name] = float(matches[-1])
    return found


def run(netlist, corner_name, folder):
    table = corners()
    if corner_name not in table:
        raise CompareError(f"no corner {corner_name}; there are {', '.join(table)}")
    if not Path(netlist).is_file():
        raise CompareError(f"no netlist at {netlist}")
    log = run_ngspice(Path(folder), bench_deck(netlist, table[corner_name]), f"ota bench at {corner_name}")
    return parse_figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.prelayout")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        wired, wiring = write_wired(build)
        views = {"schematic": build / "spice" / "ota.spice", "estimated wiring": wired,
                 "extracted": build / "extracted" / "ota.spice"}
        results = {}
        for view, netlist in views.items():
            for corner in args.corners:
                folder = build / "prelayout" / view.replace(" ", "_") / corner
                results[(view, corner)] = run(netlist, corner, folder)
    except (CompareError, SweepError, NetlistError, DeviceError, WiringError) as error:
        print(f"prelayout: {error}", file=sys.stderr)
        return 1

    print("net      wiring (fF)")
    for net, farads in sorted(wiring.items()):
        print(f"{net:8s} {farads * 1e15:8.2f}")
    print()
    print(f"{'view':18s} {'corner':6s} " + " ".join(f"{name:>16s}" for name in FIGURES))
    for (view, corner), figures in results.items():
        print(f"{view:18s} {corner:6s} " + " ".join(f"{figures[name]:16.4g}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
