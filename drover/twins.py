# ============================================================================
# twins.py: coupling check between the integrator's two halves
# ============================================================================

import argparse
import sys
from dataclasses import dataclass

from drover.simnet import SimnetError, group_of, read_flat_file

HALF_P = ("SUMP", "TOPP")
HALF_N = ("SUMN", "TOPN")
OUTPUTS = ("OUTP", "OUTN")
TWIN_NETS = HALF_P + HALF_N + OUTPUTS

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# name, pairs summed, limit (fF)
LIMITS = (
    ("halves",    (("SUMP", "SUMN"), ("TOPP", "TOPN"), ("SUMP", "TOPN"), ("TOPP", "SUMN")), 40.0),
    ("SUMP-SUMN", (("SUMP", "SUMN"),),                                                     20.0),
    ("TOPP-TOPN", (("TOPP", "TOPN"),),                                                     20.0),
    ("OUTP-OUTN", (("OUTP", "OUTN"),),                                                     40.0),
    ("SUM-OUT",   (("SUMP", "OUTN"), ("SUMN", "OUTP")),                                    20.0),
)

GROUND_ROWS = (("ground P", HALF_P), ("ground N", HALF_N))

# The interleaved array as the check reads it on the "make sim" netlist of
# b6fc3b8 (build/sim/integrator.spice). The plan's 223, 133 and 186 fF were
# read on signoff's c netlist of the same layout.
FIRST_LAYOUT = {
    "halves":    392.24,
    "SUMP-SUMN": 223.42,
    "TOPP-TOPN": 132.64,
    "OUTP-OUTN": 185.95,
    "SUM-OUT":   19.16,
    "ground P":  643.48,
    "ground N":  613.96,
}

FIGURE_DIGITS = 6   # fF digits kept before a figure meets its limit


class TwinError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: float           # fF
    limit: float = None     # fF, None for a printed figure
    verdict: str = ""

    @property
    def over(self):
        return self.verdict == "over"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def _net(node):
    return group_of(node).upper()


def figures(flat):
    """Every row's figure in fF: the summed couplings and the ground
    capacitance of each half, which is every capacitor from a half to a net
    of neither half."""
    nets = {_net(node) for node in flat.nodes()}
    missing = [net for net in TWIN_NETS if net not in nets]
    if missing:
        raise TwinError(f"{flat.cell}: twin net missing: {', '.join(missing)}")

    capacitors = [(_net(a), _net(b), farads) for a, b, farads in flat.capacitors]
    bare = [net for net in TWIN_NETS if not any(net in (a, b) for a, b, _ in capacitors)]
    if bare:
        raise TwinError(f"{flat.cell}: no capacitor at all on {', '.join(bare)}")

    found = {}
    for name, pairs, _ in LIMITS:
        wanted = {frozenset(pair) for pair in pairs}
        found[name] = sum(farads for a, b, farads in capacitors if frozenset((a, b)) in wanted)

    both = set(HALF_P + HALF_N)
    for name, half in GROUND_ROWS:
        found[name] = sum(farads for a, b, farads in capacitors
                          if (a in half and b not in both) or (b in half and a not in both))
    return {name: round(farads * 1e15, FIGURE_DIGITS) for name, farads in found.items()}


def judge(found):
    """Rows of every limit, then the ground rows with no limit."""
    rows = []
    for name, _, limit in LIMITS:
        figure = found[name]
        rows.append(Row(name, figure, limit, "over" if figure > limit else "ok"))
    rows += [Row(name, found[name]) for name, _ in GROUND_ROWS]
    return rows


def check_file(path):
    try:
        flat = read_flat_file(path)
    except SimnetError as error:
        raise TwinError(str(error)) from error
    return judge(figures(flat))


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def table(rows, reference=None):
    columns = ["figure (fF)", "limit (fF)", "first layout (fF)"]
    if reference is not None:
        columns.insert(1, "reference (fF)")
    lines = [f"{'row':10s} " + " ".join(f"{column:>18s}" for column in columns) + "  verdict"]
    for index, row in enumerate(rows):
        values = [row.figure, row.limit, FIRST_LAYOUT[row.name]]
        if reference is not None:
            values.insert(1, reference[index].figure)
        text = " ".join(f"{value:18.2f}" if value is not None else f"{'-':>18s}" for value in values)
        lines.append(f"{row.name:10s} {text}  {row.verdict or '-'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.twins")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("--reference", metavar="OTHER_NETLIST", help="print the figures of this netlist beside; only NETLIST is judged")
    args = parser.parse_args(argv)
    try:
        rows = check_file(args.netlist)
        reference = check_file(args.reference) if args.reference else None
    except TwinError as error:
        print(f"twins: {error}", file=sys.stderr)
        return 2
    print(table(rows, reference))
    over = [row.name for row in rows if row.over]
    if over:
        print(f"twins: over the limit: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
