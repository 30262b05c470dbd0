# ============================================================================
# switch_column.py: one DAC element's switches and reference select
# ============================================================================

from dataclasses import replace

import hdl21 as h

from drover import tech
from drover.magic import MagicScript, Rect
from drover.primitives.block import Block, tracks_above, tracks_below, write_groups
from drover.primitives.cmos_switch import INPUT, REF_N, REF_P, switch_row
from drover.primitives.floor import refuse_shorts
from drover.primitives.gates import Gate2, gate_units
from drover.primitives.guard_ring import NWELL_MARGIN
from drover.primitives.inverter import Inverter
from drover.primitives.mos import DeviceError, Gate, MosRow, snap
from drover.primitives.stack import (COLUMN, MERGE_GAP, RISER, STACK_GAP, WELL_GAP, Riser, Tap, Unit,
                                     bridge, column, draw_risers, place_risers, ring_tap, span_of, stack,
                                     strap_tap, track_tap, via)

# Reference select of one element: a NAND of PH2D and D (low while an
# asserted unit goes to its side's asserted reference) and a NOR of the
# inverted PH2D and D (high while an idle unit goes to the other one), each
# with an inverter for the switch of the other polarity.
SELECT_GATE     = (1.0, 0.15)          # finger w, l of the NAND and NOR
SELECT_INVERTER = Inverter(2, 4, 1.0, 0.15)

PORTS = ("INP", "INN", "VREFP", "VREFN", "BP", "BN", "D", "ph1d_n", "ph1d_p", "ph2d_n", "ph2d_p", "VDDA", "VSSA")
LOCAL = ("hi_b", "lo", "hi", "lo_b", "nand_x", "nor_x")

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# The caparray's column pitch, so that column i sits under the array column
# that holds element i's bottom-plate tracks.
COLUMN_PITCH = 11.6

# Buses from the bottom edge up, then those of the top edge, (net, width)
BOTTOM_BUSES = (("ph2d_p", 0.5), ("ph2d_n", 0.5), ("ph1d_p", 0.5), ("ph1d_n", 0.5),
                ("VSSA", 1.0), ("VDDA", 1.0), ("INN", 1.0), ("INP", 1.0))
TOP_BUSES    = (("VREFN", 1.0), ("VREFP", 1.0))
BUS_FIRST    = 0.30          # cell edge to the outer bus
BUS_GAP      = 0.30

HOP_GAP      = 0.55          # band edge to the via2 of the risers' first hop
LINE_GAP     = 0.50          # hop via to the met2 line of D
ROW_GAP      = 0.60          # D line to the lowest ring
REACH_GAP    = 0.30          # a track run out of its ring to the next unit

# Half a spacing from the left and right cell edges; an n-well keeps half
# of nwell.2a, so a well of the next column is at least 1.27 um away.
EDGE         = 0.20
WELL_EDGE    = snap(tech.RULES["nwell.2a"] / 2 + 0.005)
LANES        = (0.60, snap(COLUMN_PITCH - 0.60))


def element_devices(nand, nor):
    """The subcircuits an element instantiates, made once per netlist."""
    return {"input": INPUT.schematic(), "ref_n": REF_N.schematic(), "ref_p": REF_P.schematic(),
            "nand": nand.schematic(), "nor": nor.schematic(), "inverter": SELECT_INVERTER.schematic()}


