# ============================================================================
# integrator.py: first integrator, schematic and flat layout
# ============================================================================

import argparse
import sys
from pathlib import Path

import hdl21 as h

from drover import caparray, tech
from drover.clocks import ClockBuffers
from drover.magic import LayoutError, MagicScript, Rect, write_gds
from drover.netlist import NetlistError, check_models
from drover.ota import MODELS as OTA_MODELS
from drover.ota import Ota, OtaLayout
from drover.primitives import route
from drover.primitives.block import write_groups
from drover.primitives.cmos_switch import TOP_PLATE
from drover.primitives.floor import TRUNK, refuse_shorts
from drover.primitives.gates import Gate2
from drover.primitives.mos import DeviceError, model_name, snap
from drover.switch_column import PORTS as ELEMENT_PORTS
from drover.switch_column import (COLUMN_PITCH, SELECT_GATE, SELECT_INVERTER, ElementColumn, add_element,
                                  element_devices)

ELEMENTS = caparray.ELEMENTS
PORTS = (("VDDA", "VSSA", "INP", "INN", "VREFP", "VREFN", "VCM", "IBIAS", "PH1", "PH1D", "PH2", "PH2D")
         + tuple(f"D{i}" for i in range(ELEMENTS)) + ("OUTP", "OUTN", "SUMP", "SUMN"))

MODELS = OTA_MODELS | caparray.MODELS | {model_name(device) for device in ("nfet_01v8", "pfet_01v8",
                                                                             "nfet_01v8_lvt", "pfet_01v8_lvt")}

class Integrator:
    def __init__(self, name="integrator"):
        self.name = name
        self.caps = caparray.build_array()
        self.ota = Ota()
        self.clocks = ClockBuffers()
        w, l = SELECT_GATE
        self.nand = Gate2("select_nand", "nand", w, l)
        self.nor = Gate2("select_nor", "nor", w, l)

    def schematic(self):
        module = h.Module(name=self.name)
        for port in PORTS:
            setattr(module, port, h.Port())
        p = {port: getattr(module, port) for port in PORTS}

        def signal(name):
            return module.add(h.Signal(name=name))

        # clock buffers: _n lines for NMOS gates, _p lines for PMOS gates
        phases = {name: signal(name) for name in self.clocks.ports if name not in p}
        module.clocks = self.clocks.schematic()(**{name: p.get(name, phases.get(name))
                                                   for name in self.clocks.ports})
        ph = phases

        # capacitor array and OTA
        top = {"P": signal("topp"), "N": signal("topn")}
        bottom = {side: [signal(f"b{side.lower()}{i}") for i in range(ELEMENTS)] for side in "PN"}
        plates = {f"B{side}{i}": bottom[side][i] for side in "PN" for i in range(ELEMENTS)}
        module.caps = self.caps.schematic()(**plates, TOPP=top["P"], TOPN=top["N"], SUMP=p["SUMP"],
                                            SUMN=p["SUMN"], OUTP=p["OUTP"], OUTN=p["OUTN"], VSSA=p["VSSA"])
        module.ota = self.ota.schematic()(SUMP=p["SUMP"], SUMN=p["SUMN"], OUTP=p["OUTP"], OUTN=p["OUTN"],
                                          VCM=p["VCM"], IBIAS=p["IBIAS"], VDDA=p["VDDA"], VSSA=p["VSSA"])

        # switches
        top_plate = TOP_PLATE.schematic()
        rails = {"VDDA": p["VDDA"], "VSSA": p["VSSA"]}
        for side, summing in (("P", p["SUMP"]), ("N", p["SUMN"])):
            s = side.lower()
            module.add(top_plate(a=top[side], b=p["VCM"], on=ph["ph1_n"], on_b=ph["ph1_p"], **rails),
                       name=f"top_{s}1")
            module.add(top_plate(a=top[side], b=summing, on=ph["ph2_n"], on_b=ph["ph2_p"], **rails),
                       name=f"top_{s}2")

        # one element column per DAC element
        devices = element_devices(self.nand, self.nor)
        for i in range(ELEMENTS):
            nets = {port: p[port] if port in p else ph.get(port) for port in ELEMENT_PORTS}
            nets.update({"BP": bottom["P"][i], "BN": bottom["N"][i], "D": p[f"D{i}"]})
            add_element(module, nets, devices, i)
        return module


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

