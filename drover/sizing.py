# ============================================================================
# sizing.py: gm/ID sizing of the telescopic OTA
# ============================================================================

import argparse
import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from drover.gmid import GmidError, corners, load_table


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Targets:
    tail_ua:      float = 600.0    # tail current, 60 x IBIAS
    gm_ms:        float = 4.0      # pair gm per side, least over corners
    gain_db:      float = 61.5     # least gain over the range held, worst corner
    headroom_mv:  float = 50.0     # VDS - VDSAT of every device in the stack
    vcm:          float = 0.9
    swing:        float = 0.2      # range held per side around VCM
    finger_w:     float = 5.0
    design_corner: str  = "ss"


@dataclass(frozen=True)
class Role:
    device: str
    gm_id: float       # at the design corner
    step: int          # finger count is a multiple of this
    quantum: int = 0   # then rounded up to a multiple of this for the layout


# Pair and NMOS cascode in moderate inversion for headroom at the low edge;
# the PMOS devices have room to spare, so they run nearer strong inversion.
# pcas and load fingers come in sixes because the CMFB replica is one sixth.
# The layout rounds them up: the pair's common-centroid row takes fingers
# in fours a side, the NMOS cascode's four islands likewise, and the CMFB
# replicas (one sixth) must be whole two-finger units, so twelves.
ROLES = {
    "pair": Role("nfet_01v8_lvt", 15.5, 2, 4),
    "ncas": Role("nfet_01v8",     15.0, 2, 4),
    "pcas": Role("pfet_01v8",     10.0, 6, 12),
    "load": Role("pfet_01v8",     11.5, 6, 12),
}

TAIL_DEVICE  = "nfet_01v8"
TAIL_LENGTH  = 1.0
TAIL_W       = 5.0
TAIL_FINGERS = 120

# Body effect of an NMOS whose source sits above VSSA, which the tables
# (source on bulk) leave out. Typical long-channel values for the kit's
# 1.8 V NMOS; the simulated tail node sits within about 15 mV of this.
BODY_GAMMA = 0.45
BODY_PHI2  = 0.8

TABLE_VDS = 0.3


def body_shift(vsb):
    return BODY_GAMMA * (math.sqrt(BODY_PHI2 + max(vsb, 0.0)) - math.sqrt(BODY_PHI2))


def body_factor(vsb):
    """gmb / gm of a device whose source sits vsb above its bulk."""
    return BODY_GAMMA / (2 * math.sqrt(BODY_PHI2 + max(vsb, 0.0)))


# ---------------------------------------------------------------------------
# Operating point from the tables
# ---------------------------------------------------------------------------

class Tables:
    def __init__(self, root="data/gmid", corner_names=None):
        self.root = root
        self.corners = corners()
        if corner_names is not None:
            self.corners = {name: self.corners[name] for name in corner_names}
        self._cache = {}

    def __call__(self, device, corner):
        key = (device, corner)
        if key not in self._cache:
            self._cache[key] = load_table(device, corner, self.root)
        return self._cache[key]


def gm_id_at_density(table, l_um, vds, density):
    """gm/ID at which the curve of one length and table VDS carries density (A/um)."""
    part = table.falling(l_um, vds)
    rising = np.log(part["id_w"])
    if not rising[0] <= math.log(density) <= rising[-1]:
        raise GmidError(f"id_w = {density:.4g} A/um is out of reach in {table.path.name} at L = {l_um:g} um")
    # the lookup interpolates log(id_w) linearly in gm/ID, so this inverts it exactly
    return float(np.interp(math.log(density), rising, part["gm_id"]))


@dataclass
class Device:
    role: str
    device: str
    l: float
    fingers: int
    w: float

    @property
    def width(self):
        return self.w * self.fingers


@dataclass
class Point:
    output: float
    vds: dict
    margin: dict
    gain_half: float


@dataclass
class CornerFigures:
    corner: str
    gm_id: dict
    vgs: dict
    vdsat: dict
    gm_ms: float
    tail_node: float
    pair_drain: float
    load_drop: float
    points: list = field(default_factory=list)

    @property
    def gains_db(self):
        """Differential gain at balance and at the two offsets."""
        low, middle, high = (point.gain_half for point in self.points)
        return {"balance": 20 * math.log10(middle),
                "offset": 20 * math.log10(0.5 * (low + high))}

    @property
    def least_gain_db(self):
        return min(self.gains_db.values())

    @property
    def least_margin_mv(self):
        return 1000 * min(min(point.margin.values()) for point in self.points)