def add_element(module, nets, devices, index=""):
    """The devices of one DAC element: its two input switches, the
    reference select and the four reference switches. nets maps PORTS to
    the module's signals; the local nets and instances take index."""
    n = nets
    rails = {"VDDA": n["VDDA"], "VSSA": n["VSSA"]}

    def signal(name):
        return module.add(h.Signal(name=f"{name}{index}"))

    hi_b, lo, hi, lo_b = signal("hi_b"), signal("lo"), signal("hi"), signal("lo_b")
    inputs, ref_n, ref_p = devices["input"], devices["ref_n"], devices["ref_p"]
    nand, nor, inverter = devices["nand"], devices["nor"], devices["inverter"]

    # input switches
    module.add(inputs(a=n["INP"], b=n["BP"], on=n["ph1d_n"], on_b=n["ph1d_p"], **rails), name=f"in_p{index}")
    module.add(inputs(a=n["INN"], b=n["BN"], on=n["ph1d_n"], on_b=n["ph1d_p"], **rails), name=f"in_n{index}")

    # reference select; an asserted D puts the P unit on VREFP and the N
    # unit on VREFN
    module.add(nand(A=n["ph2d_n"], B=n["D"], Y=hi_b, **rails), name=f"nand{index}")
    module.add(nor(A=n["ph2d_p"], B=n["D"], Y=lo, **rails), name=f"nor{index}")
    module.add(inverter(IN=hi_b, OUT=hi, **rails), name=f"inv_hi{index}")
    module.add(inverter(IN=lo, OUT=lo_b, **rails), name=f"inv_lo{index}")
    module.add(ref_p(a=n["VREFP"], b=n["BP"], on_b=hi_b, VDDA=n["VDDA"]), name=f"ref_p_hi{index}")
    module.add(ref_n(a=n["VREFN"], b=n["BP"], on=lo, VSSA=n["VSSA"]), name=f"ref_p_lo{index}")
    module.add(ref_n(a=n["VREFN"], b=n["BN"], on=hi, VSSA=n["VSSA"]), name=f"ref_n_hi{index}")
    module.add(ref_p(a=n["VREFP"], b=n["BN"], on_b=lo_b, VDDA=n["VDDA"]), name=f"ref_n_lo{index}")


class ElementColumn:
    def __init__(self, name="element_column"):
        self.name = name
        w, l = SELECT_GATE
        self.nand = Gate2("select_nand", "nand", w, l)
        self.nor = Gate2("select_nor", "nor", w, l)

    @property
    def ports(self):
        return PORTS

    def schematic(self):
        module = h.Module(name=self.name)
        for port in PORTS:
            setattr(module, port, h.Port())
        add_element(module, {port: getattr(module, port) for port in PORTS}, element_devices(self.nand, self.nor))
        return module

    def layout(self, cell=None, nets=None, labelled=None):
        """The script, the drawn column and the ring net of each group.
        nets renames the column's nets (local ones too) and labelled lists
        the cell nets that get a label; by default every port does."""
        nets = {net: net for net in PORTS + LOCAL} | dict(nets or {})
        labelled = set(nets[port] for port in PORTS) if labelled is None else set(labelled)
        return ColumnLayout(self, cell or self.name, nets, labelled).draw()


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

def switch_unit(group, kind, rail, mos, a, b, gate, tallest=None):
    """One switch device: a and b alternate under the fingers with their
    tracks above, the gate bar and its track below. tallest sets the track
    height, so two units side by side share it."""
    def make():
        block = Block(group, [])
        row = block.add_row(switch_row(mos, a, b, gate, "m" + mos.polarity), group)
        probe = switch_row(tallest or mos, a, b, gate, "m")
        for net, y in tracks_above(probe, [a, b]).items():
            block.add_track(net, y)
        for net, y in tracks_below(row, [gate]).items():
            block.add_track(net, y)
        return block
    return Unit(group, kind, rail, make)


def inverter_units(prefix, inverter, vdd, vss, source, drain):
    """An inverter as two units, the NMOS one below."""
    def row(mos, rail, side):
        regions = [rail] + [drain if index % 2 == 0 else rail for index in range(mos.fingers)]
        return MosRow(mos.device, mos.w, mos.l, regions, [Gate(source, "m" + mos.polarity, side)] * mos.fingers)

    def lower():
        block = Block(prefix, [])
        found = block.add_row(row(inverter.nmos, vss, "top"), prefix + "nmos")
        for net, y in (tracks_above(found, [drain, source]) | tracks_below(found, [vss])).items():
            block.add_track(net, y)
        return block

    def upper():
        block = Block(prefix, [])
        found = block.add_row(row(inverter.pmos, vdd, "bottom"), prefix + "pmos")
        for net, y in (tracks_below(found, [drain, source]) | tracks_above(found, [vdd])).items():
            block.add_track(net, y)
        return block

    return Unit(prefix + "nmos", "p", vss, lower, tie=vss), Unit(prefix + "pmos", "n", vdd, upper, tie=vdd)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

