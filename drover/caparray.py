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

# Active area, top row first. The P side lies left of the seam column S of
# ground dummies and the N side right of it, each the mirror of the other.
# Pn and Nn are DAC element n, p and n are feedback units and X a dummy.
# Each side's elements and feedback units share the centre of its own 7 x 7
# block. The elements fill its middle 5 x 3, so every DAC unit has DAC or
# feedback units of its own side on all four hands and no dummy beside it.
PLACEMENT = """
X   p   p   p   p   p   X   S   X   n   n   n   n   n   X
p   p   p   p   p   p   p   S   n   n   n   n   n   n   n
p   P10 P11 P12 P13 P14 p   S   n   N14 N13 N12 N11 N10 n
p   P5  P6  P7  P8  P9  p   S   n   N9  N8  N7  N6  N5  n
p   P0  P1  P2  P3  P4  p   S   n   N4  N3  N2  N1  N0  n
p   p   p   p   p   p   p   S   n   n   n   n   n   n   n
X   p   p   p   p   p   X   S   X   n   n   n   n   n   X
"""

# met2 tracks, P side left to right; the N side takes their mirror. The
# elements keep to the three inner tracks, under their bottom plates and
# away from the top-net lines in the gaps, so no element couples to a line
# more than another does. The feedback units take the outer track on the
# strap side, and a dummy the one its column leaves free.
DAC_TRACK   = {2: 1, 3: 2, 4: 3}
CF_TRACK    = 0
DUMMY_TRACK = 4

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


def seam_of(grid, columns):
    found = sorted({c for (c, _), token in grid.items() if token == "S"})
    if len(found) != 1:
        raise LayoutError(f"placement holds {len(found)} seam columns, not one")
    return found[0]


def site_of(token, row, side):
    """Site for one placement token; row picks the DAC track and side
    ("P", "N" or "S" on the seam) a dummy's free track."""
    summing = {"P": "SUMP", "N": "SUMN"}
    tops = {"P": "TOPP", "N": "TOPN"}
    def track(number):
        return 4 - number if side == "N" else number

    if token == "S":
        return Site("VSSA", "VSSA", 2, "dummy")
    if token == "X":
        return Site("VSSA", "VSSA", track(DUMMY_TRACK), "dummy")
    if token in ("p", "n"):
        name = token.upper()
        return Site(summing[name], "OUT" + name, track(CF_TRACK), "cf")
    if token[0] in "PN" and token[1:].isdigit() and int(token[1:]) < ELEMENTS:
        if row not in DAC_TRACK:
            raise LayoutError(f"element {token} in row {row}, where no element track is")
        return Site(tops[token[0]], f"B{token[0]}{int(token[1:])}", track(DAC_TRACK[row]), "dac")
    raise LayoutError(f"placement token {token!r} is not P0..P14, N0..N14, p, n, X or S")


def build_array(text=PLACEMENT, unit=10.0):
    grid, columns, rows = parse_placement(text)
    seam = seam_of(grid, columns)
    sites = {}
    for (column, row), token in grid.items():
        side = "S" if column == seam else ("P" if column < seam else "N")
        sites[(column, row)] = site_of(token, row, side)
    return MimArray("caparray", columns, rows, sites, unit=unit, tops=("TOPP", "TOPN"), ports=PORTS, seam=seam)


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
