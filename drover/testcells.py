# ============================================================================
# testcells.py: one small cell per transistor primitive
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import hdl21 as h

from drover.clocks import ClockBuffers
from drover.magic import LayoutError, MagicScript, write_gds
from drover.netlist import NetlistError, check_models
from drover.primitives.block import BAR_GAP_BELOW, TRACK_GAP, Block, tracks_above, tracks_below
from drover.primitives.cascode_mirror import Branch, CascodeMirror, mirror_rows
from drover.primitives.cmos_switch import TOP_PLATE
from drover.primitives.diff_pair import DiffPair, pair_row
from drover.primitives.gates import Gate2
from drover.primitives.guard_ring import GuardRing
from drover.primitives.inverter import Inverter
from drover.primitives.mos import DeviceError, Gate, Mos, MosRow, model_name, snap
from drover.primitives.resistor import PolyResistor
from drover.switch_column import LOCAL as COLUMN_LOCAL
from drover.switch_column import PORTS as COLUMN_PORTS
from drover.switch_column import ColumnRow, ElementColumn

# ---------------------------------------------------------------------------
# MOS arrays
# ---------------------------------------------------------------------------

def finger_row(device, w, l, fingers, dummies=1):
    """S and D alternate, G on top, dummies tied to S on a lower bar."""
    regions, gates = ["S"], []
    for _ in range(dummies):
        gates.append(Gate("S", "", "bottom"))
        regions.append("S")
    for index in range(fingers):
        gates.append(Gate("G", "m1", "top"))
        regions.append("D" if index % 2 == 0 else "S")
    if fingers % 2:
        # an odd count ends on D; the dummies need S on both sides
        gates.append(Gate("D", "", "top", 1))
        regions.append("D")
    for _ in range(dummies):
        gates.append(Gate("S", "", "bottom"))
        regions.append("S")
    return MosRow(device, w, l, regions, gates)


class MosArrayCell:
    def __init__(self, name, device, w, l, fingers):
        self.name = name
        self.mos = Mos(device, w, l, fingers)
        self.well = "n" if self.mos.polarity == "p" else "p"
        self.body = "VDDA" if self.mos.polarity == "p" else "VSSA"
        self.ports = ["D", "G", "S", self.body] + (["VSSA"] if self.body == "VDDA" else [])

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        body = getattr(module, self.body)
        module.m1 = self.mos.instance(d=module.D, g=module.G, s=module.S, b=body)
        dummy = self.mos.scaled(2)
        module.dummy = dummy.instance(d=module.S, g=module.S, s=module.S, b=body)
        return module

    def layout(self):
        script = MagicScript(self.name)
        block = Block(self.name, self.ports)
        row = block.add_row(finger_row(self.mos.device, self.mos.w, self.mos.l, self.mos.fingers), "array")
        for net, y in tracks_above(row, ["D"]).items():
            block.add_track(net, y)
        for net, y in tracks_below(row, ["S"]).items():
            block.add_track(net, y)
        block.draw(script)
        block.ring_around(script, self.well, self.body)
        if self.body == "VDDA":
            block.ring_around(script, "p", "VSSA", margin=0.6)
        return script, block, {"array": self.body}


# ---------------------------------------------------------------------------
# Differential pair
# ---------------------------------------------------------------------------

class PairCell:
    ports = ["D1", "D2", "G1", "G2", "S", "VSSA"]

    def __init__(self, name, device, w, l, fingers):
        self.name = name
        self.pair = DiffPair(f"{name}_pair", device, w, l, fingers)

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        module.pair = self.pair.schematic()(d1=module.D1, d2=module.D2, g1=module.G1, g2=module.G2,
                                            s=module.S, b=module.VSSA)
        dummy = self.pair.half.scaled(2)
        module.dummy = dummy.instance(d=module.S, g=module.S, s=module.S, b=module.VSSA)
        return module

    def layout(self):
        script = MagicScript(self.name)
        block = Block(self.name, self.ports)
        nets = {"d1": "D1", "d2": "D2", "g1": "G1", "g2": "G2", "s": "S"}
        row = block.add_row(pair_row(self.pair.device, self.pair.w, self.pair.l, self.pair.fingers, nets), "pair")
        for net, y in tracks_above(row, ["D1", "D2"]).items():
            block.add_track(net, y)
        for net, y in tracks_below(row, ["S"], levels=2).items():
            block.add_track(net, y)
        block.equalize(["D1", "D2"])
        block.draw(script)
        block.ring_around(script, "p", "VSSA")
        return script, block, {"pair": "VSSA"}


# ---------------------------------------------------------------------------
# Cascode mirror
# ---------------------------------------------------------------------------