class ColumnLayout:
    """Rows from the bottom band up: the two input switches, NAND and NOR,
    the two inverters, then the reference switches of BP and of BN. Each
    device sits in its own ring, and metal3 risers between the rows join
    tracks, rings, buses and pins."""

    def __init__(self, element, cell, nets, labelled):
        self.element = element
        self.cell = cell
        self.nets = nets
        self.labelled = labelled
        self.script = MagicScript(cell)
        self.units = {}
        self.rings = []
        self.ring_of = {}
        self.risers = []
        self.buses = {}
        self.pins = {}
        self.width = COLUMN_PITCH

    # units ----------------------------------------------------------------

    def make_units(self):
        n = self.nets
        vdd, vss = n["VDDA"], n["VSSA"]
        units = {}

        # input switches, n device below p device
        for side, source, plate in (("p", n["INP"], n["BP"]), ("n", n["INN"], n["BN"])):
            lower = switch_unit(f"in_{side}_nmos", "p", vss, INPUT.n, source, plate, n["ph1d_n"])
            upper = switch_unit(f"in_{side}_pmos", "n", vdd, INPUT.p, source, plate, n["ph1d_p"])
            units[lower.group], units[upper.group] = lower, upper

        # gates
        element = self.element
        for prefix, gate, a, y in (("nand_", element.nand, n["ph2d_n"], n["hi_b"]),
                                   ("nor_", element.nor, n["ph2d_p"], n["lo"])):
            nets = {"A": a, "B": n["D"], "Y": y, "VDDA": vdd, "VSSA": vss, "x": n[prefix + "x"]}
            lower, upper = gate_units(gate, nets, prefix)
            units[lower.group], units[upper.group] = lower, upper

        # inverters
        for prefix, source, drain in (("inv_hi_", n["hi_b"], n["hi"]), ("inv_lo_", n["lo"], n["lo_b"])):
            lower, upper = inverter_units(prefix, SELECT_INVERTER, vdd, vss, source, drain)
            units[lower.group], units[upper.group] = lower, upper

        # reference switches, named as the integrator's instances
        tallest = max(REF_N.n, REF_P.p, key=lambda mos: mos.w)
        for group, kind, switch, a, plate, gate in (
                ("ref_p_hi", "n", REF_P, n["VREFP"], n["BP"], n["hi_b"]),
                ("ref_p_lo", "p", REF_N, n["VREFN"], n["BP"], n["lo"]),
                ("ref_n_hi", "p", REF_N, n["VREFN"], n["BN"], n["hi"]),
                ("ref_n_lo", "n", REF_P, n["VREFP"], n["BN"], n["lo_b"])):
            mos = switch.n if kind == "p" else switch.p
            units[group] = switch_unit(group, kind, vss if kind == "p" else vdd, mos, a, plate, gate, tallest)
        return units

    def rows(self, units):
        """Each row as its parts, each part as its units."""
        u = units
        return [
            [[u["in_p_nmos"], u["in_p_pmos"]], [u["in_n_nmos"], u["in_n_pmos"]]],
            [[u["nand_nmos"], u["nand_pmos"]], [u["inv_lo_nmos"], u["inv_lo_pmos"]]],
            [[u["inv_hi_nmos"], u["inv_hi_pmos"]], [u["nor_nmos"], u["nor_pmos"]]],
            [[u["ref_p_hi"], u["ref_p_lo"]]],
            [[u["ref_n_hi"], u["ref_n_lo"]]],
        ]

    def arrange(self, rows, bottom):
        """Place the parts of each row side by side, each row above the
        last with its lowest ring at bottom for the first, and centre each
        row between the margins it needs. A part of an nmos and a pmos
        unit is stacked, any other pair lies side by side."""
        below = None
        for parts in rows:
            # parts side by side
            left = None
            for part in parts:
                first, second = part
                if first.group.endswith("nmos"):
                    stack(first, second)
                else:
                    second.move(first.outer()[2] + STACK_GAP - second.outer()[0], 0.0)
                if left is not None:
                    x1 = span_of(part)[0]
                    for unit in part:
                        unit.move(left + MERGE_GAP - x1, 0.0)
                left = span_of(part)[2]

            # stacked parts share the heights of their lower and upper rings
            stacked = [part for part in parts if part[0].group.endswith("nmos")]
            if len(stacked) > 1:
                base = min(part[0].outer()[1] for part in stacked)
                for part in stacked:
                    dy = base - part[0].outer()[1]
                    part[0].move(0.0, dy)
                    part[1].move(0.0, dy)
                top = max(part[0].outer()[3] for part in stacked) + STACK_GAP
                for part in stacked:
                    part[1].move(0.0, top - part[1].outer()[1])

            # row in x between the margins its rings need
            units = [unit for part in parts for unit in part]
            low = max((WELL_EDGE + NWELL_MARGIN if unit.kind == "n" else EDGE) - unit.outer()[0] for unit in units)
            high = min(COLUMN_PITCH - (WELL_EDGE + NWELL_MARGIN if unit.kind == "n" else EDGE) - unit.outer()[2]
                       for unit in units)
            if low > high + 1e-9:
                raise DeviceError(f"{self.cell}: row of {units[0].group} is {low - high:.3f} um too wide")
            dx = snap((low + high) / 2)

            # row in y: wells that would face each other keep nwell.2a
            gap = STACK_GAP
            if below is not None:
                for unit in units:
                    for other in below:
                        if unit.kind == other.kind == "n":
                            ux1, _, ux2, _ = unit.outer()
                            ox1, _, ox2, _ = other.outer()
                            if ux1 + dx < ox2 + WELL_GAP and ox1 < ux2 + dx + WELL_GAP:
                                gap = WELL_GAP
            base = bottom if below is None else snap(max(unit.outer()[3] for unit in below) + gap)
            dy = snap(base - min(unit.outer()[1] for unit in units))
            for unit in units:
                unit.move(dx, dy)
            below = units
        return max(unit.outer()[3] for unit in below)

    # drawing --------------------------------------------------------------

    def draw(self):
        n = self.nets
        script = self.script
        width = self.width

        # bottom band
        y = BUS_FIRST
        for net, size in BOTTOM_BUSES:
            self.bus(n[net], y, size)
            y = snap(y + size + BUS_GAP)
        band_top = snap(y - BUS_GAP)
        hop = snap(band_top + HOP_GAP)
        line = snap(hop + LINE_GAP)

        # rows
        units = self.units = self.make_units()
        rows = self.rows(units)
        rows_top = self.arrange(rows, snap(line + ROW_GAP))
        for unit in units.values():
            ring = unit.draw(script)
            self.rings.append(ring)
            self.ring_of[unit.group] = ring.net

        # rings of one net side by side share metal
        for parts in rows[:3]:
            (lower_left, upper_left), (lower_right, upper_right) = parts
            bridge(script, lower_left.ring, lower_right.ring)
            bridge(script, upper_left.ring, upper_right.ring)

        # straps across the units of one row
        straps = {}
        for first, second, net in ((units["in_p_nmos"], units["in_n_nmos"], n["ph1d_n"]),
                                   (units["in_p_pmos"], units["in_n_pmos"], n["ph1d_p"]),
                                   (units["ref_p_hi"], units["ref_p_lo"], n["BP"]),
                                   (units["ref_n_hi"], units["ref_n_lo"], n["BN"])):
            y_first, y_second = first.block.tracks[net], second.block.tracks[net]
            if y_first != y_second:
                raise DeviceError(f"{self.cell}: tracks of {net} at {y_first} and {y_second}")
            x1, x2 = first.block.spans[net][0], second.block.spans[net][1]
            half = snap(COLUMN / 2)
            script.rect("met2", x1, snap(y_first - half), x2, snap(y_first + half), net)
            straps[(first.group, net)] = strap_tap(y_first, x1, x2)

        # top band
        top_hop = snap(rows_top + HOP_GAP)
        y = snap(top_hop + HOP_GAP)
        for net, size in TOP_BUSES:
            self.bus(n[net], y, size)
            y = snap(y + size + BUS_GAP)
        self.height = snap(y - BUS_GAP + BUS_FIRST)

        self.route(units, straps, hop, line, top_hop)
        self.check_edges()
        refuse_shorts(script, self.cell)
        return script, self, dict(self.ring_of)

    def bus(self, net, y, size):
        self.script.rect("met3", 0.0, y, self.width, snap(y + size), net)
        self.buses[net] = (y, snap(y + size))
        if net in self.labelled:
            self.script.label(net, "met3", 0.0, y, snap(min(size, 1.0)), snap(y + size))

    def route(self, units, straps, hop, line, top_hop):
        n = self.nets
        u = units
        risers = []

        everything = list(units.values())

        def reach(unit, net):
            """A track may run out through its ring, up to halfway to the
            next unit at its height or to the lanes' end."""
            y = unit.block.tracks[net]
            x1, _, x2, _ = unit.outer()
            left, right = LANES[0] - RISER / 2, LANES[1] + RISER / 2
            for other in everything:
                ox1, oy1, ox2, oy2 = other.outer()
                if other is unit or not oy1 - REACH_GAP < y < oy2 + REACH_GAP:
                    continue
                if ox2 <= x1:
                    left = max(left, snap((ox2 + x1) / 2 + REACH_GAP / 2))
                elif ox1 >= x2:
                    right = min(right, snap((x2 + ox1) / 2 - REACH_GAP / 2))
            return track_tap(unit, net, left, right)


        def up(net):
            return Tap(hop, LANES[0], LANES[1])

        def down(net):
            return Tap(top_hop, LANES[0], LANES[1])

        def bus_low(net):
            y1, y2 = self.buses[net]
            return snap((y1 + y2) / 2)

        def add(net, taps, name, low=None, high=None):
            riser = Riser(net, taps, low, high, name=name)
            risers.append(riser)
            return riser

        # input switches
        add(n["ph1d_n"], [up(n["ph1d_n"]), straps[("in_p_nmos", n["ph1d_n"])]], "ph1d_n", bus_low(n["ph1d_n"]))
        add(n["ph1d_p"], [up(n["ph1d_p"]), straps[("in_p_pmos", n["ph1d_p"])]], "ph1d_p", bus_low(n["ph1d_p"]))
        for side, source, plate in (("p", n["INP"], n["BP"]), ("n", n["INN"], n["BN"])):
            lower, upper = u[f"in_{side}_nmos"], u[f"in_{side}_pmos"]
            add(source, [up(source), reach(lower, source), reach(upper, source)], source,
                bus_low(source))

        # gates
        d_risers = []
        for prefix, a, y in (("nand_", n["ph2d_n"], n["hi_b"]), ("nor_", n["ph2d_p"], n["lo"])):
            lower, upper = u[prefix + "nmos"], u[prefix + "pmos"]
            add(a, [up(a), reach(lower, a), reach(upper, a)], a, bus_low(a))
            d_risers.append(add(n["D"], [Tap(line, LANES[0], LANES[1]), reach(lower, n["D"]),
                                         reach(upper, n["D"])], prefix + "D",
                                0.0 if prefix == "nand_" else None))

        # select nets
        for gate, inverter, switch, source, drain, switch_out in (
                ("nand_", "inv_hi_", "ref_p_hi", n["hi_b"], n["hi"], "ref_n_hi"),
                ("nor_", "inv_lo_", "ref_p_lo", n["lo"], n["lo_b"], "ref_n_lo")):
            taps = [reach(u[gate + "nmos"], source), reach(u[gate + "pmos"], source),
                    reach(u[inverter + "nmos"], source),
                    reach(u[inverter + "pmos"], source), reach(u[switch], source)]
            add(source, taps, source)
            taps = [reach(u[inverter + "nmos"], drain),
                    reach(u[inverter + "pmos"], drain), reach(u[switch_out], drain)]
            add(drain, taps, drain)

        # bottom plates to the top edge
        for side, plate, switch in (("p", n["BP"], "ref_p_hi"), ("n", n["BN"], "ref_n_hi")):
            lower, upper = u[f"in_{side}_nmos"], u[f"in_{side}_pmos"]
            add(plate, [reach(lower, plate), reach(upper, plate), straps[(switch, plate)],
                        down(plate)], plate, high=self.height)

        # references from the top band
        for group, net in (("ref_p_hi", n["VREFP"]), ("ref_n_lo", n["VREFP"]),
                           ("ref_p_lo", n["VREFN"]), ("ref_n_hi", n["VREFN"])):
            add(net, [reach(u[group], net), down(net)], f"{net}_{group}", high=bus_low(net))

        # supplies: one riser up the stacked rows, one more to the top row
        def pair_tap(first, second):
            x1, _, x2, _ = span_of([first, second])
            return ring_tap(first.ring, x1, x2)

        stacked = [("in_p_", "in_n_"), ("nand_", "inv_lo_"), ("inv_hi_", "nor_")]
        for net, kind, groups in ((n["VSSA"], "nmos", ("ref_p_lo", "ref_n_hi")),
                                  (n["VDDA"], "pmos", ("ref_p_hi", "ref_n_lo"))):
            taps = [up(net)] + [pair_tap(u[left + kind], u[right + kind]) for left, right in stacked]
            add(net, taps, f"{net}_rows", bus_low(net))
            for group in groups:
                add(net, [taps[-1], ring_tap(u[group].ring)], f"{net}_{group}")

        place_risers(risers, LANES)
        draw_risers(self.script, risers)
        self.risers = risers

        # hops through the bands, the D line and the pins
        script = self.script
        for riser in risers:
            if riser.name in ("nand_D", "nor_D"):
                continue
            if riser.low is not None:
                via(script, riser.net, riser.x, riser.low, upright=True)
                column(script, riser.net, riser.x, riser.low, hop)
            if riser.high is not None and riser.net not in (n["BP"], n["BN"]):
                via(script, riser.net, riser.x, riser.high, upright=True)
                column(script, riser.net, riser.x, top_hop, riser.high)
        first, second = sorted(d_risers, key=lambda riser: riser.x)
        half = snap(COLUMN / 2)
        script.rect("met2", first.x, snap(line - half), second.x, snap(line + half), n["D"])
        nand_d = d_risers[0]
        self.pin(n["D"], nand_d.x, 0.0, line)
        for plate in (n["BP"], n["BN"]):
            riser = next(r for r in risers if r.name == plate)
            self.pin(plate, riser.x, top_hop, self.height)

    def pin(self, net, x, y1, y2):
        half = snap(COLUMN / 2)
        shape = self.script.rect("met2", snap(x - half), snap(y1), snap(x + half), snap(y2), net)
        self.pins[net] = Rect("met2", shape.x1, shape.y1, shape.x2, shape.y2, net)
        if net in self.labelled:
            edge_low = y1 == 0.0
            low = shape.y1 if edge_low else snap(shape.y2 - BUS_FIRST)
            high = snap(shape.y1 + BUS_FIRST) if edge_low else shape.y2
            self.script.label(net, "met2", shape.x1, low, shape.x2, high)

    def check_edges(self):
        """Only the buses reach the left and right cell edges."""
        bus_nets = set(self.buses)
        for shape in self.script.rects:
            if shape.layer == "met3" and shape.net in bus_nets and shape.x1 == 0.0 and shape.x2 == self.width:
                continue
            margin = WELL_EDGE if shape.layer == "nwell" else EDGE
            if shape.x1 < margin - 1e-9 or shape.x2 > self.width - margin + 1e-9:
                raise DeviceError(f"{self.cell}: {shape.layer} {shape.net or ''} at x {shape.x1}..{shape.x2} "
                                  f"is within {margin} um of a cell edge")

    def group_boxes(self):
        return {unit.group: unit.group_boxes() for unit in self.units.values()}

    def write_groups(self, path, gds, ring_of):
        write_groups(path, self.cell, gds, self.group_boxes(), ring_of)


