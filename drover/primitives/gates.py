# ============================================================================
# gates.py: two-input NAND and NOR of the reference switch select
# ============================================================================

from dataclasses import dataclass

import hdl21 as h

from drover.magic import MagicScript
from drover.primitives.block import Block, tracks_above, tracks_below, write_groups
from drover.primitives.floor import refuse_shorts
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.mos import DeviceError, Gate, Mos, MosRow, snap
from drover.primitives.stack import (OUTER, RISER, Riser, Unit, draw_risers, place_risers, span_of, stack,
                                     track_tap)

PORTS = ("A", "B", "Y", "VDDA", "VSSA")
SPLIT = 0.45             # row edge to the x track between the two p rows of a NOR


@dataclass(frozen=True)
class Gate2:
    """Static CMOS NAND2 or NOR2 of one finger width and length."""

    name: str
    kind: str
    w: float = 1.0
    l: float = 0.15

    def __post_init__(self):
        if self.kind not in ("nand", "nor"):
            raise DeviceError(f"gate kind {self.kind!r} is not nand or nor")
        Mos("nfet_01v8", self.w, self.l)
        Mos("pfet_01v8", self.w, self.l)

    @property
    def ports(self):
        return PORTS

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        # series devices doubled, p devices twice the n width
        if self.kind == "nand":
            n, p = Mos("nfet_01v8", self.w, self.l, 2), Mos("pfet_01v8", self.w, self.l, 2)
        else:
            n, p = Mos("nfet_01v8", self.w, self.l, 1), Mos("pfet_01v8", self.w, self.l, 4)
        middle = h.Signal(name="x")
        module.add(middle)
        a, b, y, vdd, vss = module.A, module.B, module.Y, module.VDDA, module.VSSA
        if self.kind == "nand":
            module.mpa = p.instance(d=y, g=a, s=vdd, b=vdd)
            module.mpb = p.instance(d=y, g=b, s=vdd, b=vdd)
            module.mna = n.instance(d=y, g=a, s=middle, b=vss)
            module.mnb = n.instance(d=middle, g=b, s=vss, b=vss)
        else:
            module.mpa = p.instance(d=middle, g=a, s=vdd, b=vdd)
            module.mpb = p.instance(d=y, g=b, s=middle, b=vdd)
            module.mna = n.instance(d=y, g=a, s=vss, b=vss)
            module.mnb = n.instance(d=y, g=b, s=vss, b=vss)
        return module

    def layout(self, cell=None, nets=None, labelled=None):
        """The script, the drawn layout and the ring net of each group.
        nets maps the gate ports to the cell's nets and labelled lists the
        cell nets that get a port label."""
        nets = {port: port for port in PORTS} | {"x": "x"} | dict(nets or {})
        labelled = set(nets[port] for port in PORTS) if labelled is None else set(labelled)
        return GateLayout(self, cell or self.name, nets, labelled).draw()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def gate_units(gate, nets, prefix=""):
    """The n unit (lower, p ring on VSSA) and the p unit (upper, n ring on
    VDDA) of a gate, undrawn. nets maps A, B, Y, VDDA, VSSA and the series
    node x to the cell's nets. The A bars lie above the rows and the B bars
    below, so the two inputs never cross."""
    a, b, y, vdd, vss, x = (nets[port] for port in ("A", "B", "Y", "VDDA", "VSSA", "x"))
    w, l = gate.w, gate.l
    cell = gate.name

    def top(name):
        return Gate(a, name, "top")

    def bottom(name):
        return Gate(b, name, "bottom")

    if gate.kind == "nand":
        def lower():
            block = Block(cell, [])
            row = block.add_row(MosRow("nfet_01v8", w, l, [y, x, vss, x, y],
                                       [top("mna"), bottom("mnb"), bottom("mnb"), top("mna")]), "nmos")
            add_tracks(block, tracks_above(row, [y, x, a]), tracks_below(row, [b, vss]))
            return block

        def upper():
            block = Block(cell, [])
            row = block.add_row(MosRow("pfet_01v8", w, l, [vdd, y, vdd, y, vdd],
                                       [top("mpa"), top("mpa"), bottom("mpb"), bottom("mpb")]), "pmos")
            add_tracks(block, tracks_below(row, [y, b]), tracks_above(row, [a, vdd]))
            return block
    else:
        def lower():
            block = Block(cell, [])
            row = block.add_row(MosRow("nfet_01v8", w, l, [y, vss, y], [top("mna"), bottom("mnb")]), "nmos")
            add_tracks(block, tracks_above(row, [y, a]), tracks_below(row, [b, vss]))
            return block

        # mpa (VDDA to x) in a row below mpb (x to Y), the node x on a
        # track between them, so the eight fingers take half the width
        def upper():
            block = Block(cell, [])
            first = block.add_row(MosRow("pfet_01v8", w, l, [vdd, x, vdd, x, vdd],
                                         [Gate(a, "mpa", "bottom")] * 4), "pmos")
            second = MosRow("pfet_01v8", w, l, [x, y, x, y, x], [Gate(b, "mpb", "top")] * 4,
                            first.x, snap(first.top + 2 * SPLIT))
            block.add_row(second, "pmos")
            add_tracks(block, tracks_below(first, [a, vdd]), {x: snap(first.top + SPLIT)},
                       tracks_above(second, [y, b]))
            return block

    return (Unit(prefix + "nmos", "p", vss, lower, tie=vss),
            Unit(prefix + "pmos", "n", vdd, upper, tie=vdd))


def add_tracks(block, *groups):
    for group in groups:
        for net, y in group.items():
            block.add_track(net, y)


class GateLayout:
    """NAND2 or NOR2 on its own: the n unit in a p ring on VSSA below the p
    unit in an n ring on VDDA, with A, B and Y joined across the two rings
    by metal3 risers."""

    def __init__(self, gate, cell, nets, labelled):
        self.gate = gate
        self.cell = cell
        self.nets = nets
        self.labelled = labelled
        self.script = MagicScript(cell)
        self.units = []
        self.rings = []
        self.ring_of = {}
        self.risers = []

    def draw(self):
        nets = self.nets
        lower, upper = gate_units(self.gate, nets)
        stack(lower, upper)
        for unit in (lower, upper):
            ring = unit.draw(self.script)
            self.units.append(unit)
            self.rings.append(ring)
            self.ring_of[unit.group] = ring.net

        x1, _, x2, _ = span_of(self.units)
        for port in ("A", "B", "Y"):
            self.risers.append(Riser(nets[port], [track_tap(lower, nets[port]), track_tap(upper, nets[port])]))
        place_risers(self.risers, (x1 + OUTER, x2 - OUTER))
        draw_risers(self.script, self.risers)

        # labels: inputs and output on their risers, rails on the rings
        for riser in self.risers:
            if riser.net in self.labelled:
                y1, _ = riser.extent()
                half = RISER / 2
                self.script.label(riser.net, "met3", snap(riser.x - half), y1, snap(riser.x + half),
                                  snap(y1 + RISER))
        for ring in self.rings:
            if ring.net in self.labelled:
                sx1, sy1, _, sy2 = ring.sides()[0]
                self.script.label(ring.net, "met1", sx1, sy1, snap(sx1 + RING_WIDTH), sy2)

        refuse_shorts(self.script, self.cell)
        return self.script, self, dict(self.ring_of)

    def group_boxes(self):
        return {unit.group: unit.group_boxes() for unit in self.units}

    def write_groups(self, path, gds, ring_of):
        write_groups(path, self.cell, gds, self.group_boxes(), ring_of)