class MirrorCell:
    ports = ["OUTP", "OUTN", "REF", "CASC", "VDDA", "VSSA"]

    def __init__(self, name, device, w, l, l_cascode):
        self.name = name
        self.mirror = CascodeMirror(f"{name}_mirror", device, w, l, l_cascode,
                                    (Branch("OUTP", 4, 4), Branch("OUTN", 4, 4), Branch("REF", 2, 2, diode=True)))

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        module.mirror = self.mirror.schematic()(rail=module.VDDA, cascode=module.CASC, OUTP=module.OUTP,
                                                OUTN=module.OUTN, REF=module.REF)
        dummy = self.mirror.mirror(self.mirror.branches[0]).scaled(2)
        module.dummy = dummy.instance(d=module.VDDA, g=module.VDDA, s=module.VDDA, b=module.VDDA)
        return module

    def layout(self):
        script = MagicScript(self.name)
        block = Block(self.name, self.ports)
        mids = [f"{branch.name}_mid" for branch in self.mirror.branches]
        outputs = [branch.name for branch in self.mirror.branches]
        probe, _ = mirror_rows(self.mirror, "VDDA", "REF", "CASC")
        channel = tracks_above(probe, mids, levels=1)
        gap = snap(max(channel.values()) + TRACK_GAP + BAR_GAP_BELOW - probe.y)
        lower, islands = mirror_rows(self.mirror, "VDDA", "REF", "CASC", gap=gap)
        block.add_row(lower, "mirror")
        for island in islands:
            block.add_row(island, "mirror")
        for net, y in channel.items():
            block.add_track(net, y)
        for net, y in tracks_below(lower, ["VDDA"], levels=2).items():
            block.add_track(net, y)
        for net, y in tracks_above(islands[0], outputs).items():
            block.add_track(net, y)
        block.equalize(outputs)
        block.draw(script)
        ring = block.ring_around(script, "n", "VDDA")
        block.tie_to_ring(script, "VDDA", ring)
        block.ring_around(script, "p", "VSSA", margin=0.6)
        return script, block, {"mirror": "VDDA"}


# ---------------------------------------------------------------------------
# Poly resistor
# ---------------------------------------------------------------------------

class ResistorCell:
    """One poly resistor between two dummies in a VSSA ring. The cell writes
    its own groups file because the ring is drawn without a Block."""

    ports = ["P", "N", "VSSA"]

    def __init__(self, name, w, l):
        self.name = name
        self.resistor = PolyResistor(w, l)
        self.rings = []

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        module.r1 = self.resistor.instance(p=module.P, n=module.N, b=module.VSSA)
        module.dummy1 = self.resistor.instance(p=module.VSSA, n=module.VSSA, b=module.VSSA)
        module.dummy2 = self.resistor.instance(p=module.VSSA, n=module.VSSA, b=module.VSSA)
        return module

    def layout(self):
        script = MagicScript(self.name)
        width, height = self.resistor.footprint
        for net, box in self.resistor.draw(script, width, 0, "P", "N").items():
            script.label(net, "met1", *box)
        left = self.resistor.draw_dummy(script, 0, 0, "VSSA")
        right = self.resistor.draw_dummy(script, snap(2 * width), 0, "VSSA")

        # the footprints already hold the tap clear of the bodies
        ring = GuardRing("p", "VSSA", 0, 0, snap(3 * width), height)
        ring.draw(script)
        self.rings = [ring]

        # dummy heads strapped out to the ring sides
        for x1, y1, x2, y2 in left:
            script.rect("met1", ring.x1, y1, x1, y2, "VSSA")
        for x1, y1, x2, y2 in right:
            script.rect("met1", x2, y1, ring.x2, y2, "VSSA")
        poly = [rect for rect in script.rects if rect.layer in ("hrpoly", "hrpolyc")]
        self.box = [min(rect.x1 for rect in poly), min(rect.y1 for rect in poly),
                    max(rect.x2 for rect in poly), max(rect.y2 for rect in poly)]
        return script, self, {"resistor": "VSSA"}

    def write_groups(self, path, gds, ring_of):
        groups = [{"name": "resistor", "net": ring_of["resistor"], "layer": "poly", "boxes": [self.box]}]
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps({"cell": self.name, "gds": str(gds), "groups": groups}, indent=2) + "\n")


# ---------------------------------------------------------------------------
# Inverter
# ---------------------------------------------------------------------------

class InverterCell:
    ports = ["IN", "OUT", "VDDA", "VSSA"]

    def __init__(self, name, inverter):
        self.name = name
        self.inverter = inverter

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        module.inverter = self.inverter.schematic()(IN=module.IN, OUT=module.OUT, VDDA=module.VDDA,
                                                    VSSA=module.VSSA)
        return module

    def layout(self):
        drawn = self.inverter.layout(self.name)
        return drawn.script, drawn, {"nmos": "VSSA", "pmos": "VDDA"}


