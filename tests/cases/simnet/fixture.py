# ============================================================================
# fixture.py: two inverters on a long wire, for the simnet tests
# ============================================================================

import argparse
import sys
from pathlib import Path

import hdl21 as h

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from drover import tech  # noqa: E402
from drover.magic import LayoutError, MagicScript, run_magic  # noqa: E402
from drover.primitives.inverter import Inverter  # noqa: E402

CELL     = "simnet_fixture"
PORTS    = ["IN", "OUT", "VDDA", "VSSA"]
INVERTER = Inverter(3, 4, 1.0, 0.15)
PITCH    = 40.0          # second inverter's offset
WIRE_Y   = 3.5           # bottom of the wires between the inverters
MIDDLE   = 20.0          # mid goes from metal3 down to metal2 here
OUT_END  = 25.0          # left end of OUT's metal3, over mid's metal2

VIA   = tech.CONTACT["via2"]
WIDTH = 0.30


def via2(script, x, y, net):
    """A via2 with metal2 and metal3 around it, its lower left at (x, y)."""
    script.rect("via2", x, y, x + VIA, y + VIA)
    script.rect("met2", x - 0.05, y - 0.05, x + VIA + 0.05, y + VIA + 0.05, net)
    script.rect("met3", x - 0.05, y - 0.05, x + VIA + 0.05, y + VIA + 0.05, net)


def layout():
    script = MagicScript(CELL)
    drawn = INVERTER.layout("inverter")
    first = script.place(drawn.script, nets={"OUT": "mid"})
    script.place(drawn.script, dx=PITCH, nets={"IN": "mid"})

    # straps of the rings
    low, high = (ring.outer for ring in drawn.rings)
    script.rect("met1", low[2] - 0.2, low[1], PITCH + low[0] + 0.2, low[1] + 0.29, "VSSA")
    script.rect("met1", high[2] - 0.2, high[3] - 0.29, PITCH + high[0] + 0.2, high[3], "VDDA")

    # mid: metal3 off the first inverter's OUT strap, metal2 into the second's IN strap
    out_strap = max((shape for shape in first if shape.layer == "met2" and shape.net == "mid"),
                    key=lambda shape: shape.height)
    x = out_strap.x1 + 0.03
    via2(script, x, WIRE_Y, "mid")
    script.rect("met3", x - 0.05, WIRE_Y - 0.05, MIDDLE + VIA + 0.05, WIRE_Y + WIDTH - 0.05, "mid")
    via2(script, MIDDLE, WIRE_Y, "mid")
    in_strap_x = PITCH - 0.87
    script.rect("met2", MIDDLE - 0.05, WIRE_Y - 0.05, in_strap_x + 0.1, WIRE_Y + WIDTH - 0.05, "mid")
    script.label("mid", "met3", 10.0, WIRE_Y - 0.05, 10.3, WIRE_Y + WIDTH - 0.05, port=False)

    # OUT: metal3 from the second inverter's OUT strap back over mid's metal2
    x = PITCH + out_strap.x1 + 0.03
    via2(script, x, WIRE_Y + 0.6, "OUT")
    script.rect("met3", OUT_END, WIRE_Y + 0.55, x + VIA + 0.05, WIRE_Y + 0.85, "OUT")
    script.rect("met3", OUT_END, WIRE_Y - 0.05, OUT_END + 0.3, WIRE_Y + 0.85, "OUT")
    script.rect("met3", OUT_END, WIRE_Y - 0.05, PITCH - 2.0, WIRE_Y + WIDTH - 0.05, "OUT")

    # ports
    script.label("IN", "met2", -0.87, 2.43, -0.61, 2.69)
    script.label("OUT", "met3", OUT_END, WIRE_Y - 0.05, OUT_END + 0.3, WIRE_Y + WIDTH - 0.05)
    script.label("VDDA", "met1", high[0], high[3] - 0.29, high[0] + 0.29, high[3])
    script.label("VSSA", "met1", low[0], low[1], low[0] + 0.29, low[1] + 0.29)
    return script


def schematic():
    module = h.Module(name=CELL)
    for port in PORTS:
        setattr(module, port, h.Port())
    module.mid = h.Signal()
    cell = INVERTER.schematic()
    module.first = cell(IN=module.IN, OUT=module.mid, VDDA=module.VDDA, VSSA=module.VSSA)
    module.second = cell(IN=module.mid, OUT=module.OUT, VDDA=module.VDDA, VSSA=module.VSSA)
    return module


def write(build):
    """GDS and schematic of the fixture in build; returns both paths."""
    build = Path(build)
    for folder in ("gds", "spice", "tcl", "mag", "logs"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    netlist = build / "spice" / f"{CELL}.spice"
    with open(netlist, "w") as stream:
        h.netlist(schematic(), stream, fmt="spice")
    gds = build / "gds" / f"{CELL}.gds"
    gds.unlink(missing_ok=True)
    tcl = build / "tcl" / f"{CELL}.tcl"
    tcl.write_text(layout().tcl(build / "mag", gds))
    run_magic(tcl, build / "logs" / f"{CELL}.magic.log")
    if not gds.is_file():
        raise LayoutError(f"magic wrote no GDS at {gds}")
    return gds, netlist


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="fixture.py")
    parser.add_argument("--build", default="build_simnet")
    paths = write(parser.parse_args().build)
    print("fixture: wrote", *paths)
