# ============================================================================
# mos.py: MOS finger arrays of the kit's 1.8 V devices
# ============================================================================

from dataclasses import dataclass

from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import (NMOS_1p8V_LOW, NMOS_1p8V_STD,
                                     PMOS_1p8V_LOW, PMOS_1p8V_STD)

from drover import tech

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Least W and L of the combined models' bins. nfet_01v8 has no bin under
# 0.42 um there, although the per-device models go down to 0.36 um.
#              primitive       polarity  min w  min l
DEVICES = {
    "nfet_01v8":     (NMOS_1p8V_STD, "n", 0.42, 0.15),
    "nfet_01v8_lvt": (NMOS_1p8V_LOW, "n", 0.42, 0.15),
    "pfet_01v8":     (PMOS_1p8V_STD, "p", 0.42, 0.15),
    "pfet_01v8_lvt": (PMOS_1p8V_LOW, "p", 0.42, 0.35),
}


class DeviceError(ValueError):
    pass


def model_name(device):
    return f"sky130_fd_pr__{device}"


@dataclass(frozen=True)
class Mos:
    device: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.device not in DEVICES:
            raise DeviceError(f"device {self.device!r} is not one of {', '.join(DEVICES)}")
        _, _, min_w, min_l = DEVICES[self.device]
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise DeviceError(f"fingers must be a whole number of 1 or more, not {self.fingers!r}")
        if not self.w >= min_w:
            raise DeviceError(f"w {self.w} um is under the {min_w} um minimum of {self.device}")
        if not self.l >= min_l:
            raise DeviceError(f"l {self.l} um is under the {min_l} um minimum of {self.device}")

    @property
    def polarity(self):
        return DEVICES[self.device][1]

    @property
    def width(self):
        return self.w * self.fingers

    @property
    def gate_area(self):
        return self.width * self.l

    # One finger per instance, multiplied by m. ngspice picks the model bin
    # from the total width but scales the binned parameters with w/nf, so
    # nf > 1 can land outside its bin (nfet_01v8 at w 4, nf 2, l 1 stops with
    # a negative Dsub). mult carries the count into the mismatch term.
    def params(self):
        return MosParams(w=self.w, l=self.l, nf=1, m=self.fingers, mult=self.fingers)

    def instance(self, **ports):
        primitive = DEVICES[self.device][0]
        return primitive(self.params())(**ports)

    def scaled(self, fingers):
        return Mos(self.device, self.w, self.l, fingers)


# ---------------------------------------------------------------------------
# Layout: one row of fingers on shared diffusion
# ---------------------------------------------------------------------------

R = tech.RULES

SOURCE_DRAIN = R["licon.11"] * 2 + R["licon.1"]             # between two gates
END          = R["licon.11"] + R["licon.1"] + R["licon.5c"]  # outside the last gate
STRIPE       = tech.CONTACT["via1"]                          # met1 over a region
BAR          = R["licon.1"] + 2 * R["licon.8"]               # poly bar under its contacts
BAR_GAP      = R["poly.8"] + R["poly.2"]                     # diff edge to the first bar
BAR_PITCH    = BAR + R["poly.2"] + 0.06
CONTACT_PITCH = R["licon.1"] + R["licon.2"]
MCON_PITCH   = R["mcon.1"] + R["mcon.2"]

GATE_LAYER = {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nfetlvt",
              "pfet_01v8": "pfet", "pfet_01v8_lvt": "pfetlvt"}


def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 3)