# ---------------------------------------------------------------------------
# Columns side by side
# ---------------------------------------------------------------------------

class ColumnRow:
    """Copies of one column abutted at COLUMN_PITCH, as the switch row
    places them. nets holds each column's renames; every bus is labelled
    once and every pin of every column."""

    def __init__(self, element, cell, count, nets):
        self.element = element
        self.cell = cell
        self.count = count
        self.nets = nets
        self.script = MagicScript(cell)
        self.columns = []
        self.rings = []
        self.ring_of = {}

    def draw(self):
        for index in range(self.count):
            script, drawn, ring_of = self.element.layout(f"{self.cell}_{index}", self.nets[index], labelled=())
            self.script.place(script, dx=snap(index * COLUMN_PITCH))
            self.columns.append(drawn)
            dx = snap(index * COLUMN_PITCH)
            self.rings += [replace(ring, x1=snap(ring.x1 + dx), x2=snap(ring.x2 + dx)) for ring in drawn.rings]
            self.ring_of.update({f"{group}_{index}": net for group, net in ring_of.items()})

        first = self.columns[0]
        for net, (y1, y2) in first.buses.items():
            self.script.label(net, "met3", 0.0, y1, snap(min(y2 - y1, 1.0)), y2)
        for index, drawn in enumerate(self.columns):
            dx = snap(index * COLUMN_PITCH)
            for net, pin in drawn.pins.items():
                low = pin.y1 if pin.y1 == 0.0 else snap(pin.y2 - BUS_FIRST)
                self.script.label(net, "met2", snap(pin.x1 + dx), low, snap(pin.x2 + dx), snap(low + BUS_FIRST))

        refuse_shorts(self.script, self.cell)
        return self.script, self, dict(self.ring_of)

    def group_boxes(self):
        found = {}
        for index, drawn in enumerate(self.columns):
            dx = snap(index * COLUMN_PITCH)
            for group, boxes in drawn.group_boxes().items():
                found[f"{group}_{index}"] = [[snap(x1 + dx), y1, snap(x2 + dx), y2] for x1, y1, x2, y2 in boxes]
        return found

    def write_groups(self, path, gds, ring_of):
        write_groups(path, self.cell, gds, self.group_boxes(), ring_of)
