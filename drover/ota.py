# ============================================================================
# ota.py: telescopic OTA with CMFB and bias, first integrator
# ============================================================================

import argparse
import sys
from pathlib import Path

import hdl21 as h

from drover import sizing, tech
from drover.magic import LayoutError, MagicScript, write_gds
from drover.netlist import NetlistError, check_models
from drover.primitives.block import (BAR_GAP_BELOW, PAD, RING_CLEARANCE, TRACK_GAP, Block, tracks_above,
                                     tracks_below, write_groups)
from drover.primitives.cascode_mirror import Branch, CascodeMirror, aligned_mirror_rows
from drover.primitives.diff_pair import DiffPair, pair_row
from drover.primitives.floor import Floor, refuse_shorts
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.mos import (STRIPE, DeviceError, Gate, Mos, MosRow, island_rows, model_name, snap,
                                   source_row)
from drover.primitives.resistor import PolyResistor

R = tech.RULES

# SUMP drives the pair device whose drain is OUTP, so SUMP rising lowers OUTP.
PORTS = ("SUMP", "SUMN", "OUTP", "OUTN", "VCM", "IBIAS", "VDDA", "VSSA")

MODELS = {model_name(device) for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")}
MODELS.add("sky130_fd_pr__res_high_po_0p35")

# CMFB replicas carry one sixth of the load current
REPLICA = 6

# ---------------------------------------------------------------------------
# Bias and CMFB devices
# ---------------------------------------------------------------------------

# Every NMOS current source is mirrored from the IBIAS diode near gm/ID 16,
# so the tail and the CMFB tails keep their saturation at the range edges
# and share one reference. The two cascode-bias diodes were set by
# simulation at ss so that the pair and the NMOS cascode share the margin
# at VCM - 0.2 V and the load and the PMOS cascode share it at VCM + 0.2 V.
#                     device           w     l     fingers
BIAS = {
    "reference":     ("nfet_01v8",     5.0,  1.0,  2),   # IBIAS diode, 5 uA a finger
    "to_pmos":       ("nfet_01v8",     5.0,  1.0,  2),
    "pmos_diode":    ("pfet_01v8",     5.0,  1.0,  3),
    "to_vbp":        ("nfet_01v8",     5.0,  1.0,  2),
    "vbp_diode":     ("pfet_01v8",     1.6,  1.0,  1),
    "to_vbn":        ("pfet_01v8",     5.0,  1.0,  3),
    "vbn_diode":     ("nfet_01v8",     1.2,  1.0,  1),
    "follower":      ("nfet_01v8_lvt", 5.0,  0.5,  1),
    "follower_sink": ("nfet_01v8",     5.0,  1.0,  4),
    "cmfb_tail":     ("nfet_01v8",     5.0,  1.0,  5),   # one per sense device
}

# Sense devices near gm/ID 17 leave headroom at both edges. The poly
# resistor between each pair's split sources keeps 66 to 82 % of the
# balance slope with the outputs at VCM +-0.2 V; an undegenerated pair near
# gm/ID 12 kept 13 to 34 %. A triode MOS in the resistor's place moved the
# common mode by 11 to 15 mV at the edges, because its resistance follows
# the lower source.
SENSE      = ("nfet_01v8_lvt", 5.0, 0.5, 4)
DEGENERATE = PolyResistor(0.35, 5.0)


def bias_device(name):
    device, w, l, fingers = BIAS[name]
    return Mos(device, w, l, fingers)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

class Ota:
    def __init__(self, design=None, name="ota"):
        self.design = design or sizing.choose()
        self.name = name
        devices = self.design.devices
        load, pcas = devices["load"], devices["pcas"]
        if load.fingers % (2 * REPLICA) or pcas.fingers % (2 * REPLICA):
            raise ValueError(f"load and pcas fingers must be multiples of {2 * REPLICA}, "
                             "so the replicas are whole two-finger units")

        self.pair = DiffPair("input_pair", devices["pair"].device, devices["pair"].w,
                             devices["pair"].l, devices["pair"].fingers)
        self.ncas = Mos(devices["ncas"].device, devices["ncas"].w, devices["ncas"].l, devices["ncas"].fingers)
        self.tail = Mos(devices["tail"].device, devices["tail"].w, devices["tail"].l, devices["tail"].fingers)
        # The load mirror is drawn as two halves, each with half of every
        # branch, so the schematic holds two with their own cascode nodes.
        replica, replica_cascode = load.fingers // REPLICA, pcas.fingers // REPLICA
        self.loads = CascodeMirror(
            "load_mirror", load.device, load.w, load.l, pcas.l,
            (Branch("outp", load.fingers // 2, pcas.fingers // 2),
             Branch("outn", load.fingers // 2, pcas.fingers // 2),
             Branch("ycmfb", replica // 2, replica_cascode // 2, diode=True)))
        self.dump = CascodeMirror(
            "cmfb_dump", load.device, load.w, load.l, pcas.l,
            (Branch("xcmfb", replica, replica_cascode, diode=True),))

        # layout halves in the layout's net names, the second with its
        # outputs in the other order so both outputs see the same tracks
        self.load_halves = []
        for order in (("OUTP", "OUTN"), ("OUTN", "OUTP")):
            self.load_halves.append(CascodeMirror(
                "load_half", load.device, load.w, load.l, pcas.l,
                tuple(Branch(name, load.fingers // 2, pcas.fingers // 2) for name in order)
                + (Branch("vcmfb", replica // 2, replica_cascode // 2, diode=True),)))
        device, w, l, fingers = SENSE
        self.sense = DiffPair("cmfb_pair", device, w, l, fingers, split_sources=True)

    def schematic(self):
        module = h.Module(name=self.name)
        for port in PORTS:
            setattr(module, port, h.Port())
        nets = {port.lower(): getattr(module, port) for port in PORTS}
        for name in ("tail", "d1p", "d1n", "vbn2", "vbp2", "vcmfb", "xcmfb", "pbias",
                     "srep", "sa1", "sa2", "sb1", "sb2"):
            nets[name] = h.Signal(name=name)
            module.add(nets[name])
        n = nets

        # input pair, NMOS cascodes, PMOS cascoded loads
        module.tail_source = self.tail.instance(d=n["tail"], g=n["ibias"], s=n["vssa"], b=n["vssa"])
        module.pair = self.pair.schematic()(d1=n["d1p"], d2=n["d1n"], g1=n["sump"], g2=n["sumn"],
                                            s=n["tail"], b=n["vssa"])
        module.ncas_p = self.ncas.instance(d=n["outp"], g=n["vbn2"], s=n["d1p"], b=n["vssa"])
        module.ncas_n = self.ncas.instance(d=n["outn"], g=n["vbn2"], s=n["d1n"], b=n["vssa"])
        loads = self.loads.schematic()
        module.loads = loads(rail=n["vdda"], cascode=n["vbp2"], outp=n["outp"], outn=n["outn"], ycmfb=n["vcmfb"])
        module.loads_twin = loads(rail=n["vdda"], cascode=n["vbp2"], outp=n["outp"], outn=n["outn"],
                                  ycmfb=n["vcmfb"])

        # CMFB: differential-difference sense, Y is the load mirror's diode
        sense = self.sense.schematic()
        for side, output in (("a", "outp"), ("b", "outn")):
            first, second = n[f"s{side}1"], n[f"s{side}2"]
            setattr(module, f"sense_{side}", sense(d1=n["xcmfb"], d2=n["vcmfb"], g1=n[output], g2=n["vcm"],
                                                   s1=first, s2=second, b=n["vssa"]))
            setattr(module, f"degenerate_{side}", DEGENERATE.instance(p=first, n=second, b=n["vssa"]))
            for index, source in ((1, first), (2, second)):
                setattr(module, f"tail_{side}{index}", bias_device("cmfb_tail").instance(
                    d=source, g=n["ibias"], s=n["vssa"], b=n["vssa"]))
        module.dump = self.dump.schematic()(rail=n["vdda"], cascode=n["vbp2"], xcmfb=n["xcmfb"])

        # reference and PMOS mirror line
        module.reference = bias_device("reference").instance(d=n["ibias"], g=n["ibias"], s=n["vssa"], b=n["vssa"])
        module.to_pmos = bias_device("to_pmos").instance(d=n["pbias"], g=n["ibias"], s=n["vssa"], b=n["vssa"])
        module.pmos_diode = bias_device("pmos_diode").instance(d=n["pbias"], g=n["pbias"], s=n["vdda"], b=n["vdda"])

        # PMOS cascode gate
        module.to_vbp = bias_device("to_vbp").instance(d=n["vbp2"], g=n["ibias"], s=n["vssa"], b=n["vssa"])
        module.vbp_diode = bias_device("vbp_diode").instance(d=n["vbp2"], g=n["vbp2"], s=n["vdda"], b=n["vdda"])

        # NMOS cascode gate: a diode on a follower copy of the tail node
        module.to_vbn = bias_device("to_vbn").instance(d=n["vbn2"], g=n["pbias"], s=n["vdda"], b=n["vdda"])
        module.vbn_diode = bias_device("vbn_diode").instance(d=n["vbn2"], g=n["vbn2"], s=n["srep"], b=n["vssa"])
        module.follower = bias_device("follower").instance(d=n["vdda"], g=n["vcm"], s=n["srep"], b=n["vssa"])
        module.follower_sink = bias_device("follower_sink").instance(d=n["srep"], g=n["ibias"], s=n["vssa"], b=n["vssa"])

        return module


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

# Blocks from the bottom up, in guard rings. Nets of the P half leave on the
# left and those of the N half on the right, so the halves are mirror images
# about x = 0; shared nets take the side that keeps their tracks clear of
# another net's track at the same height.
LEFT_TRUNKS  = ("OUTP", "d1p", "sa1", "sa2", "VDDA", "VCM", "tail", "xcmfb")
RIGHT_TRUNKS = ("OUTN", "d1n", "sb1", "sb2", "VSSA", "vbn2", "vbp2", "IBIAS", "pbias", "srep", "vcmfb")
BAND_GAP     = 1.0
WELL_GAP     = 0.3       # n-rings this close share one well (nwell.2a)
STACK_GAP    = 0.5       # between blocks that share a ring
BIAS_SPACE   = 1.5       # between the PMOS bias rows
MIDDLE_SPACE = 0.6       # sense islands to the bias devices between them
RESISTOR_SPACE = 1.0     # sense islands to the resistor footprint
RESISTOR_DROP  = 2.4     # lower source track to the resistor footprint's foot
RESISTOR_CLEARANCE = 0.6 # poly.9 keeps the resistor 0.48 um from the ring's tap
VIA_PAD_GROWTH = 0.03    # met1 pad of a via1 beyond a stripe
VIA_TRACK_GROWTH = 0.09  # met2 under a via1 along its track
LABELLED     = ("OUTP", "OUTN", "VCM", "IBIAS", "VDDA", "VSSA")


def _centre(rows):
    left = min(row.x for row in rows)
    right = max(row.x + row.width for row in rows)
    return snap((left + right) / 2)


class SenseBlock(Block):
    """The sense pairs with a degeneration resistor on the outer side of
    each. The lower head sits on the first source track and takes a via;
    the upper head comes down beside the body to the second."""

    def draw(self, script):
        first = len(script.rects)
        super().draw(script)
        width, _ = DEGENERATE.footprint
        half = STRIPE / 2
        for lower, upper, side in (("sa1", "sa2", "left"), ("sb1", "sb2", "right")):
            # outside the gate pads, at equal distances from the axis
            edges = [row.x for row, _ in self.rows] + [x - PAD / 2 for _, x, _ in self.pads]
            edges += [row.x + row.width for row, _ in self.rows] + [x + PAD / 2 for _, x, _ in self.pads]
            reach = max(abs(edge) for edge in edges)
            x = snap(-reach - RESISTOR_SPACE - width) if side == "left" else snap(reach + RESISTOR_SPACE)
            # low enough that the upper head stays under the tracks above
            # the rows, which run out over one side only
            heads = DEGENERATE.draw(script, x, snap(self.tracks[lower] - RESISTOR_DROP), lower, upper)

            # lower head onto its track
            x1, y1, x2, y2 = heads[lower]
            if not y1 + STRIPE <= self.tracks[lower] <= y2 - STRIPE:
                raise DeviceError(f"the lower head of the {lower} resistor misses its track")
            centre = snap((x1 + x2) / 2)
            self.via(script, lower, centre, self.tracks[lower])

            # upper head down beside the body, on the side away from the pair
            x1, y1, x2, y2 = heads[upper]
            clear = snap(R["met1.2"] + VIA_PAD_GROWTH)
            strip = snap(x1 - clear - STRIPE) if side == "left" else snap(x2 + clear)
            script.rect("met1", strip, y1, x2 if side == "left" else snap(strip + STRIPE), y2, upper)
            script.rect("met1", strip, snap(self.tracks[upper] - half - R["met1.5"]), snap(strip + STRIPE), y1, upper)
            self.via(script, upper, snap(strip + half), self.tracks[upper])
            if side == "right":
                script.rect("met1", x1, y1, snap(strip + STRIPE), y2, upper)
        self.shapes = (first, len(script.rects))

    def via(self, script, net, x, y):
        """A via1 at (x, y) on a track that runs out past it."""
        half = STRIPE / 2
        script.rect("via1", snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        script.rect("met1", snap(x - half - VIA_PAD_GROWTH), snap(y - half - R["met1.5"]),
                    snap(x + half + VIA_PAD_GROWTH), snap(y + half + R["met1.5"]), net)
        script.rect("met2", snap(x - half - VIA_TRACK_GROWTH), snap(y - half), snap(x + half + VIA_TRACK_GROWTH),
                    snap(y + half), net)


class OtaLayout:
    """The OTA drawn from the primitives in one flat cell."""

    def __init__(self, ota):
        self.ota = ota
        self.script = MagicScript(ota.name)
        self.floor = Floor(self.script)
        self.floor.assign(LEFT_TRUNKS, RIGHT_TRUNKS)
        self.bands = []          # (blocks, ring)
        self.top = 0.0

    # placement ------------------------------------------------------------

    def place(self, build, kind, net, margin=RING_CLEARANCE, per_ring=1):
        """build() makes fresh blocks with rows centred on x = 0. A trial
        drawing of each gives its extent, so the blocks stack in y, up to
        per_ring of them in one ring. Rings hold few enough rows that every
        device lies within the latch-up distance of a tap."""
        extents = []
        for block in build():
            trial = MagicScript("trial")
            block.draw(trial)
            extents.append(trial.bbox())
        blocks = build()
        for first in range(0, len(blocks), per_ring):
            group = list(zip(blocks, extents))[first:first + per_ring]
            top = self.top
            if self.bands and kind == "n" and self.bands[-1][1].kind == "n":
                top = snap(top - BAND_GAP + WELL_GAP)
            y = snap(top + margin + RING_WIDTH) if self.bands else 0.0
            for block, (_, low, _, high) in group:
                block.shift(0.0, snap(y - low))
                block.draw(self.script)
                y = snap(y + high - low + STACK_GAP)
            boxes = [block.bbox(self.script) for block, _ in group]
            box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                   max(b[2] for b in boxes), max(b[3] for b in boxes))
            ring = group[0][0].ring_around(self.script, kind, net, label=False, margin=margin, box=box)
            for block, _ in group:
                if net in block.tracks:
                    block.tie_to_ring(self.script, net, ring)
            self.bands.append(([block for block, _ in group], ring))
            self.top = snap(ring.outer[3] + BAND_GAP)

    def build(self):
        ota = self.ota
        self.place(self.sinks, "p", "VSSA", per_ring=2)
        self.place(self.sense, "p", "VSSA", margin=RESISTOR_CLEARANCE)
        self.place(self.pair, "p", "VSSA")
        self.place(self.ncas, "p", "VSSA")
        self.place(self.pmos, "n", "VDDA")

        # trunks
        self.floor.place_trunks()
        for blocks, ring in self.bands:
            for block in blocks:
                for net in block.tracks:
                    if net in self.floor.trunks and net != ring.net:
                        self.floor.run_out(block, net)
            self.floor.tap_ring(ring)
        self.floor.draw_trunks(labels=LABELLED)
        refuse_shorts(self.script, ota.name)
        return self.script

    def groups(self):
        """Rows of each block, for the guard-ring check."""
        found = {}
        for blocks, ring in self.bands:
            for block in blocks:
                boxes = [[row.x, row.y, snap(row.x + row.width), row.top] for row, _ in block.rows]
                found[block.cell] = {"net": ring.net, "boxes": boxes}
        return found

    # bands ----------------------------------------------------------------

    def sinks(self):
        """Every NMOS on IBIAS: the tail, the CMFB tails, the reference and
        the bias branches, in four rows of 2-finger drains on VSSA. The CMFB
        tails have five fingers, so each takes one row end."""
        device, w, l, _ = BIAS["cmfb_tail"]
        tail = self.ota.tail
        if tail.fingers % 8:
            raise DeviceError(f"tail fingers {tail.fingers} do not split into four rows of drains")
        per_row = tail.fingers // 8
        cmfb = BIAS["cmfb_tail"][3]
        if cmfb % 2 == 0:
            raise DeviceError("the CMFB tails take the row ends only with an odd finger count")

        def drains(name, net):
            fingers = BIAS[name][3]
            if fingers % 2:
                raise DeviceError(f"{name}: {fingers} fingers do not make whole drains")
            return [net] * (fingers // 2)

        inner = (cmfb - 1) // 2
        layouts = [
            (["sa1"] * inner + ["tail"] * per_row + ["sb1"] * inner, ("sa1", "sb1")),
            (["sa2"] * inner + ["tail"] * per_row + ["sb2"] * inner, ("sa2", "sb2")),
            (["tail"] * (per_row // 2) + drains("reference", "IBIAS") + drains("to_pmos", "pbias")
             + ["tail"] * (per_row - per_row // 2), (None, None)),
            (["tail"] * (per_row // 2) + drains("to_vbp", "vbp2") + drains("follower_sink", "srep")
             + ["tail"] * (per_row - per_row // 2), (None, None)),
        ]
        blocks = []
        for index, (order, ends) in enumerate(layouts):
            block = Block(f"sinks{index + 1}", ())
            row = source_row(device, w, l, order, "VSSA", "IBIAS", ends)
            row.x = snap(-row.width / 2)
            block.add_row(row, "sinks")
            above = ["tail"] + [net for net in dict.fromkeys(order) if net not in ("tail",)]
            shared = {"sb1": "sa1", "sb2": "sa2"}
            y = tracks_above(row, [net for net in above if net not in shared])
            for net, value in y.items():
                block.add_track(net, value)
            for net, partner in shared.items():
                if net in above:
                    block.add_track(net, y[partner])
            below = ["VSSA"] + ([] if "IBIAS" in above else ["IBIAS"])
            for net, value in tracks_below(row, below, levels=2 if ends == (None, None) else 1).items():
                block.add_track(net, value)
            blocks.append(block)
        return blocks

    def sense(self):
        """The two split-source sense pairs, P half on the left, each with
        its degeneration resistor on its outer side. Between them sit the
        follower that copies VCM to the NMOS cascode bias, on the same VCM
        bar, and the cascode-bias diode, whose bar joins its drain inline."""
        device, w, l, fingers = SENSE
        block = SenseBlock("sense", (), pad_side={"OUTP": "left", "OUTN": "right", "VCM": "left",
                                                  "vbn2": "inline"})
        islands = fingers // 2
        if islands % 2:
            raise DeviceError(f"sense devices of {fingers} fingers do not split into pairs of islands")
        rows = {}
        for side, output, first, second in (("a", "OUTP", "sa1", "sa2"), ("b", "OUTN", "sb1", "sb2")):
            half = [(first, "xcmfb", 2, output, "top", f"sense_{side}1")] * (islands // 2)
            other = [(second, "vcmfb", 2, "VCM", "bottom", f"sense_{side}2")] * (islands // 2)
            rows[side] = island_rows(device, w, l, half + other + other + half)

        # bias devices in the middle
        device, w, l, _ = BIAS["follower"]
        follower = MosRow(device, w, l, ["VDDA", "srep"], [Gate("VCM", "follower", "bottom")])
        device, w, l, _ = BIAS["vbn_diode"]
        diode = MosRow(device, w, l, ["srep", "vbn2"], [Gate("vbn2", "vbn_diode", "top")])
        middle = snap(follower.width + MIDDLE_SPACE + diode.width)
        follower.x = snap(-middle / 2)
        diode.x = snap(follower.x + follower.width + MIDDLE_SPACE)
        gap = snap(middle + 2 * MIDDLE_SPACE)

        width = snap(rows["a"][-1].x + rows["a"][-1].width - rows["a"][0].x)
        for row in rows["a"]:
            row.x = snap(row.x - width - gap / 2)
        for row in rows["b"]:
            row.x = snap(row.x + gap / 2)
        for side in "ab":
            for row in rows[side]:
                block.add_row(row, "sense")
        block.add_row(follower, "sense")
        block.add_row(diode, "sense")

        # VCM above the rows, so its pad lead on the left crosses neither
        # half's source tracks; VDDA and vbn2 share a height, one each side
        sample = rows["a"][0]
        above = tracks_above(sample, ["xcmfb", "vcmfb", "OUTP", "VCM", "srep", "VDDA"])
        for net, value in above.items():
            block.add_track(net, value)
        block.add_track("OUTN", above["OUTP"])
        block.add_track("vbn2", above["VDDA"])
        block.equalize(["xcmfb", "vcmfb"])
        below = tracks_below(sample, ["sa1", "sa2"])
        for net, value in below.items():
            block.add_track(net, value)
        block.add_track("sb1", below["sa1"])
        block.add_track("sb2", below["sa2"])
        return [block]

    def pair(self):
        """The input pair alone in its ring."""
        pair = self.ota.pair
        block = Block("input_pair", ("SUMP", "SUMN"), pad_side={"SUMP": "left", "SUMN": "right", "tail": "left"})
        nets = {"d1": "d1p", "d2": "d1n", "g1": "SUMP", "g2": "SUMN", "s": "tail"}
        row = pair_row(pair.device, pair.w, pair.l, pair.fingers, nets)
        row.x = snap(-row.width / 2)
        block.add_row(row, "input_pair")
        for net, value in tracks_above(row, ["d1p", "d1n"]).items():
            block.add_track(net, value)
        for net, value in tracks_below(row, ["tail"], levels=2).items():
            block.add_track(net, value)
        block.equalize(["d1p", "d1n"])
        return [block]

    def ncas(self):
        ncas = self.ota.ncas
        if ncas.fingers % 2:
            raise DeviceError(f"NMOS cascode fingers {ncas.fingers} do not split into two islands")
        half = ncas.fingers // 2
        p = ("d1p", "OUTP", half, "vbn2", "top", "ncas_p")
        n = ("d1n", "OUTN", half, "vbn2", "top", "ncas_n")
        rows = island_rows(ncas.device, ncas.w, ncas.l, [p, n, n, p])
        shift = _centre(rows)
        for row in rows:
            row.x = snap(row.x - shift)
        block = Block("ncas", ())
        for row in rows:
            block.add_row(row, "ncas")
        for net, value in tracks_above(rows[0], ["OUTP", "OUTN", "vbn2"]).items():
            block.add_track(net, value)
        for net, value in tracks_below(rows[0], ["d1p", "d1n"]).items():
            block.add_track(net, value)
        block.equalize(["OUTP", "OUTN"])
        block.equalize(["d1p", "d1n"], up=False)
        return [block]

    def pmos(self):
        """Both load-mirror halves, then the CMFB dump mirror beside the
        PMOS bias, each in its own n-well ring."""
        blocks = []
        for index, half in enumerate(self.ota.load_halves):
            block = Block(f"loads{index + 1}", ())
            self.mirror_rows(block, half, "vcmfb")
            blocks.append(block)
        blocks.append(self.pbias())
        return blocks

    def mirror_rows(self, block, mirror, gate, x=None):
        """A cascode mirror on VDDA with its tracks; centred on x = 0
        unless x gives its left edge."""
        mids = [f"{branch.name}_mid" for branch in mirror.branches]
        outputs = [branch.name for branch in mirror.branches]
        probe, _ = aligned_mirror_rows(mirror, "VDDA", gate, "vbp2")
        channel = tracks_above(probe, mids, levels=1)
        gap = snap(max(channel.values()) + TRACK_GAP + BAR_GAP_BELOW - probe.y)
        lower, islands = aligned_mirror_rows(mirror, "VDDA", gate, "vbp2", gap=gap)
        shift = _centre([lower] + islands) if x is None else snap(lower.x - x)
        for row in [lower] + islands:
            row.x = snap(row.x - shift)
            block.add_row(row, "pmos")
        for net, value in channel.items():
            block.add_track(net, value)
        for net, value in tracks_below(lower, ["VDDA"], levels=2).items():
            block.add_track(net, value)
        for net, value in tracks_above(islands[0], outputs + ["vbp2"]).items():
            block.add_track(net, value)
        block.equalize(outputs)
        return lower, channel

    def pbias(self):
        """The dump mirror on the left; on the right the PMOS bias row and
        the PMOS cascode diode, whose drain tracks share the dump's channel
        height and run out to the right."""
        block = Block("pbias", (), pad_side={"pbias": "right", "vbp2": "right"})
        lower, channel = self.mirror_rows(block, self.ota.dump, "xcmfb", x=0.0)

        device, w, l, fingers = BIAS["pmos_diode"]
        if fingers != BIAS["to_vbn"][3] or fingers % 2 == 0:
            raise DeviceError("the PMOS bias row pairs two devices of one odd finger count")
        regions = (["pbias", "VDDA"] * ((fingers + 1) // 2))[:fingers + 1]
        tail = (["vbn2", "VDDA"] * ((fingers + 1) // 2))[:fingers + 1]
        regions = regions[:-1] + list(reversed(tail))
        gates = [Gate("pbias", "pmos_diode", "top")] * fingers + [Gate("pbias", "to_vbn", "top")] * fingers
        row = MosRow(device, w, l, regions, gates, snap(lower.x + lower.width + BIAS_SPACE), lower.y)
        device, w, l, _ = BIAS["vbp_diode"]
        diode = MosRow(device, w, l, ["VDDA", "vbp2"], [Gate("vbp2", "vbp_diode", "top")],
                       snap(row.x + row.width + BIAS_SPACE), lower.y)
        block.add_row(row, "pmos")
        block.add_row(diode, "pmos")
        above = tracks_above(row, ["pbias", "vbn2"])
        if above["pbias"] != min(channel.values()) or above["vbn2"] in channel.values():
            raise DeviceError("the bias drain tracks do not fit beside the dump's channel")
        for net, value in above.items():
            block.add_track(net, value)

        # centre the whole block
        rows = [row for row, _ in block.rows]
        shift = _centre(rows)
        for row in rows:
            row.x = snap(row.x - shift)
        return block


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def write_netlist(build, design=None):
    folder = Path(build) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota.spice"
    with open(path, "w") as stream:
        h.netlist(Ota(design).schematic(), stream, fmt="spice")
    check_models(path.read_text(), MODELS, str(path))
    return path


def write_layout(build, design=None):
    build = Path(build)
    for folder in ("mag", "gds", "tcl", "logs", "layout"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    layout = OtaLayout(Ota(design))
    script = layout.build()
    gds = write_gds(script, build, "ota")
    groups = layout.groups()
    write_groups(build / "layout" / "ota.groups.json", "ota", gds,
                 {name: entry["boxes"] for name, entry in groups.items()},
                 {name: entry["net"] for name, entry in groups.items()})
    return script


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.ota")
    parser.add_argument("--build", default="build")
    parser.add_argument("--layout", action="store_true", help="draw the layout too")
    args = parser.parse_args(argv)
    try:
        path = write_netlist(args.build)
        print(f"ota: wrote {path}")
        if args.layout:
            script = write_layout(args.build)
            x1, y1, x2, y2 = script.bbox()
            print(f"ota: drew {x2 - x1:.2f} x {y2 - y1:.2f} um")
    except (NetlistError, LayoutError, DeviceError, ValueError) as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
