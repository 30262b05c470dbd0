# ============================================================================
# clock_layout.py: clock buffer chains drawn in one flat cell
# ============================================================================

from drover import tech
from drover.clocks import FINGER_L, FINGER_W, OUTPUTS, PHASES, SUPPLIES, outputs
from drover.magic import LayoutError, MagicScript, Rect
from drover.primitives.block import write_groups
from drover.primitives.floor import M2_PAD_X, M2_PAD_Y, TRUNK, VIA2, refuse_shorts
from drover.primitives.guard_ring import NWELL_MARGIN, GuardRing
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.inverter import RING_GAP, Inverter
from drover.primitives.mos import STRIPE, DeviceError, snap

R = tech.RULES

# Bands from the bottom up, one phase each, the _n chain on the left. The
# delayed lines leave on the left edge and the others on the top edge.
BANDS = ("PH2D", "PH1D", "PH2", "PH1")
LEFT_EDGE = ("PH2D", "PH1D")

# edge of the cell that each pin must touch
EDGES = {
    "left":   ("ph1d_n", "ph1d_p", "ph2d_n", "ph2d_p"),
    "top":    ("ph1_n", "ph1_p", "ph2_n", "ph2_p"),
    "right":  PHASES,
    "bottom": SUPPLIES,
}

LINE_LEAST = 0.50        # output lines carry the edges of 160 um of gate
STAGE_GAP  = 0.30        # ring to ring along a band; the n-wells merge
BAND_GAP   = RING_GAP    # n ring of a band to the p ring above
LINE       = 0.60        # output lines, met2 in the last stage and met3 out
LINE_SPACE = 0.40        # met3 to met3
PAD_LENGTH = 2.00        # met3 over the last stage's OUT track
CROSSING   = 1.00        # output pad to the line that crosses the _n chain
RAIL       = 1.00        # met2 supply trunks
RAIL_SPACE = 0.50
RAIL_PAD   = 0.90        # met1 of a band's rail under its trunk's via1
EDGE_SPACE = 0.50        # last trunk to the right edge
PIN        = 0.60        # pin box depth from the edge
IMPLANT    = R["nsd.5a"] # the select layers Magic writes reach this far past a tap


def edges_of(pin, bbox):
    x1, y1, x2, y2 = bbox
    touching = {"left": pin.x1 == x1, "bottom": pin.y1 == y1, "right": pin.x2 == x2, "top": pin.y2 == y2}
    return {edge for edge, touches in touching.items() if touches}


def check_pins(pins, bbox):
    """Every port has a pin on its own edge, and there are no others."""
    wrong = []
    for edge, nets in EDGES.items():
        for net in nets:
            if net not in pins:
                wrong.append(f"{net} has no pin")
            elif edge not in edges_of(pins[net], bbox):
                wrong.append(f"{net} is not on the {edge} edge")
    known = {net for nets in EDGES.values() for net in nets}
    wrong += [f"{net} is no port" for net in sorted(set(pins) - known)]
    if wrong:
        raise LayoutError("pins: " + "; ".join(wrong))


def check_lines(script, least=LINE_LEAST):
    """Every met3 shape of an output line is at least least wide."""
    lines = [rect for rect in script.rects if rect.layer == "met3" and rect.net in OUTPUTS]
    missing = sorted(set(OUTPUTS) - {rect.net for rect in lines})
    if missing:
        raise LayoutError(f"no met3 line for {', '.join(missing)}")
    narrowest = min(lines, key=lambda rect: min(rect.width, rect.height))
    width = round(min(narrowest.width, narrowest.height), 3)
    if width < least:
        raise LayoutError(f"{narrowest.net} is {width:g} um wide at ({narrowest.x1:g}, {narrowest.y1:g}), "
                          f"under {least:g} um")


def via2(script, x1, y1, x2, y2):
    """A via2 over the box, with met2 and met3 around it by 0.085 um."""
    margin = R["met2.5"]
    script.rect("via2", snap(x1 + margin), snap(y1 + margin), snap(x2 - margin), snap(y2 - margin))


