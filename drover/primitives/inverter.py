# ============================================================================
# inverter.py: CMOS inverter on the analog supplies
# ============================================================================

import json
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import hdl21 as h

from drover.magic import MagicScript
from drover.primitives.block import RING_CLEARANCE, Block, tracks_above, tracks_below
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.mos import STRIPE, DeviceError, Gate, Mos, MosRow, snap

PORTS = ("IN", "OUT", "VDDA", "VSSA")

# Outer edge of the p ring to that of the n ring. The n-well reaches 0.18 um
# past the n ring, which leaves 0.42 um between it and the p tap.
RING_GAP = 0.60


def size_text(value):
    return f"{value:g}".replace(".", "p")


@dataclass(frozen=True)
class Inverter:
    n_fingers: int
    p_fingers: int
    w: float = 1.0
    l: float = 0.15
    n_device: str = "nfet_01v8"
    p_device: str = "pfet_01v8"

    def __post_init__(self):
        if self.nmos.polarity != "n":
            raise DeviceError(f"n_device {self.n_device} is not an NMOS")
        if self.pmos.polarity != "p":
            raise DeviceError(f"p_device {self.p_device} is not a PMOS")

    @property
    def nmos(self):
        return Mos(self.n_device, self.w, self.l, self.n_fingers)

    @property
    def pmos(self):
        return Mos(self.p_device, self.w, self.l, self.p_fingers)

    @property
    def name(self):
        flavour = ""
        if (self.n_device, self.p_device) != ("nfet_01v8", "pfet_01v8"):
            flavour = f"_{self.n_device}_{self.p_device}"
        return f"inverter_n{self.n_fingers}_p{self.p_fingers}_w{size_text(self.w)}_l{size_text(self.l)}{flavour}"

    @property
    def gate_width(self):
        return self.nmos.width + self.pmos.width

    def schematic(self):
        return inverter_module(self)

    def layout(self, cell=None):
        drawn = InverterLayout(self, cell or self.name)
        drawn.build()
        return drawn


# One module per size, so every chain that uses a size shares its subcircuit.
@cache
def inverter_module(inverter):
    module = h.Module(name=inverter.name)
    for port in PORTS:
        setattr(module, port, h.Port())
    module.mn = inverter.nmos.instance(d=module.OUT, g=module.IN, s=module.VSSA, b=module.VSSA)
    module.mp = inverter.pmos.instance(d=module.OUT, g=module.IN, s=module.VDDA, b=module.VDDA)
    return module


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def inverter_row(mos, rail, side):
    """Fingers alternating between the rail and OUT, the rail at the left end."""
    regions = [rail]
    for index in range(mos.fingers):
        regions.append("OUT" if index % 2 == 0 else rail)
    gates = [Gate("IN", "m" + mos.polarity, side)] * mos.fingers
    return MosRow(mos.device, mos.w, mos.l, regions, gates)


class InverterLayout:
    """NMOS row in a p ring on VSSA below the PMOS row in an n ring on
    VDDA. IN and OUT each have a metal2 track in both rings, joined by a
    metal2 strap that crosses the two rings."""

    def __init__(self, inverter, cell):
        self.inverter = inverter
        self.cell = cell
        self.blocks = {}
        self.rings = []

    def nmos_block(self):
        block = Block(self.cell, ["IN", "OUT", "VSSA"])
        row = block.add_row(inverter_row(self.inverter.nmos, "VSSA", "top"), "nmos")
        for net, y in tracks_above(row, ["OUT", "IN"]).items():
            block.add_track(net, y)
        for net, y in tracks_below(row, ["VSSA"]).items():
            block.add_track(net, y)
        return block

    def pmos_block(self, dy=0.0):
        block = Block(self.cell, ["VDDA"])
        row = block.add_row(inverter_row(self.inverter.pmos, "VDDA", "bottom"), "pmos")
        for net, y in tracks_below(row, ["OUT", "IN"]).items():
            block.add_track(net, y)
        for net, y in tracks_above(row, ["VDDA"]).items():
            block.add_track(net, y)
        block.shift(0, dy)
        return block

    def build(self):
        script = MagicScript(self.cell)

        # NMOS in its p ring
        lower = self.nmos_block()
        lower.draw(script)
        ring = lower.ring_around(script, "p", "VSSA", box=lower.bbox(script))
        lower.tie_to_ring(script, "VSSA", ring)
        self.rings.append(ring)

        # PMOS placed so that its ring clears the p ring by RING_GAP
        probe = self.pmos_block()
        scratch = MagicScript(self.cell)
        probe.draw(scratch)
        bottom = probe.bbox(scratch)[1]
        target = ring.outer[3] + RING_GAP + RING_WIDTH + RING_CLEARANCE
        upper = self.pmos_block(snap(target - bottom))
        upper.draw(script)
        ring = upper.ring_around(script, "n", "VDDA", box=upper.bbox(script))
        upper.tie_to_ring(script, "VDDA", ring)
        self.rings.append(ring)
        self.blocks = {"nmos": lower, "pmos": upper}

        # straps across the rings
        half = STRIPE / 2
        pads = {net: x for net, x, _ in lower.pads}
        x = pads["IN"]
        script.rect("met2", snap(x - half - 0.04), snap(lower.tracks["IN"] - half),
                    snap(x + half + 0.04), snap(upper.tracks["IN"] + half), "IN")
        right = min(lower.spans["OUT"][1], upper.spans["OUT"][1])
        script.rect("met2", snap(right - STRIPE - 0.08), snap(lower.tracks["OUT"] - half),
                    right, snap(upper.tracks["OUT"] + half), "OUT")
        self.script = script
        return script

    def write_groups(self, path, gds, ring_of):
        groups = []
        for block in self.blocks.values():
            for group, boxes in block.group_boxes().items():
                groups.append({"name": group, "net": ring_of[group], "layer": "diff", "boxes": boxes})
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps({"cell": self.cell, "gds": str(gds), "groups": groups}, indent=2) + "\n")
