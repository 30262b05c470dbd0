# ============================================================================
# cmos_switch.py: transmission gates and single-device switches
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from io import StringIO
from pathlib import Path

import hdl21 as h

from drover.gmid import SweepError, corners, model_header, run_ngspice
from drover.magic import MagicScript
from drover.primitives.block import RING_CLEARANCE, Block, tracks_above, write_groups
from drover.primitives.floor import refuse_shorts
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.mos import STRIPE, DeviceError, Gate, Mos, MosRow, snap

RING_GAP = 0.6           # ring to ring, outer edges


@dataclass(frozen=True)
class Switch:
    """A transmission gate when both devices are given, otherwise one
    device. The n device conducts with on high, the p device with on_b low."""

    name: str
    n: Mos = None
    p: Mos = None

    def __post_init__(self):
        if self.n is None and self.p is None:
            raise DeviceError(f"switch {self.name} has no device")
        if self.n is not None and self.n.polarity != "n":
            raise DeviceError(f"switch {self.name}: {self.n.device} is not an n device")
        if self.p is not None and self.p.polarity != "p":
            raise DeviceError(f"switch {self.name}: {self.p.device} is not a p device")

    @property
    def kind(self):
        if self.n is not None and self.p is not None:
            return "tg"
        return "n" if self.n is not None else "p"

    @property
    def ports(self):
        return {"tg": ("a", "b", "on", "on_b", "VDDA", "VSSA"),
                "n":  ("a", "b", "on", "VSSA"),
                "p":  ("a", "b", "on_b", "VDDA")}[self.kind]

    def scaled(self, n=None, p=None):
        """The same switch with other finger counts."""
        return replace(self, n=self.n.scaled(n) if n else self.n, p=self.p.scaled(p) if p else self.p)

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        if self.n is not None:
            module.mn = self.n.instance(d=module.b, g=module.on, s=module.a, b=module.VSSA)
        if self.p is not None:
            module.mp = self.p.instance(d=module.b, g=module.on_b, s=module.a, b=module.VDDA)
        return module

    def layout(self, cell=None, nets=None, labelled=None):
        """The script, the drawn layout and the ring net of each row group.
        nets maps the switch ports to the cell's net names and labelled
        lists the cell nets that get a port label."""
        nets = {port: port for port in self.ports} | dict(nets or {})
        labelled = set(nets[port] for port in self.ports) if labelled is None else set(labelled)
        return SwitchLayout(self, cell or self.name, nets, labelled).draw()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def switch_row(mos, a, b, gate, name):
    """a and b alternate under the fingers, the gate bar below the row."""
    regions = [a if index % 2 == 0 else b for index in range(mos.fingers + 1)]
    return MosRow(mos.device, mos.w, mos.l, regions, [Gate(gate, name, "bottom")] * mos.fingers)