class Stage:
    """One inverter of a chain, mirrored so IN lies on the right and OUT on
    the left, and moved by (dx, dy)."""

    def __init__(self, output, index, inverter, node_in, node_out, last):
        self.output = output
        self.index = index
        self.nets = {"IN": node_in, "OUT": node_out, "VDDA": "VDDA", "VSSA": "VSSA"}
        self.drawn = inverter.layout(f"{output}_stage{index}")
        self.dx = self.dy = 0.0
        lower, upper = self.drawn.blocks["nmos"], self.drawn.blocks["pmos"]
        self.lower, self.upper = lower, upper
        half = STRIPE / 2
        if last:
            self.widen(lower, upper)

        # unflipped geometry of the nets that leave the stage
        pad = {net: x for net, x, _ in lower.pads}["IN"]
        self.in_strap = (snap(pad - half - 0.04), snap(lower.tracks["IN"] - half),
                         snap(pad + half + 0.04), snap(upper.tracks["IN"] + half))
        self.out_track = (upper.spans["OUT"][0], snap(upper.tracks["OUT"] - half),
                          upper.spans["OUT"][1], snap(upper.tracks["OUT"] + half))
        outer = [ring.outer for ring in self.drawn.rings]
        self.left = min(box[0] for box in outer)
        self.right = max(box[2] for box in outer)

    def widen(self, lower, upper):
        """The OUT tracks and their strap at LINE wide, away from IN."""
        half = STRIPE / 2
        script = self.drawn.script
        low = snap(lower.tracks["OUT"] + half - LINE)
        high = snap(upper.tracks["OUT"] - half + LINE)
        script.rect("met2", lower.spans["OUT"][0], low, lower.spans["OUT"][1], snap(lower.tracks["OUT"] + half), "OUT")
        script.rect("met2", upper.spans["OUT"][0], snap(upper.tracks["OUT"] - half), upper.spans["OUT"][1], high, "OUT")
        right = min(lower.spans["OUT"][1], upper.spans["OUT"][1])
        script.rect("met2", snap(right - LINE), low, right, high, "OUT")

    def place_at(self, left, dy):
        """Ring-outer left edge at left, after the mirror."""
        self.dx = snap(left + self.right)
        self.dy = snap(dy)

    def box(self, x1, y1, x2, y2):
        return (snap(self.dx - x2), snap(y1 + self.dy), snap(self.dx - x1), snap(y2 + self.dy))

    @property
    def outer_right(self):
        return snap(self.dx - self.left)

    def group_boxes(self):
        found = {}
        for part, block in (("nmos", self.lower), ("pmos", self.upper)):
            name = f"{self.output}_stage{self.index}_{part}"
            found[name] = [list(self.box(*box)) for boxes in block.group_boxes().values() for box in boxes]
        return found


