# ============================================================================
# caparray.py: DAC and feedback capacitor array of the first integrator
# ============================================================================

import argparse
import sys
from pathlib import Path

import hdl21 as h

from drover.magic import LayoutError, write_gds
from drover.netlist import NetlistError, check_models
from drover.primitives.mim_array import MimArray, Site

ELEMENTS = 15
CF_UNITS = 30
MODELS   = {"sky130_fd_pr__cap_mim_m3_1"}

# Active area, top row first. Pn and Nn are DAC element n of each side, p and
# n are feedback units, X is the inner dummy on the centre. The pairs cannot
# all share an edge: fifteen pairs with one common centroid need an odd number
# of diagonal pairs, so element 8 is diagonal and element 4 vertical.
PLACEMENT = """
p   n   p   n   p   n   p   n   p   n   p   n   p
n   p   n   p   n   p   n   p   n   p   n   p   n
p   n   P11 N11 P12 N12 N8  N13 P13 N14 P14 n   p
N5  P5  N6  P6  N7  P7  X   P8  N9  P9  P4  P10 N10
p   n   P0  N0  P1  N1  P2  N2  P3  N3  N4  n   p
n   p   n   p   n   p   n   p   n   p   n   p   n
p   n   p   n   p   n   p   n   p   n   p   n   p
"""

PORTS = tuple([f"BP{i}" for i in range(ELEMENTS)] + [f"BN{i}" for i in range(ELEMENTS)]
              + ["TOPP", "TOPN", "SUMP", "SUMN", "OUTP", "OUTN", "VSSA"])


def parse_placement(text=PLACEMENT):
    rows = [line.split() for line in text.strip().splitlines()]
    if len({len(row) for row in rows}) != 1:
        raise LayoutError("placement rows differ in length")
    grid = {}
    for row_index, row in enumerate(reversed(rows)):
        for column, token in enumerate(row):
            grid[(column, row_index)] = token
    return grid, len(rows[0]), len(rows)


def site_of(token, row):
    """Site for one placement token; row picks the DAC track."""
    side = token[0].upper()
    summing = {"P": "SUMP", "N": "SUMN"}
    tops = {"P": "TOPP", "N": "TOPN"}
    if token == "X":
        return Site("VSSA", "VSSA", 1, "dummy")
    if token in ("p", "n"):
        return Site(summing[side], "OUT" + side, 3 if side == "P" else 4, "cf")
    if token[0] in "PN" and token[1:].isdigit() and int(token[1:]) < ELEMENTS:
        return Site(tops[side], f"B{side}{int(token[1:])}", row - 2, "dac")
    raise LayoutError(f"placement token {token!r} is not P0..P14, N0..N14, p, n or X")


def build_array(text=PLACEMENT, unit=10.0):
    grid, columns, rows = parse_placement(text)
    sites = {place: site_of(token, place[1]) for place, token in grid.items()}
    return MimArray("caparray", columns, rows, sites, unit=unit, tops=("TOPP", "TOPN"), ports=PORTS)


def write_views(build, unit=10.0):
    build = Path(build)
    for folder in ("spice", "mag", "gds", "tcl", "logs"):
        (build / folder).mkdir(parents=True, exist_ok=True)

    array = build_array(unit=unit)
    netlist = build / "spice" / "caparray.spice"
    with open(netlist, "w") as stream:
        h.netlist(array.schematic(), stream, fmt="spice")
    check_models(netlist.read_text(), MODELS, str(netlist))

    write_gds(array.layout(), build, "caparray")
    return array


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the caparray netlist and layout")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        write_views(args.build)
    except (LayoutError, NetlistError) as error:
        print(f"caparray: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
