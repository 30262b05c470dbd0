# ============================================================================
# crosscheck.py: simulation netlist against signoff's c extraction
# ============================================================================

import argparse
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from drover import gmid
from drover.simnet import (CAPACITANCE_TOLERANCE, MAGIC_NODE, SimnetError, check_fingers, check_net_capacitance,
                           device_sizes, group_of, net_capacitance, read_flat_file)

ROOT = Path(__file__).resolve().parent.parent
STEP_DECK = ROOT / "benches" / "step.sp"

# relative difference allowed between the two netlists
STEP_LIMITS = {
    "error_pct": 0.05,
    "supply_ma": 0.005,
    "step":      0.0005,
}

STEP_TIMEOUT = 1800

# signoff's own .spiceinit, less its source path
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class CrossCheckError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Capacitance of named nets
# ---------------------------------------------------------------------------

def labelled_nets(flat):
    """The ports in order, then every other net that Magic did not name by
    its position."""
    nets = {group_of(node) for node in flat.nodes()}
    return list(flat.ports) + sorted(net for net in nets if not MAGIC_NODE.match(net) and net not in flat.ports)


def check_labelled_capacitance(ours, reference, names=None, tolerance=CAPACITANCE_TOLERANCE):
    """Rows (net, ours, reference, error, verdict) for each port and labelled
    net of ours, or for the names given. A name that either netlist lacks
    fails."""
    names = labelled_nets(ours) if names is None else list(names)
    if not names:
        raise SimnetError("no named net to compare")
    own_nets = {group_of(node) for node in ours.nodes()}
    judged = {row[1]: row for row in check_net_capacitance(ours, reference, tolerance) if row[1] is not None}
    rows = []
    for net in names:
        if net not in own_nets:
            rows.append((net, None, None, None, "missing from the netlist"))
        elif net not in judged:
            rows.append((net, net_capacitance(ours, net), None, None, "not in the reference"))
        else:
            _, _, own, theirs, error, verdict = judged[net]
            rows.append((net, own, theirs, error, verdict))
    return rows


def finger_rows(ours, reference):
    """Rows (model, w, l, summed m, reference fingers) for every size."""
    own = device_sizes(device.size() + (device.count,) for device in ours.devices)
    theirs = device_sizes(device.size() + (device.count,) for device in reference.devices)
    return [size + (own[size], theirs[size]) for size in sorted(set(own) | set(theirs), key=str)]


def check_files(netlist, reference, tolerance=CAPACITANCE_TOLERANCE):
    """(capacitance rows, finger problems) of two netlist files."""
    ours, theirs = read_flat_file(netlist), read_flat_file(reference)
    return check_labelled_capacitance(ours, theirs, tolerance=tolerance), check_fingers(ours, theirs)


# ---------------------------------------------------------------------------
# One full-scale step
# ---------------------------------------------------------------------------

def step_deck(netlist, corner_name="tt", deck=STEP_DECK):
    """The step deck behind signoff's corner header, as signoff sim writes a bench."""
    corner = gmid.corners()[corner_name]
    lines = Path(deck).read_text().splitlines()
    header = [lines[0], gmid.model_header(corner).rstrip(), ".option seed=1", f".param vdd={corner.vdd:g}",
              f".include {Path(netlist).resolve()}"]
    return "\n".join(header + lines[1:]) + "\n"


def run_step(folder, netlist, corner_name="tt", timeout=STEP_TIMEOUT):
    """(figures, seconds) of the step deck on one netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "step.sp").write_text(step_deck(netlist, corner_name))
    name = Path(netlist).name
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, env=gmid.ngspice_environment(folder),
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CrossCheckError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CrossCheckError(f"{name}: the step ran past {timeout} s; see {folder}") from None
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / "step.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if gmid.FAILURE.search(line)]
    if errors or done.returncode != 0:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise CrossCheckError(f"{name}: ngspice failed: {reason}; see {folder / 'step.log'}")
    return gmid.printed_values(log, tuple(STEP_LIMITS), CrossCheckError, f"{name}: "), seconds


def compare_step(own, reference, limits=STEP_LIMITS):
    """Rows (figure, ours, reference, difference, limit, verdict), the
    difference relative to the reference. A missing, infinite or zero
    figure raises, since it cannot be compared."""
    rows = []
    for figure, limit in limits.items():
        for side, figures in (("netlist", own), ("reference", reference)):
            value = figures.get(figure)
            if value is None or not math.isfinite(value):
                raise CrossCheckError(f"no {figure} from the {side}: {value!r}")
        if reference[figure] == 0:
            raise CrossCheckError(f"{figure} of the reference is 0")
        difference = own[figure] / reference[figure] - 1
        verdict = "ok" if abs(difference) <= limit else f"off by {100 * difference:+.3f} %"
        rows.append((figure, own[figure], reference[figure], difference, limit, verdict))
    return rows


def step_pair(folder, netlist, reference, corner_name="tt"):
    """(rows, seconds of ours, seconds of the reference, wall seconds) of the
    step on both netlists, run side by side."""
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        own = pool.submit(run_step, Path(folder) / "netlist", netlist, corner_name)
        theirs = pool.submit(run_step, Path(folder) / "reference", reference, corner_name)
        (own, own_seconds), (theirs, their_seconds) = own.result(), theirs.result()
    return compare_step(own, theirs), own_seconds, their_seconds, time.monotonic() - start


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _femto(value):
    return f"{value * 1e15:10.3f}" if value is not None else f"{'-':>10}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.crosscheck")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("--reference", required=True, help="signoff's c netlist of the same GDS")
    parser.add_argument("--step", metavar="LUMPED", help="run the step deck on this netlist and on the reference")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/crosscheck", help="folder for the step runs")
    args = parser.parse_args(argv)

    problems = []
    try:
        ours, theirs = read_flat_file(args.netlist), read_flat_file(args.reference)

        # named nets
        print(f"crosscheck: {'net':10} {'ours fF':>10} {'theirs fF':>10} {'error':>9}  verdict")
        for net, own, reference, error, verdict in check_labelled_capacitance(ours, theirs):
            change = f"{100 * error:+8.4f}%" if error is not None else f"{'-':>9}"
            print(f"crosscheck: {net:10} {_femto(own)} {_femto(reference)} {change}  {verdict}")
            if verdict != "ok":
                problems.append(f"{net}: {verdict}")

        # merged devices
        for model, w, l, own, fingers in finger_rows(ours, theirs):
            print(f"crosscheck: {model:28} w={w!s:<7} l={l!s:<6} m {own:4d}  fingers {fingers:4d}")
        problems += check_fingers(ours, theirs)

        # one step
        if args.step:
            rows, own_seconds, their_seconds, wall = step_pair(args.folder, args.step, args.reference, args.corner)
            for figure, own, reference, difference, limit, verdict in rows:
                print(f"crosscheck: {figure:10} {own:.6g} against {reference:.6g}, {100 * difference:+.4f} % "
                      f"(limit {100 * limit:g} %)  {verdict}")
                if verdict != "ok":
                    problems.append(f"{figure}: {verdict}")
            print(f"crosscheck: step in {own_seconds:.1f} s on {Path(args.step).name}, {their_seconds:.1f} s on "
                  f"{Path(args.reference).name}, {wall:.1f} s side by side")
    except (SimnetError, CrossCheckError, gmid.SweepError) as error:
        print(f"crosscheck: FAIL {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"crosscheck: FAIL {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