class ClockLayout:
    def __init__(self, buffers):
        self.buffers = buffers
        self.script = MagicScript(buffers.name)
        self.chains = {}          # output -> stages from the pin
        self.pins = {}            # net -> Rect
        self.ring_of = {}
        self.bands = []           # (phase, dy, left chain, right chain)
        self.rings = []           # in the cell's coordinates

    # placement ------------------------------------------------------------

    def chain(self, phase, output):
        sizes = self.buffers.stages[output]
        stages, node = [], phase
        for index, (n, p) in enumerate(sizes, start=1):
            last = index == len(sizes)
            drive = output if last else f"{output}_{index}"
            stages.append(Stage(output, index, Inverter(n, p, FINGER_W, FINGER_L), node, drive, last))
            node = drive
        self.chains[output] = stages
        return stages

    def place_bands(self):
        dy = 0.0
        for phase in BANDS:
            n_line, p_line = outputs(phase)
            left, right = self.chain(phase, n_line), self.chain(phase, p_line)
            x = 0.0
            for stage in list(reversed(left)) + list(reversed(right)):
                stage.place_at(x, dy)
                self.script.place(stage.drawn.script, stage.dx, stage.dy, flip_x=True, nets=stage.nets)
                for ring in stage.drawn.rings:
                    self.rings.append(GuardRing(ring.kind, ring.net, *stage.box(ring.x1, ring.y1, ring.x2, ring.y2)))
                for group in stage.group_boxes():
                    self.ring_of[group] = "VSSA" if group.endswith("nmos") else "VDDA"
                x = snap(stage.outer_right + STAGE_GAP)
            self.join_wells(left + right)
            self.bands.append((phase, dy, left, right))
            lower, upper = left[0].drawn.rings
            dy = snap(dy + upper.outer[3] + BAND_GAP - lower.outer[1])

    def join_wells(self, stages):
        """One n-well under every n ring of a band. A stage whose NMOS row
        is the wider one leaves its neighbours' wells closer than nwell.2a."""
        boxes = [stage.box(*stage.drawn.rings[1].outer) for stage in stages]
        margin = NWELL_MARGIN
        self.script.rect("nwell", snap(min(box[0] for box in boxes) - margin), snap(boxes[0][1] - margin),
                         snap(max(box[2] for box in boxes) + margin), snap(boxes[0][3] + margin))

    # wiring ---------------------------------------------------------------

    def join_stages(self, stages):
        """OUT of each stage on its PMOS track, run left in met2 to the IN
        strap of the next."""
        half = STRIPE / 2
        for driver, load in zip(stages, stages[1:]):
            x1, _, _, _ = driver.box(*driver.out_track)
            strap = load.box(*load.in_strap)
            y = snap(driver.out_track[1] + half + driver.dy)
            net = driver.nets["OUT"]
            self.script.rect("met2", strap[0], snap(y - half), snap(x1 + STRIPE), snap(y + half), net)
            self.script.rect("met2", strap[0], snap(strap[3] - half), strap[2], snap(y + half), net)

    def input_via(self, stage, y):
        x1, _, x2, _ = stage.box(*stage.in_strap)
        x = snap((x1 + x2) / 2)
        net = stage.nets["IN"]
        self.script.rect("met2", snap(x - M2_PAD_X / 2), snap(y - M2_PAD_Y / 2), snap(x + M2_PAD_X / 2),
                         snap(y + M2_PAD_Y / 2), net)
        self.script.rect("via2", snap(x - VIA2 / 2), snap(y - VIA2 / 2), snap(x + VIA2 / 2), snap(y + VIA2 / 2))
        return x

    def output_pad(self, stage):
        """met3 along the start of the widened OUT track, with its via2."""
        x1, y1, x2, _ = stage.box(*stage.out_track)
        x2 = min(x2, snap(x1 + PAD_LENGTH))
        y2 = snap(y1 + LINE)
        self.script.rect("met3", x1, y1, x2, y2, stage.nets["OUT"])
        via2(self.script, x1, y1, x2, y2)
        return x1, y1, x2, y2

    def wire(self, net, x1, y1, x2, y2):
        return self.script.rect("met3", snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)), net)

    def route(self):
        for stages in self.chains.values():
            self.join_stages(stages)

        # output pads and the crossing height of each band
        pads, crossing = {}, {}
        for phase, dy, left, right in self.bands:
            for stages in (left, right):
                pads[stages[-1].nets["OUT"]] = self.output_pad(stages[-1])
            crossing[phase] = snap(pads[right[-1].nets["OUT"]][3] + CROSSING)

        # channel for the PH2 lines, left of the PH1 _n line
        top_left = self.bands[BANDS.index("PH1")][2]
        inner = snap(pads[top_left[-1].nets["OUT"]][0] - LINE_SPACE - LINE)
        outer = snap(inner - LINE_SPACE - LINE)
        x_left = min(outer, snap(self.script.bbox()[0] - IMPLANT))
        y_top = self.script.bbox()[3]

        # supply trunks right of the widest band
        x_rails = snap(self.script.bbox()[2] + RAIL_SPACE)
        rails = {"VSSA": x_rails, "VDDA": snap(x_rails + RAIL + RAIL_SPACE)}
        x_right = snap(rails["VDDA"] + RAIL + EDGE_SPACE)
        y_bottom = snap(self.script.bbox()[1] - IMPLANT)

        # lines out
        for phase, dy, left, right in self.bands:
            n_line, p_line = left[-1].nets["OUT"], right[-1].nets["OUT"]
            n_pad, p_pad = pads[n_line], pads[p_line]
            up = crossing[phase]
            if phase in LEFT_EDGE:
                self.wire(n_line, x_left, n_pad[1], n_pad[2], n_pad[3])
                self.wire(p_line, p_pad[0], p_pad[1], snap(p_pad[0] + LINE), snap(up + LINE))
                self.wire(p_line, x_left, up, snap(p_pad[0] + LINE), snap(up + LINE))
                self.pin(n_line, "met3", x_left, n_pad[1], snap(x_left + PIN), n_pad[3])
                self.pin(p_line, "met3", x_left, up, snap(x_left + PIN), snap(up + LINE))
            elif phase == "PH2":
                self.wire(n_line, outer, n_pad[1], n_pad[2], n_pad[3])
                self.wire(n_line, outer, n_pad[1], snap(outer + LINE), y_top)
                self.wire(p_line, p_pad[0], p_pad[1], snap(p_pad[0] + LINE), snap(up + LINE))
                self.wire(p_line, inner, up, snap(p_pad[0] + LINE), snap(up + LINE))
                self.wire(p_line, inner, up, snap(inner + LINE), y_top)
                self.pin(n_line, "met3", outer, snap(y_top - PIN), snap(outer + LINE), y_top)
                self.pin(p_line, "met3", inner, snap(y_top - PIN), snap(inner + LINE), y_top)
            else:
                for line, pad in ((n_line, n_pad), (p_line, p_pad)):
                    self.wire(line, pad[0], pad[1], snap(pad[0] + LINE), y_top)
                    self.pin(line, "met3", pad[0], snap(y_top - PIN), snap(pad[0] + LINE), y_top)

            # phase in from the right edge, through both first stages
            strap = left[0].box(*left[0].in_strap)
            y = snap((strap[1] + strap[3]) / 2)
            x = self.input_via(left[0], y)
            self.input_via(right[0], y)
            self.wire(phase, snap(x - M2_PAD_X / 2), snap(y - TRUNK / 2), x_right, snap(y + TRUNK / 2))
            self.pin(phase, "met3", snap(x_right - PIN), snap(y - TRUNK / 2), x_right, snap(y + TRUNK / 2))

        self.supplies(rails, y_bottom)
        self.bbox = (x_left, y_bottom, x_right, y_top)

    def supplies(self, rails, y_bottom):
        """Rails along each band's ring sides, met2 trunks at the right and
        met3 pins at the bottom."""
        tops = []
        for phase, dy, left, right in self.bands:
            lower, upper = left[0].drawn.rings
            edges = {"VSSA": snap(lower.outer[1] + dy), "VDDA": snap(upper.outer[3] + dy)}
            for net, edge in edges.items():
                x2 = snap(rails[net] + RAIL)
                if net == "VSSA":
                    y1, y2, pad = edge, snap(edge + RING_WIDTH), (edge, snap(edge + RAIL_PAD))
                else:
                    y1, y2, pad = snap(edge - RING_WIDTH), edge, (snap(edge - RAIL_PAD), edge)
                self.script.rect("met1", 0.0, y1, x2, y2, net)
                self.script.rect("met1", rails[net], pad[0], x2, pad[1], net)
                margin = R["via.5a"]
                self.script.rect("via1", snap(rails[net] + margin), snap(pad[0] + margin), snap(x2 - margin),
                                 snap(pad[1] - margin))
            tops.append(edges["VDDA"])
        for net, x in rails.items():
            self.script.rect("met2", x, y_bottom, snap(x + RAIL), max(tops), net)
            self.script.rect("met3", x, y_bottom, snap(x + RAIL), snap(y_bottom + RAIL), net)
            via2(self.script, x, y_bottom, snap(x + RAIL), snap(y_bottom + RAIL))
            self.pin(net, "met3", x, y_bottom, snap(x + RAIL), snap(y_bottom + PIN))

    def pin(self, net, layer, x1, y1, x2, y2):
        self.pins[net] = Rect(layer, snap(x1), snap(y1), snap(x2), snap(y2), net)
        self.script.label(net, layer, snap(x1), snap(y1), snap(x2), snap(y2))

    # outline and checks ---------------------------------------------------

    def move_to_origin(self):
        """Put the lower-left corner of the cell at (0, 0)."""
        dx, dy = -self.bbox[0], -self.bbox[1]
        moved = MagicScript(self.script.cell)
        moved.place(self.script, dx, dy)
        for label in self.script.labels:
            box = label.rect
            moved.label(label.text, label.layer, snap(box.x1 + dx), snap(box.y1 + dy), snap(box.x2 + dx),
                        snap(box.y2 + dy), port=bool(label.port))
        self.script = moved
        self.pins = {net: Rect(pin.layer, snap(pin.x1 + dx), snap(pin.y1 + dy), snap(pin.x2 + dx),
                               snap(pin.y2 + dy), net) for net, pin in self.pins.items()}
        self.rings = [GuardRing(ring.kind, ring.net, snap(ring.x1 + dx), snap(ring.y1 + dy), snap(ring.x2 + dx),
                                snap(ring.y2 + dy)) for ring in self.rings]
        for stages in self.chains.values():
            for stage in stages:
                stage.dx, stage.dy = snap(stage.dx + dx), snap(stage.dy + dy)
        x1, y1, x2, y2 = self.bbox
        self.bbox = (0.0, 0.0, snap(x2 - x1), snap(y2 - y1))

    def build(self):
        self.place_bands()
        self.route()
        self.move_to_origin()
        if self.script.bbox() != self.bbox:
            raise LayoutError(f"{self.script.cell}: shapes reach {self.script.bbox()} past the edges {self.bbox}")
        check_pins(self.pins, self.bbox)
        check_lines(self.script)
        refuse_shorts(self.script, self.script.cell)
        return self.script, self, dict(self.ring_of)

    @property
    def size(self):
        x1, y1, x2, y2 = self.bbox
        return snap(x2 - x1), snap(y2 - y1)

    def group_boxes(self):
        found = {}
        for stages in self.chains.values():
            for stage in stages:
                found.update(stage.group_boxes())
        return found

    def write_groups(self, path, gds, ring_of):
        write_groups(path, self.script.cell, gds, self.group_boxes(), ring_of)