@dataclass
class Design:
    devices: dict
    figures: dict
    targets: Targets

    @property
    def worst(self):
        return worst_corner({name: figures.least_gain_db for name, figures in self.figures.items()})

    @property
    def least_gain_db(self):
        return self.figures[self.worst].least_gain_db

    def lengths(self):
        return {role: device.l for role, device in self.devices.items()}


def worst_corner(values):
    """Name of the least value; ties keep the first name."""
    if not values:
        raise SizingError("no corner figures to choose from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"corner {name}: figure {value!r} is not a finite number")
    return min(values, key=lambda name: values[name])


def widths(lengths, targets, tables):
    """Finger counts that put each role at its gm/ID at the design corner."""
    current = targets.tail_ua * 1e-6 / 2
    devices = {}
    for role, spec in ROLES.items():
        table = tables(spec.device, targets.design_corner)
        density = table.lookup(lengths[role], TABLE_VDS, spec.gm_id)["id_w"]
        fingers = current / density / targets.finger_w
        fingers = max(spec.step, spec.step * round(fingers / spec.step))
        if spec.quantum:
            fingers = spec.quantum * math.ceil(fingers / spec.quantum)
        devices[role] = Device(role, spec.device, lengths[role], fingers, targets.finger_w)
    devices["tail"] = Device("tail", TAIL_DEVICE, TAIL_LENGTH, TAIL_FINGERS, TAIL_W)
    return devices


def corner_figures(devices, corner, targets, tables):
    supply = tables.corners[corner].vdd
    current = targets.tail_ua * 1e-6 / 2
    gm_id, vgs, vdsat = {}, {}, {}
    for role in ROLES:
        device = devices[role]
        table = tables(device.device, corner)
        density = current / device.width
        gm_id[role] = gm_id_at_density(table, device.l, TABLE_VDS, density)
        found = table.lookup(device.l, TABLE_VDS, gm_id[role])
        vgs[role], vdsat[role] = found["vgs"], found["vdsat"]
    tail = devices["tail"]
    tail_table = tables(tail.device, corner)
    gm_id["tail"] = gm_id_at_density(tail_table, tail.l, TABLE_VDS, 2 * current / tail.width)
    vdsat["tail"] = tail_table.lookup(tail.l, TABLE_VDS, gm_id["tail"])["vdsat"]

    # stack voltages, the pair source found with its own body effect
    tail_node = targets.vcm - vgs["pair"]
    for _ in range(20):
        tail_node = targets.vcm - vgs["pair"] - body_shift(tail_node)
    low, high = targets.vcm - targets.swing, targets.vcm + targets.swing

    # cascode biases split the margin evenly at the edge that each side limits
    pair_drain = 0.5 * (low + tail_node + vdsat["pair"] - vdsat["ncas"])
    load_drop = 0.5 * (supply - high + vdsat["load"] - vdsat["pcas"])

    figures = CornerFigures(corner, gm_id, vgs, vdsat, gm_id["pair"] * current * 1e3,
                            tail_node, pair_drain, load_drop)
    for output in (low, targets.vcm, high):
        vds = {"tail": tail_node,
               "pair": pair_drain - tail_node,
               "ncas": output - pair_drain,
               "pcas": supply - load_drop - output,
               "load": load_drop}
        margin = {role: vds[role] - vdsat[role] for role in vds}
        body = {"ncas": body_factor(pair_drain), "pcas": body_factor(load_drop)}
        figures.points.append(Point(output, vds, margin, half_gain(devices, corner, gm_id, vds, tables, body)))
    return figures


def half_gain(devices, corner, gm_id, vds, tables, body):
    """gm1 (R_n || R_p) of one half with every gds at its own VDS. Each
    cascode multiplies by (gm + gmb) / gds, body being gmb / gm."""
    def intrinsic(role):
        device = devices[role]
        table = tables(device.device, corner)
        drains = table.drain_voltages()
        drain = min(max(vds[role], drains[0]), drains[-1])
        return table.lookup(device.l, drain, gm_id[role])["gm_gds"]

    current = 1.0
    gm_pair = gm_id["pair"] * current
    r_n = (1 + body["ncas"]) * intrinsic("ncas") * intrinsic("pair") / gm_pair
    r_p = (1 + body["pcas"]) * intrinsic("pcas") * intrinsic("load") / (gm_id["load"] * current)
    return gm_pair * r_n * r_p / (r_n + r_p)


def evaluate(lengths, targets=Targets(), tables=None):
    tables = tables or Tables()
    return judge(widths(lengths, targets, tables), targets, tables)


def judge(devices, targets=Targets(), tables=None):
    tables = tables or Tables()
    figures = {name: corner_figures(devices, name, targets, tables) for name in tables.corners}
    return Design(devices, figures, targets)


def halved_pair(design, tables=None):
    """The same design with the input pair at half its width."""
    devices = dict(design.devices)
    pair = devices["pair"]
    devices["pair"] = Device(pair.role, pair.device, pair.l, pair.fingers // 2, pair.w)
    return judge(devices, design.targets, tables)


def failures(design):
    targets = design.targets
    found = []
    for name, figures in design.figures.items():
        if figures.least_gain_db < targets.gain_db:
            found.append(f"gain_db {figures.least_gain_db:.2f} dB under {targets.gain_db} dB at {name}")
        if figures.least_margin_mv < targets.headroom_mv:
            found.append(f"headroom_mv {figures.least_margin_mv:.0f} mV under {targets.headroom_mv:.0f} mV at {name}")
        if figures.gm_ms < targets.gm_ms:
            found.append(f"gm_ms {figures.gm_ms:.2f} mS under {targets.gm_ms} mS at {name}")
    return found


# ---------------------------------------------------------------------------
# Length choice
# ---------------------------------------------------------------------------

def cost(design):
    """Gate area of the whole stack, then of the pair alone. The first sets
    the node capacitances that the settling sees; the second is the part of
    Cp that the pair adds."""
    pair = design.devices["pair"]
    area = sum(device.width * device.l for device in design.devices.values())
    return (round(area, 3), round(pair.width * pair.l, 3))


def choose(targets=Targets(), tables=None, lengths=None):
    """Cheapest lengths whose predicted figures meet every target."""
    tables = tables or Tables()
    if targets.gm_ms <= 0 or targets.tail_ua <= 0:
        raise SizingError("gm_ms and tail_ua must be positive")
    if lengths is None:
        lengths = tables(ROLES["pair"].device, targets.design_corner).lengths()

    # widths alone fix the cost, so candidates are judged cheapest first
    candidates, reasons = [], {}
    for combination in itertools.product(lengths, repeat=len(ROLES)):
        chosen = dict(zip(ROLES, combination))
        try:
            devices = widths(chosen, targets, tables)
        except GmidError as error:
            reasons.setdefault("tables", str(error))
            continue
        candidates.append((cost(Design(devices, {}, targets)), chosen))
    candidates.sort(key=lambda candidate: candidate[0])

    best = None
    for _, chosen in candidates:
        try:
            design = evaluate(chosen, targets, tables)
        except GmidError as error:
            reasons.setdefault("tables", str(error))
            continue
        found = failures(design)
        if not found:
            return design
        for reason in found:
            reasons.setdefault(reason.split()[0], reason)
        if best is None or design.least_gain_db > best.least_gain_db:
            best = design

    reach = f" (best least gain {best.least_gain_db:.2f} dB)" if best else ""
    raise SizingError(f"no lengths meet the targets{reach}: " + "; ".join(reasons.values()))


def report(design):
    """Rows for the datasheet: sizes, then predicted figures per corner."""
    lines = ["role  device          L (um)  fingers  W (um)"]
    for role, device in design.devices.items():
        lines.append(f"{role:5s} {device.device:15s} {device.l:6.2f} {device.fingers:8d} {device.width:7.1f}")
    lines.append("")
    lines.append("corner  gm (mS)  balance (dB)  offset (dB)  least margin (mV)  tail node (V)")
    for name, figures in design.figures.items():
        gains = figures.gains_db
        lines.append(f"{name:6s} {figures.gm_ms:8.2f} {gains['balance']:13.1f} {gains['offset']:12.1f}"
                     f" {figures.least_margin_mv:18.0f} {figures.tail_node:14.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.sizing")
    parser.add_argument("--halved-pair", action="store_true", help="also predict the pair at half width")
    args = parser.parse_args(argv)
    design = choose()
    print(report(design))
    if args.halved_pair:
        halved = halved_pair(design)
        print("\ninput pair at half width")
        print(report(halved))
        for name in design.figures:
            before, after = design.figures[name], halved.figures[name]
            print(f"{name}: least gain {before.least_gain_db:.2f} -> {after.least_gain_db:.2f} dB, "
                  f"gm {before.gm_ms:.2f} -> {after.gm_ms:.2f} mS")


if __name__ == "__main__":
    main()