# ---------------------------------------------------------------------------
# CMOS switch
# ---------------------------------------------------------------------------

class SwitchCell:
    NETS = {"a": "A", "b": "B", "on": "ON", "on_b": "ON_B", "VDDA": "VDDA", "VSSA": "VSSA"}

    def __init__(self, name, switch):
        self.name = name
        self.switch = switch
        self.nets = {port: self.NETS[port] for port in switch.ports}
        self.ports = list(self.nets.values())

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        module.switch = self.switch.schematic()(**{port: getattr(module, net) for port, net in self.nets.items()})
        return module

    def layout(self):
        return self.switch.layout(self.name, nets=self.nets)


# ---------------------------------------------------------------------------
# Reference-select gates
# ---------------------------------------------------------------------------

class GateCell:
    ports = ["A", "B", "Y", "VDDA", "VSSA"]

    def __init__(self, name, gate):
        self.name = name
        self.gate = gate

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        module.gate = self.gate.schematic()(**{port: getattr(module, port) for port in self.ports})
        return module

    def layout(self):
        return self.gate.layout(self.name)


# ---------------------------------------------------------------------------
# Element columns of the switch row
# ---------------------------------------------------------------------------

class ColumnCell:
    """Element columns abutted at COLUMN_PITCH. One column keeps the
    column's own port names; with more, each column's BP, BN and D take
    its index."""

    def __init__(self, name, count=1):
        self.name = name
        self.count = count
        self.column = ElementColumn()
        shared = [port for port in COLUMN_PORTS if port not in ("BP", "BN", "D")]
        if count == 1:
            self.ports = list(COLUMN_PORTS)
        else:
            self.ports = shared + [f"{port}{i}" for i in range(count) for port in ("BP", "BN", "D")]

    def nets(self, index):
        if self.count == 1:
            return {}
        own = {port: f"{port}{index}" for port in ("BP", "BN", "D")}
        return own | {net: f"{net}{index}" for net in COLUMN_LOCAL}

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        column = self.column.schematic()
        for index in range(self.count):
            nets = {port: port for port in COLUMN_PORTS} | self.nets(index)
            module.add(column(**{port: getattr(module, nets[port]) for port in COLUMN_PORTS}), name=f"column{index}")
        return module

    def layout(self):
        if self.count == 1:
            return self.column.layout(self.name)
        return ColumnRow(self.column, self.name, self.count, [self.nets(i) for i in range(self.count)]).draw()


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

CELLS = {
    "nmos_test":   lambda: MosArrayCell("nmos_test", "nfet_01v8", 2.0, 0.5, 4),
    "pmos_test":   lambda: MosArrayCell("pmos_test", "pfet_01v8", 2.0, 0.5, 4),
    "pair_test":   lambda: PairCell("pair_test", "nfet_01v8_lvt", 2.0, 0.5, 4),
    "mirror_test": lambda: MirrorCell("mirror_test", "pfet_01v8", 2.0, 0.5, 0.5),
    "res_test":    lambda: ResistorCell("res_test", 0.35, 5.0),
    "switch_test": lambda: SwitchCell("switch_test", TOP_PLATE),
    "inverter_test": lambda: InverterCell("inverter_test", Inverter(12, 32, 1.0, 0.15)),
    "nand_test":   lambda: GateCell("nand_test", Gate2("select_nand", "nand", 1.0, 0.15)),
    "nor_test":    lambda: GateCell("nor_test", Gate2("select_nor", "nor", 1.0, 0.15)),
    "select_column": lambda: ColumnCell("select_column"),
    "select_row_test": lambda: ColumnCell("select_row_test", 2),
    "clock_buffers": lambda: ClockBuffers(),
}

MODELS = {model_name(device) for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")}
MODELS.add("sky130_fd_pr__res_high_po_0p35")


def write_views(name, build):
    build = Path(build)
    for folder in ("spice", "mag", "gds", "tcl", "logs", "layout"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    cell = CELLS[name]()

    netlist = build / "spice" / f"{name}.spice"
    with open(netlist, "w") as stream:
        h.netlist(cell.schematic(), stream, fmt="spice")
    check_models(netlist.read_text(), MODELS, str(netlist))

    script, block, rings = cell.layout()
    gds = write_gds(script, build, name)
    block.write_groups(build / "layout" / f"{name}.groups.json", gds, rings)
    return script


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.testcells")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            print(f"testcells: no cell {name}; there are {', '.join(CELLS)}", file=sys.stderr)
            return 1
        try:
            write_views(name, args.build)
        except (LayoutError, NetlistError, DeviceError) as error:
            print(f"testcells: {name}: {error}", file=sys.stderr)
            return 1
        print(f"testcells: wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