def contact_column(low, high, size, pitch, margin):
    """Bottoms of the contacts that fit between low and high."""
    span = high - low - 2 * margin
    count = int((span - size) // pitch) + 1 if span >= size else 0
    if count < 1:
        raise DeviceError(f"no {size} um contact fits between {low} and {high}")
    used = (count - 1) * pitch + size
    first = snap(low + (high - low - used) / 2)
    return [snap(first + index * pitch) for index in range(count)]


@dataclass(frozen=True)
class Gate:
    net: str
    device: str          # instance name it belongs to; "" for a dummy
    side: str = "top"    # where its poly bar lies
    level: int = 0       # bar rank away from the diffusion


@dataclass
class MosRow:
    """Gates between source/drain regions: regions[i] lies left of gates[i]."""

    device: str
    w: float
    l: float
    regions: list
    gates: list
    x: float = 0.0
    y: float = 0.0

    def __post_init__(self):
        Mos(self.device, self.w, self.l, 1)
        if len(self.regions) != len(self.gates) + 1:
            raise DeviceError("a row has one more region than gates")
        for gate in self.gates:
            if gate.side not in ("top", "bottom"):
                raise DeviceError(f"gate side {gate.side!r} is not top or bottom")

    # geometry -------------------------------------------------------------

    @property
    def polarity(self):
        return DEVICES[self.device][1]

    def region_box(self, index):
        x = self.x
        for position in range(index):
            x += (END if position == 0 else SOURCE_DRAIN) + self.l
        width = END if index in (0, len(self.regions) - 1) else SOURCE_DRAIN
        return snap(x), snap(x + width)

    def gate_box(self, index):
        return snap(self.region_box(index)[1]), snap(self.region_box(index)[1] + self.l)

    @property
    def width(self):
        return snap(self.region_box(len(self.regions) - 1)[1] - self.x)

    @property
    def top(self):
        return snap(self.y + self.w)

    def region_center(self, index):
        low, high = self.region_box(index)
        # end regions keep the wider enclosure on the outside
        if index == 0:
            return snap(high - R["licon.11"] - R["licon.1"] / 2)
        if index == len(self.regions) - 1:
            return snap(low + R["licon.11"] + R["licon.1"] / 2)
        return snap((low + high) / 2)

    def bar_y(self, side, level):
        if side == "top":
            return snap(self.top + BAR_GAP + level * BAR_PITCH)
        return snap(self.y - BAR_GAP - BAR - level * BAR_PITCH)

    def gate_center(self, index):
        x1, x2 = self.gate_box(index)
        return snap((x1 + x2) / 2)

    def bars(self):
        """(side, level, net) -> (x1, x2) of each poly bar, which reaches
        past the outer poly contacts by licon.8a."""
        found = {}
        reach = R["licon.1"] / 2 + R["licon.8a"]
        for index, gate in enumerate(self.gates):
            x1, x2 = self.gate_box(index)
            center = self.gate_center(index)
            x1, x2 = min(x1, snap(center - reach)), max(x2, snap(center + reach))
            key = (gate.side, gate.level, gate.net)
            low, high = found.get(key, (x1, x2))
            found[key] = (min(low, x1), max(high, x2))
        for (side, level, net), (low, high) in found.items():
            for index, gate in enumerate(self.gates):
                x1, x2 = self.gate_box(index)
                crosses = gate.side == side and gate.level > level and gate.net != net
                if crosses and x2 > low - R["poly.2"] and x1 < high + R["poly.2"]:
                    raise DeviceError(f"gate {index} ({gate.net}) crosses the bar of {net}")
        return found

    def devices(self):
        counts = {}
        for gate in self.gates:
            if gate.device:
                counts[gate.device] = counts.get(gate.device, 0) + 1
        return counts

    # drawing --------------------------------------------------------------

    def draw(self, script, reach):
        """Paint the row. reach maps a region net to the y its met1 stripe
        must reach (a track above or below); bars are left to the caller."""
        n = self.polarity == "n"
        diff, contact = ("ndiff", "ndiffc") if n else ("pdiff", "pdiffc")
        x_end = snap(self.x + self.width)
        script.rect(diff, self.x, self.y, x_end, self.top)
        if not n:
            margin = R["difftap.8"]
            script.rect("nwell", snap(self.x - margin), snap(self.y - margin), snap(x_end + margin),
                        snap(self.top + margin))

        # gates
        for index, gate in enumerate(self.gates):
            x1, x2 = self.gate_box(index)
            bar = self.bar_y(gate.side, gate.level)
            low = min(bar, self.y - R["poly.8"])
            high = max(bar + BAR, self.top + R["poly.8"])
            script.rect("poly", x1, low, x2, high, gate.net)
            script.rect(GATE_LAYER[self.device], x1, self.y, x2, self.top)

        # source and drain contacts, li and met1
        rows = contact_column(self.y, self.top, R["licon.1"], CONTACT_PITCH, R["licon.5c"])
        mcons = contact_column(rows[0], rows[-1] + R["licon.1"], R["mcon.1"], MCON_PITCH, 0)
        for index, net in enumerate(self.regions):
            center = self.region_center(index)
            half = R["licon.1"] / 2
            for bottom in rows:
                script.rect(contact, snap(center - half), bottom, snap(center + half), snap(bottom + R["licon.1"]))
            li_low, li_high = snap(rows[0] - R["li.5"]), snap(rows[-1] + R["licon.1"] + R["li.5"])
            script.rect("li", snap(center - half), li_low, snap(center + half), li_high, net)
            for bottom in mcons:
                script.rect("mcon", snap(center - half), bottom, snap(center + half), snap(bottom + R["mcon.1"]))
            target = reach.get(net)
            low = snap(mcons[0] - R["met1.5"])
            high = snap(mcons[-1] + R["mcon.1"] + R["met1.5"])
            if target is not None:
                low = min(low, snap(target - STRIPE / 2 - R["met1.5"]))
                high = max(high, snap(target + STRIPE / 2 + R["met1.5"]))
            script.rect("met1", snap(center - STRIPE / 2), low, snap(center + STRIPE / 2), high, net)


# ---------------------------------------------------------------------------
# Row builders
# ---------------------------------------------------------------------------

ISLAND_SPACE = 0.40      # diff to diff between islands


def source_row(device, w, l, drains, rail, gate, ends=(None, None), dummies=1):
    """Fingers on a shared rail: each drain region takes two fingers of its
    device. An end net puts one more finger of that device at the row end,
    in place of the dummies there. Dummies are tied to the rail."""
    left, right = ends
    regions, gates = [], []

    def finger(net):
        return Gate(gate, "m_" + net, "bottom")

    if left:
        regions += [left, rail]
        gates.append(finger(left))
    else:
        regions.append(rail)
        for _ in range(dummies):
            gates.append(Gate(rail, "", "bottom", 1))
            regions.append(rail)
    for net in drains:
        gates += [finger(net), finger(net)]
        regions += [net, rail]
    if right:
        gates.append(finger(right))
        regions.append(right)
    else:
        for _ in range(dummies):
            gates.append(Gate(rail, "", "bottom", 1))
            regions.append(rail)
    return MosRow(device, w, l, regions, gates)


def island_rows(device, w, l, islands, x=0.0, y=0.0):
    """Separate diffusions left to right. Each island is (source, drain,
    fingers, gate net, bar side, device name), with the source at both ends."""
    rows = []
    for source, drain, fingers, gate, side, name in islands:
        if fingers % 2:
            raise DeviceError(f"island {name}: fingers come in pairs, not {fingers}")
        regions = [source] + [drain, source] * (fingers // 2)
        row = MosRow(device, w, l, regions, [Gate(gate, name, side)] * fingers, snap(x), snap(y))
        rows.append(row)
        x = snap(x + row.width + ISLAND_SPACE)
    return rows