class SwitchLayout:
    """The n device in a p ring on VSSA on the left and the p device in an
    n ring on VDDA on the right, each row with its own tracks of a and b at
    one height. The tracks cross both rings in met2, so a and b need no
    trunk. Gate pads lie on the outer sides."""

    def __init__(self, switch, cell, nets, labelled):
        self.switch = switch
        self.cell = cell
        self.nets = nets
        self.labelled = labelled
        self.script = MagicScript(cell)
        self.blocks = []
        self.rings = []
        self.ring_of = {}

    def parts(self):
        """(device, gate port, group, pad side, ring kind, ring port)"""
        found = []
        if self.switch.n is not None:
            found.append((self.switch.n, "on", "nmos", "left", "p", "VSSA"))
        if self.switch.p is not None:
            found.append((self.switch.p, "on_b", "pmos", "right", "n", "VDDA"))
        return found

    def block(self, mos, gate, group, side, ports, tracks):
        nets = self.nets
        block = Block(f"{self.cell}_{group}", [net for net in ports if net in self.labelled],
                      pad_side={nets[gate]: side})
        block.add_row(switch_row(mos, nets["a"], nets["b"], nets[gate], "m" + group[0]), group)
        for net, y in tracks.items():
            block.add_track(net, y)
        return block

    def draw(self):
        nets = self.nets
        a, b = nets["a"], nets["b"]
        parts = self.parts()

        # tracks at one height over rows of any finger width
        tallest = max((part[0] for part in parts), key=lambda mos: mos.w)
        tracks = tracks_above(switch_row(tallest, a, b, "g", "m"), [a, b])

        left = None
        for mos, gate, group, side, kind, rail in parts:
            ports = [nets[rail], nets[gate]] + ([] if self.blocks else [a, b])
            block = self.block(mos, gate, group, side, ports, tracks)
            if left is not None:
                trial = MagicScript("trial")
                self.block(mos, gate, group, side, ports, tracks).draw(trial)
                block.shift(snap(left + RING_WIDTH + RING_CLEARANCE - trial.bbox()[0]), 0.0)
            block.draw(self.script)
            ring = block.ring_around(self.script, kind, nets[rail], box=block.bbox(self.script))
            self.blocks.append(block)
            self.rings.append(ring)
            self.ring_of[group] = ring.net
            left = snap(ring.outer[2] + RING_GAP)

        # a and b across both rings
        if len(self.blocks) == 2:
            first, second = self.blocks
            for net in (a, b):
                y = tracks[net]
                self.script.rect("met2", first.spans[net][0], snap(y - STRIPE / 2), second.spans[net][1],
                                 snap(y + STRIPE / 2), net)

        refuse_shorts(self.script, self.cell)
        return self.script, self, dict(self.ring_of)

    def group_boxes(self):
        found = {}
        for block in self.blocks:
            for group, boxes in block.group_boxes().items():
                found.setdefault(group, []).extend(boxes)
        return found

    def write_groups(self, path, gds, ring_of):
        write_groups(path, self.cell, gds, self.group_boxes(), ring_of)


# ---------------------------------------------------------------------------
# Integrator switches
# ---------------------------------------------------------------------------

# Mos(device, finger width, length, fingers), widths and lengths in um
TOP_PLATE = Switch("switch_top_plate", Mos("nfet_01v8_lvt", 5.0, 0.15, 16), Mos("pfet_01v8_lvt", 5.0, 0.35, 16))
INPUT     = Switch("switch_input",     Mos("nfet_01v8_lvt", 1.0, 0.15, 1),  Mos("pfet_01v8_lvt", 1.0, 0.35, 3))
REF_N     = Switch("switch_ref_n",     n=Mos("nfet_01v8", 2.0, 0.15, 3))
REF_P     = Switch("switch_ref_p",     p=Mos("pfet_01v8", 2.5, 0.15, 7))
SWITCHES  = (TOP_PLATE, INPUT, REF_N, REF_P)

VREFN    = 0.4
VCM      = 0.9
VREFP    = 1.4
VOLTAGES = (VREFN, VCM, VREFP)
UNITS    = 15            # unit capacitors of one side, each with its own input switch

# Limits at the ss corner. The input switches of the 15 units charge Cs in
# parallel through the one top-plate gate, so the sampling path is
# R_input / 15 + R_top.
LIMIT_CORNER = "ss"
TOP_LIMIT    = 150.0     # top-plate gate at VCM
PATH_LIMIT   = 650.0     # sampling path at the worst input voltage
REF_LIMIT    = 400.0     # each reference switch at its own reference


# ---------------------------------------------------------------------------
# On-resistance and gate capacitance benches
# ---------------------------------------------------------------------------

STEP      = 1e-3         # across a switch, centred on the voltage under test
FREQUENCY = 1e6          # of the gate capacitance reading
OPEN      = 1e7          # ohm, above it a switch reads as open


