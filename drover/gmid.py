# ============================================================================
# gmid.py: gm/ID tables of the kit's 1.8 V transistors
# ============================================================================

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "integrator.limits.toml"
BUILD   = ROOT / "build" / "gmid"
COMMAND = "python -m drover.gmid"


class GmidError(ValueError):
    pass


class SweepError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Devices and sweeps
# ---------------------------------------------------------------------------

PREFIX = "sky130_fd_pr__"

# pfet_01v8_lvt has no model bin under 0.35 um.
LENGTHS = {
    "nfet_01v8":     (0.15, 0.25, 0.5, 1.0, 2.0),
    "nfet_01v8_lvt": (0.15, 0.25, 0.5, 1.0, 2.0),
    "pfet_01v8":     (0.15, 0.25, 0.5, 1.0, 2.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
}

# W = 5 um sits on a bin edge: ngspice takes the bin that starts there
# (min <= W < max), and the bins on either side agree to 0.02 %.
WIDTH          = 5.0
FINGERS        = 1
DRAIN_VOLTAGES = (0.15, 0.3, 0.6)
GATE_START     = 0.30
GATE_STOP      = 1.50
GATE_STEP      = 0.025
GATE_VOLTAGES  = tuple(round(GATE_START + k * GATE_STEP, 6)
                       for k in range(round((GATE_STOP - GATE_START) / GATE_STEP) + 1))

COLUMNS   = ("l_um", "vds", "vgs", "id_w", "gm_id", "gm_gds", "ft_hz", "vdsat")
DIGITS    = 5
TIMEOUT   = 300
JOB_LIMIT = 4

OPERATING_POINT = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat")

# res and cap of a [[corner]]: parameter file suffix and rescap file word
PASSIVES = {
    "typ":  ("nom", "typical"),
    "low":  ("low", "low"),
    "high": ("high", "high"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(path=LIMITS):
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: no [[corner]] tables to read ({error})") from None
    found = {}
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise SweepError(f"{path}: a [[corner]] has no {error.args[0]}") from None
        if corner.res not in PASSIVES or corner.cap not in PASSIVES:
            raise SweepError(f"{path}: corner {corner.name} has res {corner.res!r}, cap {corner.cap!r}")
        found[corner.name] = corner
    return found


def short_name(device):
    return device[len(PREFIX):] if device.startswith(PREFIX) else device


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def model_header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set; it should name the folder that holds sky130A")
    combined = Path(root, "sky130A", "libs.tech", "combined")
    continuous = combined / "continuous"
    res, rescap_res = PASSIVES[corner.res]
    cap, rescap_cap = PASSIVES[corner.cap]

    # kit files in the order of the sign-off header
    files = [
        continuous / f"parameters_fet_{corner.process}.spice",
        continuous / f"parameters_res_{res}.spice",
        continuous / f"parameters_cap_{cap}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        combined / "corners" / f"{corner.process}.spice",
        combined / "corners" / corner.process / "specialized_cells.spice",
        combined / "rescap" / f"res_{rescap_res}__cap_{rescap_cap}.spice",
        combined / "rescap" / f"res_{rescap_res}__cap_{rescap_cap}__lin.spice",
    ]
    for path in files:
        if not path.is_file():
            raise SweepError(f"model file missing: {path}")
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {path}" for path in files),
        f".temp {corner.temp:g}",
    ]
    return "\n".join(lines) + "\n"


def probe(device, quantity):
    return f"@m.xdut.m{PREFIX}{device}[{quantity}]"


def bias_circuit(device, corner, length):
    """Source and bulk on a rail; the gate and drain sources hold magnitudes."""
    if device.startswith("pfet"):
        rail, gate, drain = corner.vdd, "vg s g", "vd s d"
    else:
        rail, gate, drain = 0.0, "vg g s", "vd d s"
    return [
        f"vs s 0 {rail:g}",
        f"{gate} {GATE_START:g}",
        f"{drain} {DRAIN_VOLTAGES[0]:g}",
        f"xdut d g s s {PREFIX}{device} l={length:g} w={WIDTH:g} nf={FINGERS}",
    ]


def deck(device, corner, length):
    vectors = " ".join(probe(device, quantity) for quantity in OPERATING_POINT)
    lines = [f"* gm/ID sweep of {device} at {corner.name}, L = {length:g} um", model_header(corner).rstrip()]
    lines += bias_circuit(device, corner, length)

    # one gate sweep per VDS
    lines += [".control", f"save {vectors}"]
    for index, drain in enumerate(DRAIN_VOLTAGES):
        lines += [
            f"alter vd dc = {drain:g}",
            f"dc vg {GATE_START:g} {GATE_STOP:g} {GATE_STEP:g}",
            f"wrdata sweep{index}.txt {vectors}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
set wr_singlescale
set wr_vecnames
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|could not find|simulation\(s\) aborted|"
                     r"timestep too small|no such command|unable to open|undefined parameter|"
                     r"not a valid .* line|too (few|many) parameters", re.I)


def ngspice_environment(folder):
    environment = dict(os.environ)
    environment.update(OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    return environment


def run_ngspice(folder, text, name):
    """Run one deck in its own folder and return the log; any error in it raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice_environment(folder),
                              capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SweepError(f"{name}: ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"{name}: ngspice ran past {TIMEOUT} s; see {folder}") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if errors or done.returncode != 0:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SweepError(f"{name}: ngspice failed: {reason}; see {folder / 'deck.log'}")
    return log


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text, names, error, where="", kind="", trailing=False):
    """The 'name = value' lines of an ngspice log for the given names; a
    missing, repeated, garbled or infinite value raises error. where and
    kind lead its messages. With trailing, words after the value are let
    be, as an integ measure prints its from= and to=."""
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = (part.strip() for part in line.partition("="))
        if name not in names:
            continue
        if trailing:
            value = value.split()[0] if value else value
        if name in found:
            raise error(f"{where}{kind}{name} is printed twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise error(f"{where}{kind}{name} = {value!r} is not a number")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{where}no value for {kind}{', '.join(missing)}")
    return found


def read_sweep(path, device, name):
    if not path.is_file():
        raise SweepError(f"{name}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    expected = [probe(device, quantity) for quantity in OPERATING_POINT]
    if header[1:] != expected:
        raise SweepError(f"{name}: {path.name} line 1 has columns {' '.join(header) or 'none'}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(expected) + 1 or not all(map(math.isfinite, values)):
            raise SweepError(f"{name}: {path.name} line {number} cannot be read: {line.strip()[:80]}")
        rows.append(values)
    if [round(row[0], 6) for row in rows] != list(GATE_VOLTAGES):
        raise SweepError(f"{name}: {path.name} does not hold the gate sweep {GATE_START:g} to {GATE_STOP:g} V")
    return rows


def sweep(device, corner, length, build):
    """Rows of the table for one device, corner and length."""
    name = f"{device}_{corner.name}_{length:g}"
    folder = Path(build) / name
    for index in range(len(DRAIN_VOLTAGES)):
        (folder / f"sweep{index}.txt").unlink(missing_ok=True)
    run_ngspice(folder, deck(device, corner, length), name)

    # one row per gate step
    rows = []
    for index, drain in enumerate(DRAIN_VOLTAGES):
        for values in read_sweep(folder / f"sweep{index}.txt", device, name):
            gate = round(values[0], 6)
            point = dict(zip(OPERATING_POINT, values[1:]))
            current = abs(point["id"])
            # The BSIM4 cgg leaves out the overlap capacitances, which at 0.15 um
            # are as large as the channel's; fT uses the whole gate capacitance.
            gate_capacitance = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
            if min(current, point["gm"], point["gds"], gate_capacitance) <= 0:
                raise SweepError(f"{name}: non-physical operating point at VDS {drain:g} V, VGS {gate:g} V: "
                                 + ", ".join(f"{key} {value:.4g}" for key, value in point.items()))
            rows.append((length, drain, gate, current / WIDTH, point["gm"] / current, point["gm"] / point["gds"],
                         point["gm"] / (2 * math.pi * gate_capacitance), abs(point["vdsat"])))
    return rows


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def table_path(device, corner, root):
    return Path(root) / f"{short_name(device)}_{corner}.csv"


def header_line(device, corner):
    return (f"# generated by {COMMAND} (drover/gmid.py); {PREFIX}{device} at corner {corner.name} "
            f"({corner.process}, {corner.temp:g} C); W = {WIDTH:g} um, nf = {FINGERS}; "
            f"PMOS values are magnitudes; id_w in A/um; ft_hz = gm / (2 pi (cgg + cgso + cgdo + cgbo))")


def _field(value, column):
    if column in ("l_um", "vds", "vgs"):
        return f"{value:g}"
    return f"{value:.{DIGITS}g}"


def write_table(path, device, corner, rows, keep_others=False):
    path = Path(path)
    swept = {row[0] for row in rows}
    kept = []

    # older rows of other lengths
    if keep_others and path.exists():
        old = Table.read(path)
        kept = [row for row in old.rows() if not any(math.isclose(row[0], length) for length in swept)]
    rows = sorted(kept + list(rows), key=lambda row: row[:3])

    lines = [header_line(device, corner), ",".join(COLUMNS)]
    lines += [",".join(_field(value, column) for value, column in zip(row, COLUMNS)) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


class Table:
    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns
        for column in COLUMNS:
            setattr(self, column, columns[column])

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"{path}: no such gm/ID table")
        lines = path.read_text().splitlines()

        # comment and header
        if not lines or not lines[0].startswith("# generated by "):
            raise GmidError(f"{path}, line 1: the generated-by comment is missing")
        if len(lines) < 2 or lines[1].strip() != ",".join(COLUMNS):
            raise GmidError(f"{path}, line 2: columns should be {','.join(COLUMNS)}")

        # rows
        values = []
        for number, line in enumerate(lines[2:], start=3):
            fields = line.split(",")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise GmidError(f"{path}, line {number}: a field is not a number: {line[:80]}") from None
            if len(row) != len(COLUMNS):
                raise GmidError(f"{path}, line {number}: {len(row)} fields, not {len(COLUMNS)}")
            if not all(map(math.isfinite, row)):
                raise GmidError(f"{path}, line {number}: a field is not finite: {line[:80]}")
            values.append(row)
        if not values:
            raise GmidError(f"{path}: the table has no rows")

        # columns and grid
        array = np.array(values)
        table = cls(path, {column: array[:, index] for index, column in enumerate(COLUMNS)})
        grid = {length: set(table.vds[table.l_um == length]) for length in table.lengths()}
        if len({frozenset(voltages) for voltages in grid.values()}) != 1:
            raise GmidError(f"{path}: the lengths are not all swept at the same VDS values")
        return table

    def rows(self):
        return [tuple(row) for row in np.column_stack([self.columns[column] for column in COLUMNS])]

    def lengths(self):
        return [float(length) for length in np.unique(self.l_um)]

    def drain_voltages(self):
        return [float(drain) for drain in np.unique(self.vds)]

    def curve(self, l_um, vds):
        """Columns of one length and table VDS, in rising VGS."""
        chosen = np.isclose(self.l_um, l_um, rtol=0, atol=1e-9) & np.isclose(self.vds, vds, rtol=0, atol=1e-9)
        if not chosen.any():
            raise GmidError(f"{self.path.name} has no curve at l_um = {l_um:g}, vds = {vds:g} V")
        order = np.argsort(self.vgs[chosen])
        return {column: self.columns[column][chosen][order] for column in COLUMNS}

    def falling(self, l_um, vds):
        """The points from the gm/ID peak on where gm/ID is below every point before it."""
        key = (round(l_um, 9), round(vds, 9))
        cache = self.__dict__.setdefault("_falling_cache", {})
        if key not in cache:
            cache[key] = self._falling(l_um, vds)
        return cache[key]

    def _falling(self, l_um, vds):
        curve = self.curve(l_um, vds)
        gm_id = curve["gm_id"]
        # pfet_01v8 has a hump in moderate inversion where gm/ID rises again by
        # up to 2 /V; its points are dropped and the lookup bridges the gap.
        kept = [int(np.argmax(gm_id))]
        for index in range(kept[0] + 1, len(gm_id)):
            if gm_id[index] < gm_id[kept[-1]]:
                kept.append(index)
        return {column: values[kept] for column, values in curve.items()}

    def _at(self, l_um, vds, gm_id):
        part = self.falling(l_um, vds)
        low, high = part["gm_id"][-1], part["gm_id"][0]
        if not low <= gm_id <= high:
            raise GmidError(f"gm_id = {gm_id:g} /V is out of reach in {self.path.name} at L = {l_um:g} um, "
                            f"VDS = {vds:g} V (it spans {low:.4g} to {high:.4g} /V)")
        rising = part["gm_id"][::-1]
        found = {}
        for column in ("vgs", "id_w", "gm_gds", "ft_hz", "vdsat"):
            values = part[column][::-1]
            # Current and fT change by decades along the curve, so they are
            # interpolated in log.
            if column in ("id_w", "ft_hz"):
                found[column] = float(np.exp(np.interp(gm_id, rising, np.log(values))))
            else:
                found[column] = float(np.interp(gm_id, rising, values))
        return found

    def lookup(self, l_um, vds, gm_id):
        lengths = self.lengths()
        if not any(math.isclose(l_um, length, abs_tol=1e-9) for length in lengths):
            raise GmidError(f"l_um = {l_um:g} is not a length of {self.path.name}: "
                            + ", ".join(f"{length:g}" for length in lengths))
        drains = self.drain_voltages()
        if not drains[0] - 1e-9 <= vds <= drains[-1] + 1e-9:
            raise GmidError(f"vds = {vds:g} V is outside {self.path.name}: {drains[0]:g} to {drains[-1]:g} V")

        # table VDS on either side
        above = min(max(int(np.searchsorted(drains, vds)), 1), len(drains) - 1)
        below = above - 1
        weight = (vds - drains[below]) / (drains[above] - drains[below])
        if math.isclose(weight, 0, abs_tol=1e-9):
            return self._at(l_um, drains[below], gm_id)
        if math.isclose(weight, 1, abs_tol=1e-9):
            return self._at(l_um, drains[above], gm_id)
        lower = self._at(l_um, drains[below], gm_id)
        upper = self._at(l_um, drains[above], gm_id)
        return {key: (1 - weight) * lower[key] + weight * upper[key] for key in lower}


def load_table(device, corner, root="data/gmid"):
    return Table.read(table_path(device, corner, root))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def generate(out, devices, corner_names, lengths=None, jobs=2, build=BUILD):
    """Sweep and write the tables; with lengths, an existing table keeps its other lengths."""
    # arguments and kit
    for device in devices:
        for length in lengths or ():
            if length not in LENGTHS[device]:
                raise SweepError(f"{device} is swept at L = {', '.join(map(str, LENGTHS[device]))} um, not {length:g}")
    known = corners()
    for name in corner_names:
        if name not in known:
            raise SweepError(f"corner {name} is not in {LIMITS}; it has {', '.join(known)}")
        model_header(known[name])

    # sweeps
    runs = [(device, known[name], length) for device in devices for name in corner_names
            for length in (lengths or LENGTHS[device])]
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep, device, corner, length, build): (device, corner.name)
                   for device, corner, length in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results.setdefault(futures[future], []).extend(future.result())
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # tables
    for device in devices:
        for name in corner_names:
            write_table(table_path(device, name, out), device, known[name], results[(device, name)],
                        keep_others=bool(lengths))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write gm/ID tables of the 1.8 V transistors")
    parser.add_argument("--device", nargs="+", choices=sorted(LENGTHS), default=sorted(LENGTHS))
    parser.add_argument("--corner", nargs="+")
    parser.add_argument("--length", nargs="+", type=float)
    parser.add_argument("--out", default="data/gmid")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOB_LIMIT:
        parser.error(f"--jobs is 1 to {JOB_LIMIT}")
    try:
        names = args.corner or list(corners())
        generate(args.out, args.device, names, args.length, args.jobs, args.build)
    except (GmidError, SweepError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
