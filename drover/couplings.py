# ============================================================================
# couplings.py: remove or ground the couplings between two nets
# ============================================================================

import argparse
import sys
from dataclasses import replace

from drover.simnet import SimnetError, group_of, read_flat_file

GROUND = "VSSA"


class CouplingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Edit
# ---------------------------------------------------------------------------

def _net(node):
    return group_of(node).upper()


def _ground_node(flat, ground):
    """The ground net's own node as the netlist spells it, never a subnode."""
    found = [node for node in flat.nodes() if node.upper() == ground.upper()]
    if len(found) != 1:
        raise CouplingError(f"{flat.cell}: ground net {ground} {'missing' if not found else 'spelled twice'}")
    return found[0]


def coupling(flat, first, second):
    """Every capacitor between the two nets, subnodes included, in farads."""
    return edit(flat, first, second, "remove")[1]


def edit(flat, first, second, action, ground=GROUND):
    """A copy of flat with every capacitor between first and second removed,
    or moved to ground with its value on each side, and the farads edited."""
    if action not in ("remove", "move"):
        raise CouplingError(f"unknown action {action!r}")
    pair = frozenset((first.upper(), second.upper()))
    if len(pair) != 2:
        raise CouplingError(f"a coupling needs two nets, not {first} twice")

    nets = {_net(node) for node in flat.nodes()}
    missing = [net for net in (first, second) if net.upper() not in nets]
    if missing:
        raise CouplingError(f"{flat.cell}: net missing: {', '.join(missing)}")
    ground_node = _ground_node(flat, ground) if action == "move" else None
    if ground_node is not None and ground_node.upper() in pair:
        raise CouplingError(f"{ground} cannot take a coupling of its own")

    kept = []
    farads = 0.0
    for a, b, value in flat.capacitors:
        if frozenset((_net(a), _net(b))) != pair:
            kept.append((a, b, value))
            continue
        farads += value
        if action == "move":
            kept += [(a, ground_node, value), (b, ground_node, value)]
    return replace(flat, capacitors=kept), farads


def edit_all(flat, pairs, action, ground=GROUND):
    """Each pair edited in turn, with the farads of each."""
    taken = []
    for first, second in pairs:
        flat, farads = edit(flat, first, second, action, ground)
        taken.append((first, second, farads))
    return flat, taken


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _pair(text):
    nets = text.split(":")
    if len(nets) != 2 or not all(nets):
        raise argparse.ArgumentTypeError(f"{text!r} is not FIRST:SECOND")
    return tuple(nets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.couplings")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("out", metavar="OUT", nargs="?", help="edited copy; without it the couplings are only printed")
    parser.add_argument("--pair", type=_pair, action="append", required=True, metavar="FIRST:SECOND")
    parser.add_argument("--move", action="store_true", help="move each coupling to the ground net instead of removing it")
    parser.add_argument("--ground", default=GROUND)
    args = parser.parse_args(argv)

    try:
        flat = read_flat_file(args.netlist)
        edited, taken = edit_all(flat, args.pair, "move" if args.move else "remove", args.ground)
    except (SimnetError, CouplingError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 2

    for first, second, farads in taken:
        print(f"{first}-{second:10s} {farads * 1e15:10.2f} fF")
    if args.out:
        action = f"moved to {args.ground}" if args.move else "removed"
        pairs = ", ".join(f"{first}-{second}" for first, second, _ in taken)
        edited.title = f"* {flat.cell}, {args.netlist} with {pairs} {action}"
        with open(args.out, "w") as handle:
            handle.write(edited.text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