def subcircuits(switches):
    """SPICE text of the switches and the port order of each."""
    names = [switch.name for switch in switches]
    if len(set(names)) != len(names):
        raise SweepError(f"switch names repeat in one bench: {names}")
    texts, ports = [], {}
    for switch in switches:
        stream = StringIO()
        h.netlist(switch.schematic(), stream, fmt="spice")
        text = stream.getvalue()
        joined = re.sub(r"\n\+", " ", text)
        match = re.search(rf"^\.subckt\s+{switch.name}\s+(.*)$", joined, re.I | re.M)
        if not match:
            raise SweepError(f"no subcircuit {switch.name} in its own netlist")
        ports[switch.name] = match.group(1).split()
        texts.append(text.rstrip())
    return "\n".join(texts), ports


def instance(label, switch, ports, nodes):
    return f"x{label} {' '.join(nodes[port] for port in ports[switch.name])} {switch.name}"


def read_vectors(path, vectors, name):
    """The one row that wrdata writes for an operating point or a single
    AC frequency, checked against the expected column names."""
    if not path.is_file():
        raise SweepError(f"{name}: ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][1:] != list(vectors):
        heading = " ".join(lines[0]) if lines else "nothing"
        raise SweepError(f"{name}: {path.name} has columns {heading}, not {' '.join(vectors)}")
    if len(lines) != 2 or len(lines[1]) != len(vectors) + 1:
        raise SweepError(f"{name}: {path.name} does not hold exactly one row of {len(vectors)} values")
    try:
        values = [float(field) for field in lines[1][1:]]
    except ValueError:
        raise SweepError(f"{name}: {path.name} row cannot be read: {' '.join(lines[1])[:80]}") from None
    if not all(map(math.isfinite, values)):
        raise SweepError(f"{name}: {path.name} holds a value that is not finite")
    return dict(zip(vectors, values))


def resistance_deck(switches, corner, voltages=VOLTAGES):
    text, ports = subcircuits(switches)
    lines = [f"* on-resistance of the switches at {corner.name}", model_header(corner).rstrip(), text,
             f"vdd vdd 0 {corner.vdd:g}"]
    vectors = []
    for k, switch in enumerate(switches):
        for i, voltage in enumerate(voltages):
            label = f"{k}_{i}"
            nodes = {"a": f"a{label}", "b": f"b{label}", "on": "vdd", "on_b": "0", "VDDA": "vdd", "VSSA": "0"}
            lines += [f"va{label} a{label} 0 {voltage - STEP / 2:.6g}",
                      f"vb{label} b{label} 0 {voltage + STEP / 2:.6g}",
                      instance(label, switch, ports, nodes)]
            vectors += [f"i(va{label})", f"i(vb{label})"]
    lines += [".control", "op", f"wrdata onres.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def resistances(switches, corner, folder, voltages=VOLTAGES):
    """On-resistance in ohms of each switch at each voltage, from the
    current that STEP drives through it with both gates on."""
    folder = Path(folder)
    name = f"switch on-resistance at {corner.name}"
    text, vectors = resistance_deck(switches, corner, voltages)
    run_ngspice(folder, text, name)
    currents = read_vectors(folder / "onres.txt", vectors, name)
    found = {}
    for k, switch in enumerate(switches):
        for i, voltage in enumerate(voltages):
            # vb sits STEP above va. Half the difference of the two source
            # currents cancels the junction leakage of a and b to the bulks.
            current = (currents[f"i(va{k}_{i})"] - currents[f"i(vb{k}_{i})"]) / 2
            if current < -STEP / OPEN:
                raise SweepError(f"{name}: {switch.name} at {voltage:g} V carries {current:g} A the wrong way")
            found.setdefault(switch.name, {})[voltage] = STEP / current if current > STEP / OPEN else math.inf
    return found


def capacitance_deck(switches, corner, voltage=VCM):
    text, ports = subcircuits(switches)
    lines = [f"* gate capacitance of the switches at {corner.name}", model_header(corner).rstrip(), text,
             f"vdd vdd 0 {corner.vdd:g}", f"vch ch 0 {voltage:g}"]
    control, vectors = [], []
    for k, switch in enumerate(switches):
        for state, on, on_b in (("on", corner.vdd, 0.0), ("off", 0.0, corner.vdd)):
            label = f"{k}{state}"
            nodes = {"a": "ch", "b": "ch", "on": f"gn{label}", "on_b": f"gp{label}", "VDDA": "vdd", "VSSA": "0"}
            lines += [f"vgn{label} gn{label} 0 dc {on:g} ac 1", f"vgp{label} gp{label} 0 dc {on_b:g} ac 1",
                      instance(label, switch, ports, nodes)]
            for gate in ("n", "p"):
                vector = f"c{gate}{label}"
                control.append(f"let {vector} = abs(imag(i(vg{gate}{label}))) / (2 * pi * {FREQUENCY:g})")
                vectors.append(vector)
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *control,
              f"wrdata cgate.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def gate_capacitance(switches, corner, folder, voltage=VCM):
    """Capacitance in farads seen by each gate, with a and b at voltage,
    as {switch: {("n" or "p", "on" or "off"): C}}. The gate that a
    single-device switch lacks is left out."""
    folder = Path(folder)
    name = f"switch gate capacitance at {corner.name}"
    text, vectors = capacitance_deck(switches, corner, voltage)
    run_ngspice(folder, text, name)
    values = read_vectors(folder / "cgate.txt", vectors, name)
    found = {}
    for k, switch in enumerate(switches):
        for gate, mos in (("n", switch.n), ("p", switch.p)):
            if mos is not None:
                for state in ("on", "off"):
                    found.setdefault(switch.name, {})[(gate, state)] = values[f"c{gate}{k}{state}"]
    return found


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def path_resistance(measured, inputs=INPUT, top=TOP_PLATE):
    """Series resistance into Cs at each input voltage."""
    r_top = measured[top.name][VCM]
    return {voltage: r_input / UNITS + r_top for voltage, r_input in measured[inputs.name].items()}


def check(folder, top=TOP_PLATE, inputs=INPUT, ref_n=REF_N, ref_p=REF_P):
    """Measure the four switches at the limit corner and list every limit
    they miss."""
    corner = corners()[LIMIT_CORNER]
    measured = resistances([top, inputs, ref_n, ref_p], corner, folder)
    failures = []
    r_top = measured[top.name][VCM]
    if r_top > TOP_LIMIT:
        failures.append(f"{top.name}: {r_top:.1f} ohm at {VCM:g} V is over {TOP_LIMIT:g} ohm")
    worst, r_path = max(path_resistance(measured, inputs, top).items(), key=lambda item: item[1])
    if r_path > PATH_LIMIT:
        failures.append(f"sampling path: {r_path:.1f} ohm at {worst:g} V is over {PATH_LIMIT:g} ohm")
    for switch, voltage in ((ref_n, VREFN), (ref_p, VREFP)):
        r_ref = measured[switch.name][voltage]
        if r_ref > REF_LIMIT:
            failures.append(f"{switch.name}: {r_ref:.1f} ohm at {voltage:g} V is over {REF_LIMIT:g} ohm")
    return measured, failures


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.primitives.cmos_switch")
    parser.add_argument("--build", default="build/switch")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        for corner in corners().values():
            measured = resistances(SWITCHES, corner, build / corner.name)
            print(f"{corner.name}: on-resistance (ohm) at " + ", ".join(f"{v:g}" for v in VOLTAGES) + " V")
            for switch in SWITCHES:
                print(f"  {switch.name:18}" + "".join(f"{measured[switch.name][v]:10.1f}" if math.isfinite(
                    measured[switch.name][v]) else f"{'open':>10}" for v in VOLTAGES))
            print(f"  {'sampling path':18}" + "".join(f"{r:10.1f}" for r in path_resistance(measured).values()))
        corner = corners()["tt"]
        print(f"tt: gate capacitance (fF) with a and b at {VCM:g} V, on and off")
        for switch, gates in gate_capacitance(SWITCHES, corner, build / "cgate").items():
            for (gate, state), value in sorted(gates.items()):
                print(f"  {switch:18} {gate} {state:4} {value * 1e15:8.1f}")
    except SweepError as error:
        print(f"cmos_switch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