# The array keeps its own frame; everything else is placed around it.
# TOPP and TOPN leave the array upward on the met4 lines of the two gaps
# beside the seam, carried to met5 above the last Cf row, so each top-plate
# net passes only its own side's units on the way out.
TOP_EXIT     = {"topp": 7, "topn": 8}             # array gap of each riser
OTA_GAP      = 7.0                                 # array right edge to the OTA's left edge
SWITCH_X     = 90.5                                # left of the top-plate switch stack, local 0
SWITCH_Y     = 118.5
SWITCH_PITCH = 10.6                                # n-wells 1.49 um apart
STACK        = ("top_n2", "top_p2", "top_n1", "top_p1")   # bottom to top
CLOCK_WIDTH  = 0.5
CLOCK_PITCH  = 0.8
BAND_Y       = 113.8                               # lowest clock line over the array
CLOCK_TOP    = -5.0                                # top edge of the clock buffers
CLOCK_CLEARANCE = 1.5                              # phase-line channel or lanes to the buffers
JOG_FIRST    = 0.6
FANOUT_FIRST = 1.0                                 # array bottom to the first bottom-plate track
FANOUT_PITCH = 0.8
FANOUT_WIDTH = 0.5
LANE_FIRST   = 1.2                                 # row end to the first met4 lane
LANE_PITCH   = 1.4
SUPPLY_DROP  = 2.0                                 # buffers' bottom to the supply runs
SUPPLY_PITCH = 1.6
ROW_CLOCKS   = ("ph1d_n", "ph1d_p", "ph2d_n", "ph2d_p")
FANOUT_DEPTH = FANOUT_FIRST + 2 * ELEMENTS * FANOUT_PITCH + 1.2   # array bottom to the row top

# Top-plate phase lines: the left ones drive the n gates, the right ones
# the p gates. Each line of the band ends further left the lower it runs,
# so no line crosses another.
BAND  = ("ph1_n", "ph2_n", "ph2_p", "ph1_p")
LEFT  = {"ph1_n": -3.5, "ph2_n": -2.5}              # vertical x, switch local
RIGHT = {"ph2_p": 22.3, "ph1_p": 23.3}
PAD_RISE = tech.RULES["licon.1"] / 2                 # gate-bar contact to its pad centre
VCM_EXIT   = 2.0                                   # VCM's met4 pin stub, left of its drop to the OTA
PIN_LENGTH = 1.0                                   # label of a pin along its stub, from the edge
PHASE_VIA  = 1.2                                   # buffers' edge to the via of a phase pin's metal2 stub
PHASE_PIN  = 0.3                                   # width of a phase pin's metal2 stub
LANDING = {"topp": 2.0, "topn": 13.6, "SUMP": 7.8, "SUMN": 18.8, "VCM": 18.8}   # switch local x


class IntegratorLayout:
    """The integrator in one flat cell. Shapes of each block are copied
    into one script at their place; wires and vias join them."""

    def __init__(self, integrator):
        self.integrator = integrator
        self.script = MagicScript(integrator.name)
        self.groups = {}

    # blocks ---------------------------------------------------------------

    def place_array(self):
        array = self.integrator.caps
        drawn = array.layout()
        nets = {f"B{side}{i}": f"b{side.lower()}{i}" for side in "PN" for i in range(ELEMENTS)}
        nets.update({"TOPP": "topp", "TOPN": "topn"})
        self.script.place(drawn, nets=nets)
        self.array = array
        self.array_labels = {label.text: label.rect for label in drawn.labels}
        self.array_box = drawn.bbox()

    def place_ota(self):
        layout = OtaLayout(self.integrator.ota)
        drawn = layout.build()
        x1, _, _, _ = drawn.bbox()
        self.ota_dx = snap(self.array_box[2] + OTA_GAP - x1)
        self.ota_dy = 0.0
        self.script.place(drawn, self.ota_dx, self.ota_dy)
        box = drawn.bbox()
        self.ota_box = (snap(box[0] + self.ota_dx), snap(box[1] + self.ota_dy), snap(box[2] + self.ota_dx),
                        snap(box[3] + self.ota_dy))
        self.ota_pins = {label.text: label.rect for label in drawn.labels}
        self.ota_trunks = {}
        for shape in drawn.rects:
            if shape.layer == "met3" and shape.net in layout.floor.trunks:
                self.ota_trunks[shape.net] = (snap(shape.x1 + self.ota_dx), snap(shape.y1 + self.ota_dy),
                                              snap(shape.x2 + self.ota_dx), snap(shape.y2 + self.ota_dy))
        for name, entry in layout.groups().items():
            boxes = [[snap(b[0] + self.ota_dx), snap(b[1] + self.ota_dy), snap(b[2] + self.ota_dx),
                      snap(b[3] + self.ota_dy)] for b in entry["boxes"]]
            self.groups[f"ota_{name}"] = {"net": entry["net"], "boxes": boxes}

    def ota_pin(self, name):
        box = self.ota_pins[name]
        return snap((box.x1 + box.x2) / 2 + self.ota_dx), snap((box.y1 + box.y2) / 2 + self.ota_dy)

    def place_switches(self):
        """The four top-plate switches stacked over the array."""
        self.switches = {}
        nets = {
            "top_p1": {"a": "topp", "b": "VCM", "on": "ph1_n", "on_b": "ph1_p"},
            "top_p2": {"a": "topp", "b": "SUMP", "on": "ph2_n", "on_b": "ph2_p"},
            "top_n1": {"a": "topn", "b": "VCM", "on": "ph1_n", "on_b": "ph1_p"},
            "top_n2": {"a": "topn", "b": "SUMN", "on": "ph2_n", "on_b": "ph2_p"},
        }
        for level, name in enumerate(STACK):
            mapping = nets[name] | {"VDDA": "VDDA", "VSSA": "VSSA"}
            drawn, layout, ring_of = TOP_PLATE.layout(name, nets=mapping, labelled=())
            dx, dy = SWITCH_X, snap(SWITCH_Y + level * SWITCH_PITCH)
            self.script.place(drawn, dx, dy)
            first, second = layout.blocks
            self.switches[name] = {
                "x": dx, "y": dy,
                "a": snap(first.tracks[mapping["a"]] + dy), "b": snap(first.tracks[mapping["b"]] + dy),
                "on": [(snap(x + dx), snap(y + PAD_RISE + dy)) for _, x, y in first.pads][0],
                "on_b": [(snap(x + dx), snap(y + PAD_RISE + dy)) for _, x, y in second.pads][0],
                "rings": [tuple(snap(v + (dx if i % 2 == 0 else dy)) for i, v in enumerate(ring.outer))
                          for ring in layout.rings],
            }
            for group, boxes in layout.group_boxes().items():
                moved = [[snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy)] for b in boxes]
                self.groups[f"{name}_{group}"] = {"net": ring_of[group], "boxes": moved}

    # nets over the array ----------------------------------------------------

    def risers(self):
        """topp and topn up out of the array and onto their switches."""
        array = self.array
        top_bus = array.origin(0, array.ring_rows - 2)[1] + 6.5 + 2.0     # top of the last Cf row's N bus
        via_y = snap(top_bus + 1.6 + route.PAD["met5"] / 2)
        half = tech.CONTACT["via4"] / 2
        self.riser_x = {}
        self.riser_top = {}
        segments = array.bus_segments()
        for net, gap in TOP_EXIT.items():
            x = array.gap_x(gap)
            # the riser starts on the top bus of the highest row it crosses
            row = max(r for (r, index), pieces in segments.items()
                      if any(name == net.upper() and x1 < x < x2 for name, x1, x2 in pieces))
            start = snap(array.origin(0, row + 1)[1] + (2.5 if array.bus_index(net.upper()) == 0 else 7.5))
            self.script.rect("via4", snap(x - half), snap(start - half), snap(x + half), snap(start + half), net)
            self.script.rect("met4", snap(x - half), snap(start - half), snap(x + half), snap(via_y + half), net)
            route.stack(self.script, x, via_y, "met4", "met5", net)
            if abs(x - (SWITCH_X + LANDING[net])) > 1e-6:
                raise DeviceError(f"{net} riser at {x} misses its landing on the switches")
            lands = [self.switches[name]["a"] for name in STACK if self.switch_net(name, "a") == net]
            for y in lands:
                route.stack(self.script, x, y, "met2", "met5", net)
            route.wire(self.script, "met5", x, via_y, x, max(lands), route.WIDTH["met5"], net)
            self.riser_x[net] = x
            self.riser_top[net] = max(lands)

    def switch_net(self, name, port):
        side = "topp" if "_p" in name else "topn"
        if port == "a":
            return side
        phase = name[-1]
        if phase == "1":
            return "VCM"
        return "SUMP" if side == "topp" else "SUMN"

    def summing(self):
        """SUMP over the top to its switch and the OTA, SUMN straight across."""
        array = self.array
        width = route.WIDTH["met5"]
        straps = {}
        for index, net in enumerate(array.summing):
            column = 0 if index == 0 else array.ring_columns - 1
            x, _ = array.origin(column, 0)
            top = array.origin(0, array.ring_rows - 2)[1] + (1.5 if array.bus_index(net) == 0 else 6.5) + 2.0
            straps[net] = (snap(x + (array.unit - 6.0) / 2), snap(x + (array.unit + 6.0) / 2), top)

        # SUMP: up the left strap, over the switches, down onto the OTA
        x1, x2, top = straps["SUMP"]
        stack_top = self.switches[STACK[-1]]["rings"][1][3]
        over = snap(stack_top + 3.0)
        pad_x, pad_y = self.ota_pin("SUMP")
        self.script.rect("met5", x1, snap(top - 1.0), x2, snap(over + width / 2), "SUMP")
        self.sump_strap = (x1, x2)
        route.path(self.script, "met5", [(snap((x1 + x2) / 2), over), (pad_x, over), (pad_x, pad_y)], width, "SUMP")
        route.stack(self.script, pad_x, pad_y, "met1", "met5", "SUMP")
        drop = snap(SWITCH_X + LANDING["SUMP"])
        land = self.switches["top_p2"]["b"]
        route.stack(self.script, drop, land, "met2", "met5", "SUMP")
        route.wire(self.script, "met5", drop, land, drop, over, width, "SUMP")
        self.over = over

        # SUMN: across to the OTA, and up its strap to its switch
        x1, x2, top = straps["SUMN"]
        pad_x, pad_y = self.ota_pin("SUMN")
        centre = snap((x1 + x2) / 2)
        route.wire(self.script, "met5", centre, pad_y, pad_x, pad_y, width, "SUMN")
        route.stack(self.script, pad_x, pad_y, "met1", "met5", "SUMN")
        land = self.switches["top_n2"]["b"]
        x = snap(SWITCH_X + LANDING["SUMN"])
        self.script.rect("met5", x1, snap(top - 1.0), x2, snap(land + width / 2), "SUMN")
        route.wire(self.script, "met5", x, land, centre, land, width, "SUMN")
        route.stack(self.script, x, land, "met2", "met5", "SUMN")
        self.sumn_y = pad_y

    def common_mode(self):
        """VCM from the OTA's VCM stub to both PH1 switches."""
        x = snap(SWITCH_X + LANDING["VCM"])
        lands = [self.switches[name]["b"] for name in ("top_n1", "top_p1")]
        for y in lands:
            route.stack(self.script, x, y, "met2", "met4", "VCM")
        route.wire(self.script, "met4", x, min(lands), x, max(lands), 0.5, "VCM")
        stub_x, stub_y = self.ota_pin("VCM")
        route.path(self.script, "met4", [(x, max(lands)), (stub_x, max(lands)), (stub_x, stub_y)], 0.5, "VCM")
        route.stack(self.script, stub_x, stub_y, "met3", "met4", "VCM")
        self.vcm_exit = (snap(stub_x - VCM_EXIT), max(lands))

    def outputs(self):
        """OUTP and OUTN from the array's bottom buses over to the OTA's
        output trunks, in met5."""
        width = route.WIDTH["met5"]
        buses = {net: self.array.bottom_bus(index) for index, net in enumerate(self.array.bottom_buses)}
        ends = {net: self.array.bottom_bus_span(net)[1] for net in buses}
        for net, x, level in (("OUTP", snap(ends["OUTP"] - 3.0), 8.0), ("OUTN", snap(ends["OUTN"] - 3.0), None)):
            y1, y2 = buses[net]
            y = snap((y1 + y2) / 2)
            route.stack(self.script, x, y, "met3", "met5", net)
            trunk = self.ota_trunks[net]
            tx, ty = snap((trunk[0] + trunk[2]) / 2), snap(trunk[1] + 0.7)
            run = y if level is None else level
            route.path(self.script, "met5", [(x, y), (x, run), (tx, run), (tx, ty)], width, net)
            route.stack(self.script, tx, ty, "met3", "met5", net)

    def phase_lines(self, sources):
        """The four top-plate phase lines: up the channel beside the array
        from sources (net -> (x, y) where each leaves the buffers), left
        along the band over the array, and up beside the switches to their
        gate pads. A grounded met4 ribbon covers the band, where the risers
        and the SUMN strap pass over it in met5, and the right-hand lines
        where SUMN crosses them."""
        width, pitch = CLOCK_WIDTH, CLOCK_PITCH
        channel = self.channel_x(0)
        for index, net in enumerate(BAND):
            x = self.channel_x(index)
            y = snap(BAND_Y + index * pitch)
            local = LEFT.get(net, RIGHT.get(net))
            column = snap(SWITCH_X + local)
            start = sources[net]
            pads = [self.switches[name]["on" if net.endswith("_n") else "on_b"] for name in STACK
                    if self.switch_phase(name, net)]
            route.path(self.script, "met3", [(x, start), (x, y), (column, y),
                                              (column, max(py for _, py in pads))], width, net)
            for pad_x, pad_y in pads:
                route.wire(self.script, "met3", column, pad_y, pad_x, pad_y, width, net)
                route.stack(self.script, pad_x, pad_y, "met1", "met3", net)
            self.script.label(net, "met3", snap(x - width / 2), snap(y - width / 2), snap(x + width / 2),
                              snap(y + width / 2), port=False)

        # ribbon over the band, tied to the array's top ring
        low = snap(BAND_Y - width / 2 - 0.2)
        high = snap(BAND_Y + (len(BAND) - 1) * pitch + width / 2 + 0.2)
        left = snap(SWITCH_X + min(LEFT.values()) - 0.6)
        right = snap(channel + (len(BAND) - 1) * pitch + width / 2 + 0.3)
        self.script.rect("met4", left, low, right, high, "VSSA")
        ring_top = self.array.origin(0, self.array.ring_rows - 1)[1] + self.array.unit - 0.3
        tie = snap(self.array.gap_x(12) + 6.0)
        self.script.rect("met4", tie, snap(ring_top - 1.0), snap(tie + 1.0), low, "VSSA")

        # guard under SUMN where it crosses the right-hand lines
        land = self.switches["top_n2"]["b"]
        xs = [snap(SWITCH_X + x) for x in RIGHT.values()]
        self.script.rect("met4", snap(min(xs) - 0.6), low, snap(max(xs) + 0.6), snap(land + 1.4), "VSSA")

        # guard under SUMN where it crosses the channel
        ring_x = self.array.origin(self.array.ring_columns - 1, 0)[0] + self.array.unit - 0.3
        self.script.rect("met4", snap(ring_x - 1.0), snap(self.sumn_y - 1.6), right, snap(self.sumn_y + 1.6), "VSSA")

    def channel_x(self, index):
        first = snap(self.array_box[2] + tech.MIM_FOREIGN_MET3 + 0.2 + CLOCK_WIDTH / 2)
        return snap(first + index * CLOCK_PITCH)

    def switch_phase(self, name, net):
        phase = "ph" + name[-1]
        return net.startswith(phase)

    def place_clocks(self):
        """The clock buffers right of the phase-line channel, under the OTA."""
        drawn, layout, ring_of = self.integrator.clocks.layout()
        x1, _, _, y2 = drawn.bbox()
        left = max(self.channel_x(len(BAND) - 1) + CLOCK_WIDTH / 2 + CLOCK_CLEARANCE,
                   self.row_right + LANE_FIRST + 5 * LANE_PITCH + CLOCK_CLEARANCE)
        self.clock_dx = snap(left - x1)
        self.clock_dy = snap(CLOCK_TOP - y2)
        self.script.place(drawn, self.clock_dx, self.clock_dy)
        self.clock_pins = {net: Rect(box.layer, snap(box.x1 + self.clock_dx), snap(box.y1 + self.clock_dy),
                                     snap(box.x2 + self.clock_dx), snap(box.y2 + self.clock_dy), net)
                           for net, box in layout.pins.items()}
        for group, boxes in layout.group_boxes().items():
            moved = [[snap(b[0] + self.clock_dx), snap(b[1] + self.clock_dy), snap(b[2] + self.clock_dx),
                      snap(b[3] + self.clock_dy)] for b in boxes]
            self.groups[f"clocks_{group}"] = {"net": ring_of[group], "boxes": moved}

    def clock_jogs(self):
        """Each top-edge output up to its own height, across in met4 to its
        channel line, which starts there."""
        starts = {}
        for index, net in enumerate(BAND):
            pin = self.clock_pins[net]
            x = snap((pin.x1 + pin.x2) / 2)
            y = snap(CLOCK_TOP + JOG_FIRST + index * CLOCK_PITCH)
            channel = self.channel_x(index)
            route.wire(self.script, "met3", x, pin.y2 - 0.3, x, y, CLOCK_WIDTH, net)
            route.stack(self.script, x, y, "met3", "met4", net)
            route.wire(self.script, "met4", x, y, channel, y, CLOCK_WIDTH, net)
            route.stack(self.script, channel, y, "met3", "met4", net)
            starts[net] = y
        return starts

    def switch_supplies(self):
        """VSSA down the switches' p rings to the ribbon, VDDA down their
        n rings and over to the OTA's VDDA trunk."""
        half = tech.CONTACT["via1"] / 2
        for net, ring_index in (("VSSA", 0), ("VDDA", 1)):
            xs = []
            ys = []
            for name in STACK:
                ring = self.switches[name]["rings"][ring_index]
                x = snap(ring[0] + 0.145) if net == "VSSA" else snap(ring[2] - 0.145)
                y = snap((ring[1] + ring[3]) / 2)
                self.script.rect("via1", snap(x - half), snap(y - half), snap(x + half), snap(y + half))
                self.script.rect("met1", snap(x - 0.145), snap(y - 0.16), snap(x + 0.145), snap(y + 0.16), net)
                xs.append(x)
                ys.append(y)
            x = xs[0]
            if net == "VSSA":
                end = snap(BAND_Y + 2 * CLOCK_PITCH + 0.2)
                route.wire(self.script, "met2", x, end, x, snap(max(ys) + 0.05), 0.26, net)
                route.stack(self.script, x, end, "met2", "met4", net)
            else:
                end = snap(self.switches[STACK[-1]]["rings"][1][3] + 1.2)
                route.wire(self.script, "met2", x, snap(min(ys) - 0.05), x, end, 0.26, net)
                route.stack(self.script, x, end, "met2", "met3", net)
                trunk = self.ota_trunks["VDDA"]
                tx = snap((trunk[0] + trunk[2]) / 2)
                route.path(self.script, "met3", [(x, end), (tx, end), (tx, trunk[3] - 0.3)], 0.42, net)
                self.vdda_corner = (tx, end)

    # switch row -------------------------------------------------------------

    def place_row(self):
        """Fifteen element columns abutted under the array, the row's top
        edge FANOUT_DEPTH below it, centred on the array."""
        drawn, layout, ring_of = ElementColumn().layout("element_column")
        x1, y1, x2, y2 = drawn.bbox()
        pitch = COLUMN_PITCH
        width = pitch * ELEMENTS
        centre = (self.array_box[0] + self.array_box[2]) / 2
        left = snap(centre - width / 2)
        self.row_dy = snap(-FANOUT_DEPTH - y2)
        self.row_left = left
        self.row_pins = {}
        self.row_buses = {net: (snap(a + self.row_dy), snap(b + self.row_dy)) for net, (a, b) in layout.buses.items()}
        for i in range(ELEMENTS):
            dx = snap(left + i * pitch)
            nets = {"BP": f"bp{i}", "BN": f"bn{i}", "D": f"D{i}"}
            nets.update({net: f"{net}{i}" for net in ("hi_b", "lo", "hi", "lo_b")})
            self.script.place(drawn, dx, self.row_dy, nets=nets)
            for net, box in layout.pins.items():
                name = nets.get(net, net)
                if name in nets.values():
                    self.row_pins[name] = Rect(box.layer, snap(box.x1 + dx), snap(box.y1 + self.row_dy),
                                               snap(box.x2 + dx), snap(box.y2 + self.row_dy), name)
            for group, boxes in layout.group_boxes().items():
                moved = [[snap(b[0] + dx), snap(b[1] + self.row_dy), snap(b[2] + dx), snap(b[3] + self.row_dy)]
                         for b in boxes]
                self.groups[f"column{i}_{group}"] = {"net": ring_of[group], "boxes": moved}
        self.row_right = snap(left + width)

    def fanout(self):
        """Each bottom plate down from the array in met2, across in met3
        on a track of its own and down onto its column in met4."""
        order = sorted((label.x1, net) for net, label in self.array_labels.items() if net[:2] in ("BP", "BN"))
        for index, (_, port) in enumerate(order):
            net = port.lower()
            top = self.array_labels[port]
            pin = self.row_pins[net]
            x_top = snap((top.x1 + top.x2) / 2)
            x_row = snap((pin.x1 + pin.x2) / 2)
            y = snap(-FANOUT_FIRST - index * FANOUT_PITCH)
            route.wire(self.script, "met2", x_top, top.y1 + 0.2, x_top, y, 0.4, net)
            route.stack(self.script, x_top, y, "met2", "met3", net)
            route.wire(self.script, "met3", x_top, y, x_row, y, FANOUT_WIDTH, net)
            route.stack(self.script, x_row, y, "met3", "met4", net)
            land = snap(pin.y2 + 0.6)
            route.wire(self.script, "met4", x_row, y, x_row, land, FANOUT_WIDTH, net)
            route.stack(self.script, x_row, land, "met2", "met4", net)
            route.wire(self.script, "met2", x_row, snap(pin.y2 - 0.2), x_row, land, 0.28, net)
            self.script.label(net, "met2", snap(x_top - 0.2), snap(top.y1 - 0.6), snap(x_top + 0.2),
                              snap(top.y1 - 0.2), port=False)

    def row_clocks(self):
        """The delayed phase lines from the buffers' left edge onto the
        row's clock buses, each down a met4 lane of its own."""
        lanes = {}
        for index, net in enumerate(ROW_CLOCKS + ("VSSA", "VDDA")):
            lanes[net] = snap(self.row_right + LANE_FIRST + index * LANE_PITCH)
        for net in ROW_CLOCKS:
            y1, y2 = self.row_buses[net]
            bus_y = snap((y1 + y2) / 2)
            pin = self.clock_pins[net]
            pin_y = snap((pin.y1 + pin.y2) / 2)
            x = lanes[net]
            route.wire(self.script, "met3", snap(self.row_right - 0.3), bus_y, x, bus_y, CLOCK_WIDTH, net)
            route.stack(self.script, x, bus_y, "met3", "met4", net)
            route.wire(self.script, "met4", x, bus_y, x, pin_y, CLOCK_WIDTH, net)
            route.stack(self.script, x, pin_y, "met3", "met4", net)
            route.wire(self.script, "met3", x, pin_y, snap(pin.x1 + 0.3), pin_y, CLOCK_WIDTH, net)
            self.script.label(net, "met4", snap(x - 0.25), snap(min(bus_y, pin_y) + 0.3), snap(x + 0.25),
                              snap(min(bus_y, pin_y) + 0.8), port=False)
        self.lanes = lanes

    def supplies(self):
        """Row, buffers, OTA, array and switches on one VSSA and one VDDA."""
        bottom = min(box.y1 for box in self.clock_pins.values()) - SUPPLY_DROP
        for index, net in enumerate(("VSSA", "VDDA")):
            y1, y2 = self.row_buses[net]
            bus_y = snap((y1 + y2) / 2)
            pin = self.clock_pins[net]
            pin_x = snap((pin.x1 + pin.x2) / 2)
            pin_y = snap((pin.y1 + pin.y2) / 2)
            low = snap(bottom - index * SUPPLY_PITCH)
            x = self.lanes[net]
            route.wire(self.script, "met3", snap(self.row_right - 0.3), bus_y, x, bus_y, 0.8, net)
            route.stack(self.script, x, bus_y, "met3", "met4", net)
            route.path(self.script, "met4", [(x, bus_y), (x, low), (pin_x, low), (pin_x, pin_y)], 0.8, net)
            route.stack(self.script, pin_x, pin_y, "met3", "met4", net)

        # OTA VSSA trunk down to the buffers
        trunk = self.ota_trunks["VSSA"]
        pin = self.clock_pins["VSSA"]
        pin_x = snap((pin.x1 + pin.x2) / 2)
        tx = snap((trunk[0] + trunk[2]) / 2)
        low = snap(bottom - 2 * SUPPLY_PITCH)
        self.vssa_corner = (tx, low)
        route.path(self.script, "met3", [(tx, snap(trunk[1] + 0.3)), (tx, low), (pin_x, low),
                                          (pin_x, snap(pin.y1 + 0.2))], 0.8, "VSSA")

        # buffers' VDDA round the OTA's right side to the switches' VDDA
        pin = self.clock_pins["VDDA"]
        pin_x = snap((pin.x1 + pin.x2) / 2)
        far = snap(self.ota_box[2] + 3.0)
        low = snap(bottom - SUPPLY_PITCH)
        x, y = self.vdda_corner
        route.path(self.script, "met4", [(pin_x, low), (far, low), (far, y), (x, y)], 0.8, "VDDA")
        route.stack(self.script, x, y, "met3", "met4", "VDDA")
        self.vdda_edge = (far, (low, y))

        # array's VSSA down its left side to the row's VSSA bus
        band = self.array_labels["VSSA"]
        y = snap((band.y1 + band.y2) / 2)
        x = snap(min(self.row_left, self.array_box[0]) - 2.5)
        y1, y2 = self.row_buses["VSSA"]
        bus_y = snap((y1 + y2) / 2)
        route.wire(self.script, "met3", x, y, snap(band.x1 + 0.3), y, 0.8, "VSSA")
        route.stack(self.script, x, y, "met3", "met4", "VSSA")
        route.wire(self.script, "met4", x, y, x, bus_y, 0.8, "VSSA")
        route.stack(self.script, x, bus_y, "met3", "met4", "VSSA")
        route.wire(self.script, "met3", x, bus_y, snap(self.row_left + 0.3), bus_y, 0.8, "VSSA")

    def pin_stubs(self):
        """Every pin brought to the cell's edge on its metal, so a router
        reaches it in the abstract: the row's inputs and references left
        in metal3, the phases right in metal2, IBIAS right and VSSA down
        in metal3, OUTP and OUTN up their trunks in metal3, VCM up in
        metal4 from its run to the switches, SUMN right in metal5 past the
        OTA's input pad; VDDA is the metal4 run along the right edge, SUMP
        the metal5 strap to the top edge, and D0 to D14 reach the bottom
        edge in their columns. Nothing moves the cell's edges. Returns each
        pin's label box (layer, x1, y1, x2, y2) at the edge."""
        x_left, y_bottom, x_right, y_top = self.script.bbox()
        pins = {}

        for port in ("INP", "INN", "VREFP", "VREFN"):
            y1, y2 = self.row_buses[port]
            self.script.rect("met3", x_left, y1, snap(self.row_left + 0.3), y2, port)
            pins[port] = ("met3", x_left, y1, snap(x_left + PIN_LENGTH), y2)

        for port in ("PH1", "PH1D", "PH2", "PH2D"):
            box = self.clock_pins[port]
            y = snap((box.y1 + box.y2) / 2)
            x = snap(box.x2 + PHASE_VIA)
            self.script.rect("met3", snap(box.x2 - 0.3), box.y1, snap(x + route.PAD["met3"] / 2), box.y2, port)
            route.stack(self.script, x, y, "met2", "met3", port)
            half = PHASE_PIN / 2
            self.script.rect("met2", x, snap(y - half), x_right, snap(y + half), port)
            pins[port] = ("met2", snap(x_right - PIN_LENGTH), snap(y - half), x_right, snap(y + half))

        trunk = self.ota_trunks["IBIAS"]
        self.script.rect("met3", trunk[0], trunk[1], x_right, snap(trunk[1] + TRUNK), "IBIAS")
        pins["IBIAS"] = ("met3", snap(x_right - PIN_LENGTH), trunk[1], x_right, snap(trunk[1] + TRUNK))

        x, low = self.vssa_corner
        self.script.rect("met3", snap(x - 0.4), y_bottom, snap(x + 0.4), low, "VSSA")
        pins["VSSA"] = ("met3", snap(x - 0.4), y_bottom, snap(x + 0.4), snap(y_bottom + PIN_LENGTH))

        for port in ("OUTP", "OUTN"):
            trunk = self.ota_trunks[port]
            self.script.rect("met3", trunk[0], snap(trunk[3] - 0.3), trunk[2], y_top, port)
            pins[port] = ("met3", trunk[0], snap(y_top - PIN_LENGTH), trunk[2], y_top)

        x, y = self.vcm_exit
        self.script.rect("met4", snap(x - 0.25), y, snap(x + 0.25), y_top, "VCM")
        pins["VCM"] = ("met4", snap(x - 0.25), snap(y_top - PIN_LENGTH), snap(x + 0.25), y_top)

        half = route.WIDTH["met5"] / 2
        pad_x, pad_y = self.ota_pin("SUMN")
        self.script.rect("met5", pad_x, snap(pad_y - half), x_right, snap(pad_y + half), "SUMN")
        pins["SUMN"] = ("met5", snap(x_right - 2 * PIN_LENGTH), snap(pad_y - half), x_right, snap(pad_y + half))

        x, (y1, y2) = self.vdda_edge
        y = snap((y1 + y2) / 2)
        pins["VDDA"] = ("met4", snap(x - 0.4), snap(y - PIN_LENGTH / 2), snap(x + 0.4), snap(y + PIN_LENGTH / 2))

        x1, x2 = self.sump_strap
        pins["SUMP"] = ("met5", x1, snap(y_top - PIN_LENGTH), x2, y_top)
        for i in range(ELEMENTS):
            box = self.row_pins[f"D{i}"]
            pins[box.net] = (box.layer, box.x1, box.y1, box.x2, box.y2)
        if (x_left, y_bottom, x_right, y_top) != self.script.bbox():
            raise DeviceError(f"the pin stubs moved the cell's edges from {(x_left, y_bottom, x_right, y_top)} "
                              f"to {self.script.bbox()}")
        return pins

    def ports(self):
        """Every port labelled on metal at the cell's edge, in the
        schematic's order, and the inner names that benches probe."""
        pins = self.pin_stubs()
        for port in PORTS:
            self.script.label(port, *pins[port])
        for net, x in self.riser_x.items():
            y = snap(self.riser_top[net] - 1.0)
            self.script.label(net, "met5", snap(x - 0.8), y, snap(x + 0.8), snap(y + 0.8), port=False)

    # whole cell -------------------------------------------------------------

    def build(self):
        self.place_array()
        self.place_ota()
        self.place_switches()
        self.risers()
        self.summing()
        self.common_mode()
        self.outputs()
        self.place_row()
        self.fanout()
        self.place_clocks()
        self.phase_lines(self.clock_jogs())
        self.row_clocks()
        self.switch_supplies()
        self.supplies()
        self.ports()
        refuse_shorts(self.script, "integrator", shown=6)
        return self.script

    def write_groups(self, path, gds):
        write_groups(path, self.integrator.name, gds,
                     {name: entry["boxes"] for name, entry in self.groups.items()},
                     {name: entry["net"] for name, entry in self.groups.items()})


def write_layout(build, integrator=None):
    build = Path(build)
    for folder in ("mag", "gds", "tcl", "logs", "layout"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    layout = IntegratorLayout(integrator or Integrator())
    gds = write_gds(layout.build(), build, "integrator")
    layout.write_groups(build / "layout" / "integrator.groups.json", gds)
    return layout


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def write_netlist(build):
    folder = Path(build) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "integrator.spice"
    with open(path, "w") as stream:
        h.netlist(Integrator().schematic(), stream, fmt="spice")
    check_models(path.read_text(), MODELS, str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.integrator")
    parser.add_argument("--build", default="build")
    parser.add_argument("--layout", action="store_true", help="draw the layout too")
    args = parser.parse_args(argv)
    try:
        path = write_netlist(args.build)
        print(f"integrator: wrote {path}")
        if args.layout:
            layout = write_layout(args.build)
            x1, y1, x2, y2 = layout.script.bbox()
            print(f"integrator: drew {x2 - x1:.2f} x {y2 - y1:.2f} um")
    except (NetlistError, LayoutError, DeviceError, ValueError) as error:
        print(f"integrator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
