# ============================================================================
# clocks.py: true and complement phases for the transmission gates
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import hdl21 as h

from drover.gmid import SweepError, corners, model_header, printed_values, run_ngspice
from drover.netlist import NetlistError, check_models, subcircuits
from drover.simnet import SimnetError, group_of, read_flat_file, value_of
from drover.primitives.inverter import Inverter
from drover.primitives.mos import DeviceError, Mos, model_name

PHASES   = ("PH1", "PH1D", "PH2", "PH2D")
TIMED    = {"PH1": "PH1D", "PH2": "PH2D"}     # top-plate phase -> its delayed phase
SUPPLIES = ("VDDA", "VSSA")

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

FINGER_W = 1.0
FINGER_L = 0.15

# (n fingers, p fingers) of each stage from the pin. An _n output is the
# phase itself for NMOS gates and takes an even chain; a _p output is its
# complement for PMOS gates and takes an odd one. Each chain is skewed for
# the falling phase, which turns its switches off.
#    output    stage 1  stage 2   stage 3
STAGES = {
    "ph1_n":  ((1, 3),  (12, 6)),
    "ph1_p":  ((1, 4),  (6, 2),   (12, 32)),
    "ph1d_n": ((1, 3),  (16, 8)),
    "ph1d_p": ((1, 4),  (6, 2),   (12, 32)),
    "ph2_n":  ((1, 3),  (12, 6)),
    "ph2_p":  ((1, 4),  (6, 2),   (12, 32)),
    "ph2d_n": ((1, 3),  (10, 5)),
    "ph2d_p": ((1, 4),  (4, 2),   (6, 16)),
}

# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class GateLoad:
    device: str
    width: float        # total gate width on the line, um
    l: float


# Gate width that each line drives in the integrator, both halves together:
# two top-plate gates of 16 x 5 um a side on each top-plate phase, thirty
# input gates of 1 + 3 um on PH1D, and on PH2D the fifteen NAND and fifteen
# NOR inputs of the reference select (each NAND input 2 + 2 um, each NOR
# input 1 + 4 um, taken as one device type each).
#    output             device           width   l
LOADS = {
    "ph1_n":  GateLoad("nfet_01v8_lvt",  160.0,  0.15),
    "ph1_p":  GateLoad("pfet_01v8_lvt",  160.0,  0.35),
    "ph1d_n": GateLoad("nfet_01v8_lvt",   30.0,  0.15),
    "ph1d_p": GateLoad("pfet_01v8_lvt",   90.0,  0.35),
    "ph2_n":  GateLoad("nfet_01v8_lvt",  160.0,  0.15),
    "ph2_p":  GateLoad("pfet_01v8_lvt",  160.0,  0.35),
    "ph2d_n": GateLoad("nfet_01v8",       60.0,  0.15),
    "ph2d_p": GateLoad("pfet_01v8",       75.0,  0.15),
}

LOAD_FINGER  = 5.0       # um, finger width of the load devices
WIRING       = 50e-15    # F per line, allowance for the run across the block
SWITCH_NODE  = 0.9       # V on the switch channels
OFF_FRACTION = 0.01      # share of the on current at which a switch counts as off
OFF_STEP     = 0.5       # mV, gate step of the off-level sweep


class ClockError(ValueError):
    pass


def outputs(phase):
    return f"{phase.lower()}_n", f"{phase.lower()}_p"


OUTPUTS = tuple(name for phase in PHASES for name in outputs(phase))


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

class ClockBuffers:
    def __init__(self, stages=None, name="clock_buffers"):
        self.stages = dict(STAGES if stages is None else stages)
        self.name = name
        if set(self.stages) != set(OUTPUTS):
            raise ClockError(f"stages must name exactly {', '.join(OUTPUTS)}")
        for output, chain in self.stages.items():
            even = output.endswith("_n")
            if not chain or (len(chain) % 2 == 0) != even:
                kind = "an even" if even else "an odd"
                raise ClockError(f"{output} needs {kind} number of stages, not {len(chain)}")

    def chain(self, output):
        return [Inverter(n, p, FINGER_W, FINGER_L) for n, p in self.stages[output]]

    @property
    def ports(self):
        return PHASES + OUTPUTS + SUPPLIES

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        for phase in PHASES:
            for output in outputs(phase):
                node = getattr(module, phase)
                chain = self.chain(output)
                for index, inverter in enumerate(chain, start=1):
                    if index == len(chain):
                        drive = getattr(module, output)
                    else:
                        drive = module.add(h.Signal(name=f"{output}_{index}"))
                    stage = inverter.schematic()(IN=node, OUT=drive, VDDA=module.VDDA, VSSA=module.VSSA)
                    module.add(stage, name=f"{output}_stage{index}")
                    node = drive
        return module

    def layout(self):
        """(script, drawn, ring of each row group) of the flat cell."""
        from drover.clock_layout import ClockLayout   # it imports this module
        return ClockLayout(self).build()

    def input_width(self, phase):
        """Gate width that one phase pin drives, um."""
        return sum(self.chain(output)[0].gate_width for output in outputs(phase))


def load_mos(load):
    fingers = max(1, round(load.width / LOAD_FINGER))
    return Mos(load.device, round(load.width / fingers, 3), load.l, fingers)


def loads_module(loads):
    """Every line's switches, with their channels on one node."""
    module = h.Module(name="clock_loads")
    for port in OUTPUTS + ("CHANNEL",) + SUPPLIES:
        setattr(module, port, h.Port())
    for output in OUTPUTS:
        mos = load_mos(loads[output])
        body = module.VSSA if mos.polarity == "n" else module.VDDA
        instance = mos.instance(d=module.CHANNEL, g=getattr(module, output), s=module.CHANNEL, b=body)
        module.add(instance, name=f"load_{output}")
    return module


MODELS = {model_name(device) for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")}


def write_netlist(module, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        h.netlist(module, stream, fmt="spice")
    check_models(path.read_text(), MODELS, str(path))
    return path


# ---------------------------------------------------------------------------
# Off levels
# ---------------------------------------------------------------------------

def off_deck(corner, devices):
    """One switch finger per device, its channel at SWITCH_NODE with 50 mV
    across it, all gates on one swept source."""
    lines = [f"* switch off levels at {corner.name}", model_header(corner).rstrip(),
             f"vdd vdd 0 {corner.vdd:g}", "vg g 0 0", f"vlow low 0 {SWITCH_NODE - 0.025:g}"]
    currents = []
    for index, (device, l) in enumerate(devices):
        mos = Mos(device, LOAD_FINGER, l)
        body = "0" if mos.polarity == "n" else "vdd"
        lines.append(f"vhigh{index} high{index} 0 {SWITCH_NODE + 0.025:g}")
        lines.append(f"xm{index} high{index} g low {body} {model_name(device)} w={LOAD_FINGER:g} l={l:g} nf=1")
        currents.append(f"i(vhigh{index})")
    lines += [".control", f"dc vg 0 {corner.vdd:g} {OFF_STEP / 1000:g}",
              f"wrdata off.txt {' '.join(currents)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, count, source):
    """Sweep value and count currents per row, from wrdata with one scale."""
    if not path.is_file():
        raise ClockError(f"{source}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != count + 1:
        raise ClockError(f"{source}: {path.name} line 1 should name {count + 1} columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != count + 1 or not all(map(math.isfinite, values)):
            raise ClockError(f"{source}: {path.name} line {number} cannot be read: {line.strip()[:80]}")
        rows.append(values)
    if len(rows) < 10:
        raise ClockError(f"{source}: {path.name} holds {len(rows)} rows")
    return rows


def off_level(gates, currents, polarity):
    """Gate voltage at which the current falls to OFF_FRACTION of the on
    current, interpolated in log current."""
    magnitudes = [abs(value) for value in currents]
    on = magnitudes[-1] if polarity == "n" else magnitudes[0]
    limit = OFF_FRACTION * on
    order = range(len(gates) - 1, 0, -1) if polarity == "n" else range(len(gates) - 1)
    step = -1 if polarity == "n" else 1
    for index in order:
        here, there = magnitudes[index], magnitudes[index + step]
        if here >= limit > there:
            if there <= 0:
                return gates[index + step]
            fraction = math.log(limit / here) / math.log(there / here)
            return gates[index] + fraction * (gates[index + step] - gates[index])
    raise ClockError(f"the {polarity}-channel current never falls to {OFF_FRACTION:.0%} of its on value")


def off_levels(corner, loads, folder):
    """Off level of each output line, V."""
    devices = sorted({(loads[output].device, loads[output].l) for output in OUTPUTS})
    folder = Path(folder)
    (folder / "off.txt").unlink(missing_ok=True)
    run_ngspice(folder, off_deck(corner, devices), f"off levels at {corner.name}")
    rows = read_columns(folder / "off.txt", len(devices), f"off levels at {corner.name}")
    gates = [row[0] for row in rows]
    levels = {}
    for index, (device, l) in enumerate(devices):
        polarity = Mos(device, LOAD_FINGER, l).polarity
        levels[(device, l)] = off_level(gates, [row[index + 1] for row in rows], polarity)
    return {output: levels[(loads[output].device, loads[output].l)] for output in OUTPUTS}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

PERIOD = 50e-9
WIDTH  = 23.5e-9        # phase high, between the 50 % points
DELAY  = 0.5e-9         # delayed phase falls this much later
GAP    = 1.0e-9         # non-overlap, delayed phase to the next phase
EDGE   = 0.1e-9
START  = 1.0e-9
STEP   = 5e-12
WINDOW = PERIOD + START / 2     # the second period, clear of the first one's last edge

# rising edge and width of each phase at the pins
RISE = {"PH1": START, "PH1D": START, "PH2": START + WIDTH + DELAY + GAP, "PH2D": START + WIDTH + DELAY + GAP}
HIGH = {"PH1": WIDTH, "PH1D": WIDTH + DELAY, "PH2": WIDTH, "PH2D": WIDTH + DELAY}



def pulse(phase, vdd):
    return (f"v{phase.lower()} {phase} 0 PULSE(0 {vdd:g} {RISE[phase]:g} {EDGE:g} {EDGE:g} "
            f"{HIGH[phase] - EDGE:g} {PERIOD:g})")


def measures(vdd, levels):
    """Name and ngspice measure of every figure, in the second period."""
    half = vdd / 2
    window = f"td={WINDOW:g}"
    found = {}
    for phase in PHASES:
        low = phase.lower()
        n, p = outputs(phase)
        found[f"fall_{low}"] = f"when v({phase})={half:g} fall=1 {window}"
        found[f"rise_{low}"] = f"when v({phase})={half:g} rise=1 {window}"
        found[f"fall_{n}"] = f"when v({n})={half:g} fall=1 {window}"
        found[f"rise_{p}"] = f"when v({p})={half:g} rise=1 {window}"
        found[f"rise_{n}"] = f"when v({n})={half:g} rise=1 {window}"
        found[f"fall_{p}"] = f"when v({p})={half:g} fall=1 {window}"
        if phase in TIMED:
            found[f"off_{n}"] = f"when v({n})={levels[n]:.4f} fall=1 {window}"
            found[f"off_{p}"] = f"when v({p})={levels[p]:.4f} rise=1 {window}"
    found["charge"] = f"integ i(vbuffers) from={WINDOW:g} to={WINDOW + PERIOD:g}"
    return found


def bench_deck(corner, buffers_netlist, loads_netlist, levels, wiring=WIRING):
    lines = [f"* clock buffers on their switch loads at {corner.name}", model_header(corner).rstrip(),
             f".include {Path(buffers_netlist).resolve()}", f".include {Path(loads_netlist).resolve()}"]

    # supplies and phases
    lines += [f"vbuffers vdda 0 {corner.vdd:g}", f"vswitches vdda_switches 0 {corner.vdd:g}",
              f"vchannel channel 0 {SWITCH_NODE:g}"]
    lines += [pulse(phase, corner.vdd) for phase in PHASES]

    # buffers, switches and wiring
    nets = " ".join(PHASES + OUTPUTS)
    lines.append(f"xbuffers {nets} vdda 0 clock_buffers")
    lines.append(f"xloads {' '.join(OUTPUTS)} channel vdda_switches 0 clock_loads")
    lines += [f"cwire_{output} {output} 0 {wiring:g}" for output in OUTPUTS]

    lines += [".control", f"tran {STEP:g} {2 * PERIOD + 2 * START:g} 0 {STEP:g}"]
    lines += [f"meas tran {name} {text}" for name, text in measures(corner.vdd, levels).items()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_measures(log, names):
    """One 'name = value' per measure; a missing, repeated or garbled one fails."""
    return printed_values(log, names, ClockError, kind="measure ", trailing=True)


@dataclass
class Timing:
    corner: str
    vdd: float
    levels: dict
    figures: dict
    wiring: float
    margins: dict = field(default_factory=dict)

    def __post_init__(self):
        for phase, delayed in TIMED.items():
            n, p = outputs(phase)
            deadline = self.figures[f"fall_{delayed.lower()}"]
            opened = max(self.figures[f"off_{n}"], self.figures[f"off_{p}"])
            self.margins[phase] = deadline - opened

    def off_delay(self, output):
        """Pin's falling edge to the output's off level, s."""
        phase = output.rsplit("_", 1)[0]
        return self.figures[f"off_{output}"] - self.figures[f"fall_{phase}"]

    def delay(self, output, edge="fall"):
        """Pin's falling or rising edge to the output's 50 % point, s."""
        phase = output.rsplit("_", 1)[0]
        sense = edge if output.endswith("_n") else {"fall": "rise", "rise": "fall"}[edge]
        return self.figures[f"{sense}_{output}"] - self.figures[f"{edge}_{phase}"]

    @property
    def supply_current(self):
        """Mean current of the buffers' VDDA over one period, A."""
        return -self.figures["charge"] / PERIOD


def late_keys(margins):
    """Keys whose margin is negative or not a number. A margin of exactly
    zero is in time."""
    return [key for key, margin in margins.items() if not margin >= 0]


def check_opening(timing):
    """Both halves of every top-plate switch must be off before the delayed
    phase falls at the pins."""
    late = [f"{phase} by {-timing.margins[phase] * 1e12:.0f} ps" for phase in late_keys(timing.margins)]
    if late:
        raise ClockError(f"{timing.corner}: top-plate switches open after the delayed phase: {', '.join(late)}")
    return timing.margins


def read_buffers(path):
    """A clock_buffers netlist from elsewhere (an extraction), which must
    define the cell with the schematic's ports in order."""
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"no buffer netlist at {path}")
    cells = subcircuits(path.read_text())
    if "clock_buffers" not in cells:
        raise ClockError(f"{path} defines no clock_buffers")
    ports = cells["clock_buffers"]["ports"]
    expected = [port.lower() for port in ClockBuffers().ports]
    if ports != expected:
        raise ClockError(f"{path}: clock_buffers ports {' '.join(ports)} are not {' '.join(expected)}")
    check_models(path.read_text(), MODELS, str(path))
    return path


def run_bench(corner, folder, stages=None, loads=None, wiring=WIRING, netlist=None):
    """netlist replaces the schematic's buffers, for example by the
    extracted cell; stages then cannot be given."""
    loads = dict(LOADS if loads is None else loads)
    if set(loads) != set(OUTPUTS):
        raise ClockError(f"loads must name exactly {', '.join(OUTPUTS)}")
    if netlist is not None and stages is not None:
        raise ClockError("a buffer netlist comes with its own stages")
    folder = Path(folder)
    levels = off_levels(corner, loads, folder / "off")
    if netlist is None:
        buffers = write_netlist(ClockBuffers(stages).schematic(), folder / "clock_buffers.spice")
    else:
        buffers = read_buffers(netlist)
    switches = write_netlist(loads_module(loads), folder / "clock_loads.spice")
    text = bench_deck(corner, buffers, switches, levels, wiring)
    log = run_ngspice(folder / "tran", text, f"clock buffers at {corner.name}")
    figures = parse_measures(log, list(measures(corner.vdd, levels)))
    return Timing(corner.name, corner.vdd, levels, figures, wiring)


# ---------------------------------------------------------------------------
# Opening on the integrator's simulation netlist
# ---------------------------------------------------------------------------

TOP_PLATES = ("topp", "topn")
DUT        = "xdut"
WAVES      = "opening.txt"
OPEN_STOP  = RISE["PH2D"] + HIGH["PH2D"] + 2e-9     # past the first PH2D fall
OPEN_STEP  = 20e-12                                 # 5 ps moved no margin by 1 ps at ss
ASSERTED   = 7                                      # D0 to D6 high, y of the settle bench's +VREF steps

# Every port of the integrator but the phases and the D bits. The summing
# nodes see the outputs through 1 TOhm, as in the settle bench.
#    port      lines
PORT_LINES = {
    "VDDA":   ("vvdda vdda 0 {vdd}",),
    "VSSA":   ("vvssa vssa 0 0",),
    "VCM":    ("vvcm vcm 0 0.9",),
    "VREFP":  ("vvrefp vrefp 0 1.4",),
    "VREFN":  ("vvrefn vrefn 0 0.4",),
    "INP":    ("vinp inp 0 0.9",),
    "INN":    ("vinn inn 0 0.9",),
    "IBIAS":  ("vbias bias 0 {vdd}", "ibias bias ibias 10u"),
    "OUTP":   ("cloadp outp 0 0.5p", "rfp sump outp 1T"),
    "OUTN":   ("cloadn outn 0 0.5p", "rfn sumn outn 1T"),
    "SUMP":   (),
    "SUMN":   (),
}


@dataclass
class SwitchGates:
    cell: str
    ports: list
    halves: dict        # (phase, plate, line): gate nodes of that half
    fingers: dict       # (phase, plate, line): fingers of that half
    delayed: dict       # phase: {delayed line: gate nodes on it}

    @property
    def nodes(self):
        found = {node for nodes in self.halves.values() for node in nodes}
        found.update(node for lines in self.delayed.values() for nodes in lines.values() for node in nodes)
        return sorted(found)


def switch_gates(netlist):
    """Gate nodes of each half of the top-plate switches, and of every gate
    on the delayed lines, from a flat simulation netlist."""
    try:
        flat = read_flat_file(netlist)
    except SimnetError as error:
        raise ClockError(str(error)) from None
    top_lines = {output: phase for phase in TIMED for output in outputs(phase)}
    delayed_lines = {output: phase for phase, delayed in TIMED.items() for output in outputs(delayed)}
    halves, fingers = {}, {}
    delayed = {phase: {} for phase in TIMED}

    for device in flat.devices:
        if not device.is_mos:
            continue
        if len(device.nodes) != 4:
            raise ClockError(f"{netlist}: {device.name} is not a four-terminal MOS")
        drain, gate, source, _ = (node.lower() for node in device.nodes)
        line = group_of(gate)
        plates = [node for node in (drain, source) if node in TOP_PLATES]
        if plates:
            if line not in top_lines or len(plates) != 1:
                raise ClockError(f"{netlist}: {device.name} on {plates[0]} is no top-plate switch "
                                 f"(gate {gate}, channel {drain} to {source})")
            load = LOADS[line]
            try:
                length = value_of(device.get("l", ""))
            except SimnetError:
                raise ClockError(f"{netlist}: {device.name} has no readable l") from None
            if device.model.lower() != model_name(load.device) or abs(length - load.l) > 1e-6:
                raise ClockError(f"{netlist}: {device.name} is {device.model} l={length:g}, where the off "
                                 f"level of {line} is taken for {load.device} l={load.l:g}")
            key = (top_lines[line], plates[0], line)
            halves.setdefault(key, []).append(gate)
            fingers[key] = fingers.get(key, 0) + device.count
        elif line in delayed_lines:
            delayed[delayed_lines[line]].setdefault(line, set()).add(gate)

    for phase, delayed_phase in TIMED.items():
        for plate in TOP_PLATES:
            for line in outputs(phase):
                if (phase, plate, line) not in halves:
                    raise ClockError(f"{netlist}: no {line} gate of a switch on {plate}")
        for line in outputs(delayed_phase):
            if line not in delayed[phase]:
                raise ClockError(f"{netlist}: no gate on {line}")
    ordered = {key: sorted(set(halves[key])) for key in sorted(halves)}
    return SwitchGates(flat.cell, flat.ports, ordered, fingers,
                       {phase: {line: sorted(nodes) for line, nodes in sorted(lines.items())}
                        for phase, lines in delayed.items()})


def opening_deck(corner, netlist, gates, step=OPEN_STEP):
    lines = [f"* top-plate switch opening on {Path(netlist).name} at {corner.name}", model_header(corner).rstrip(),
             f".param vdd={corner.vdd:g}", f".include {Path(netlist).resolve()}",
             f"{DUT} {' '.join(port.lower() for port in gates.ports)} {gates.cell}"]

    # supplies, bias, loads and phases
    bits = {f"D{index}": index for index in range(15)}
    for port in gates.ports:
        name = port.upper()
        if name in PORT_LINES:
            lines += [line.format(vdd=f"{corner.vdd:g}") for line in PORT_LINES[name]]
        elif name in PHASES:
            lines.append(pulse(name, corner.vdd))
        elif name in bits:
            level = corner.vdd if bits[name] < ASSERTED else 0
            lines.append(f"v{name.lower()} {name.lower()} 0 {level:g}")
        else:
            raise ClockError(f"{netlist}: no source for port {port}")
    lines.append(".ic v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9")

    vectors = " ".join([f"v({DUT}.{node})" for node in gates.nodes] + [f"v({pin.lower()})" for pin in TIMED.values()])
    lines += [".options reltol=1e-4 klu", ".control", "set norefvalue", f"save {vectors}",
              f"tran {step:g} {OPEN_STOP:g} 0 {step:g}", f"wrdata {WAVES} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column_name(word):
    """A wrdata column name as the node it holds: v(xdut.ph1_n.t31) is ph1_n.t31."""
    name = word.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    prefix = DUT + "."
    return name[len(prefix):] if name.startswith(prefix) else name


def read_waves(path, nodes):
    """Time and the waveform of each node, from wrdata with one scale."""
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ClockError(f"{path.name} is empty")
    names = [column_name(word) for word in lines[0].split()]
    columns = {name: index for index, name in enumerate(names) if index > 0}
    missing = [node for node in nodes if node.lower() not in columns]
    if missing:
        raise ClockError(f"{path.name} holds no column for {', '.join(missing)}")

    times, waves = [], {node: [] for node in nodes}
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise ClockError(f"{path.name} line {number} cannot be read: {line.strip()[:80]}")
        if times and values[0] < times[-1]:
            raise ClockError(f"{path.name} line {number}: time runs backwards")
        times.append(values[0])
        for node in nodes:
            waves[node].append(values[columns[node.lower()]])
    if len(times) < 10:
        raise ClockError(f"{path.name} holds {len(times)} rows")
    return times, waves


def crossing(times, values, level, sense, start):
    """First time from start at which values pass level in the given sense
    ("rise" or "fall"), interpolated linearly; None if they never do."""
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        passed = before > level >= after if sense == "fall" else before < level <= after
        if passed:
            span = times[index] - times[index - 1]
            return times[index - 1] + span * (level - before) / (after - before)
    return None


def sense_off(line):
    """An _n line turns its gates off falling, a _p line rising."""
    return "fall" if line.endswith("_n") else "rise"


@dataclass
class Opening:
    corner: str
    netlist: str
    levels: dict        # top-plate line: off level, V
    references: dict    # phase: (time, node) of the first delayed gate to pass mid-supply
    offs: dict          # half: (time, node) of its last gate to pass its off level
    margins: dict       # half: reference less off, s
    pins: dict = field(default_factory=dict)    # phase: the delayed phase's fall at its pin, s

    def pin_margin(self, half):
        """Margin against the delayed phase at its pin, as check_opening takes it."""
        return self.pins[half[0]] - self.offs[half][0]

    def least(self):
        """(half, margin) of the least margin; the first such half on a tie."""
        return min(self.margins.items(), key=lambda item: item[1])


def half_name(half):
    phase, plate, line = half
    return f"{phase} {plate} {line[-1]} half"


def opening_margins(times, waves, gates, levels, vdd, corner="", netlist=""):
    """Each half's margin: the delayed phase's first pass of mid-supply at
    any bottom-plate gate, less the time its last gate passes the off
    level. Edges are searched from the middle of their phase."""
    def passing(node, level, sense, start):
        time = crossing(times, waves[node], level, sense, start)
        if time is None:
            raise ClockError(f"{corner}: {node} never passes {level:.4f} V ({sense}) after {start * 1e9:g} ns")
        return time, node

    references, offs, margins, pins = {}, {}, {}, {}
    for phase, delayed in TIMED.items():
        start = RISE[phase] + HIGH[phase] / 2
        if delayed.lower() in waves:
            pins[phase] = passing(delayed.lower(), vdd / 2, "fall", start)[0]
        references[phase] = min(passing(node, vdd / 2, sense_off(line), start)
                                for line, nodes in gates.delayed[phase].items() for node in nodes)
        for half, nodes in gates.halves.items():
            if half[0] != phase:
                continue
            line = half[2]
            offs[half] = max(passing(node, levels[line], sense_off(line), start) for node in nodes)
            margins[half] = references[phase][0] - offs[half][0]
    return Opening(corner, str(netlist), dict(levels), references, offs, margins, pins)


def check_switch_opening(opening):
    """Both halves of every top-plate switch must be off at their gates
    before the delayed phase reaches the bottom-plate gates."""
    late = [f"{half_name(half)} by {-opening.margins[half] * 1e12:.1f} ps" for half in late_keys(opening.margins)]
    if late:
        raise ClockError(f"{opening.corner}: top-plate switches open after the delayed phase at their gates: "
                         f"{', '.join(late)}")
    return opening.margins


def run_opening(corner, netlist, folder, step=OPEN_STEP):
    """Clocked transient of the integrator's simulation netlist over the
    first PH1 and PH2, read at every switch gate."""
    folder = Path(folder)
    gates = switch_gates(netlist)
    levels = off_levels(corner, LOADS, folder / "off")
    (folder / "tran" / WAVES).unlink(missing_ok=True)
    run_ngspice(folder / "tran", opening_deck(corner, netlist, gates, step), f"opening at {corner.name}")
    times, waves = read_waves(folder / "tran" / WAVES, gates.nodes + [pin.lower() for pin in TIMED.values()])
    return opening_margins(times, waves, gates, levels, corner.vdd, corner.name, netlist)


def opening_report(openings):
    lines = [f"{'corner':6s} {'half':16s} {'off (V)':>8s} {'last gate':14s} {'off (ns)':>9s} "
             f"{'first delayed':14s} {'falls (ns)':>10s} {'margin (ps)':>11s} {'to pin (ps)':>11s}"]
    for opening in openings:
        for half, (off, node) in opening.offs.items():
            reference, first = opening.references[half[0]]
            lines.append(f"{opening.corner:6s} {half_name(half):16s} {opening.levels[half[2]]:8.4f} {node:14s} "
                         f"{off * 1e9:9.4f} {first:14s} {reference * 1e9:10.4f} "
                         f"{opening.margins[half] * 1e12:11.1f} {opening.pin_margin(half) * 1e12:11.1f}")
    for opening in openings:
        half, margin = opening.least()
        lines.append(f"{opening.corner}: least margin {margin * 1e12:.1f} ps, {half_name(half)} "
                     f"({opening.offs[half][1]}), on {Path(opening.netlist).name}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(timings):
    lines = [f"{'corner':6s} {'output':7s} {'off (V)':>8s} {'fall (ps)':>10s} {'rise (ps)':>10s} {'off (ps)':>9s}"]
    for timing in timings:
        for output in OUTPUTS:
            off = f"{timing.off_delay(output) * 1e12:9.0f}" if f"off_{output}" in timing.figures else f"{'':9s}"
            level = f"{timing.levels[output]:8.3f}" if f"off_{output}" in timing.figures else f"{'':8s}"
            lines.append(f"{timing.corner:6s} {output:7s} {level} {timing.delay(output) * 1e12:10.0f} "
                         f"{timing.delay(output, 'rise') * 1e12:10.0f} {off}")
    lines.append("")
    lines.append(f"{'corner':6s} " + " ".join(f"{phase + ' margin (ps)':>17s}" for phase in TIMED)
                 + f" {'VDDA (uA)':>10s}")
    for timing in timings:
        lines.append(f"{timing.corner:6s} " + " ".join(f"{timing.margins[phase] * 1e12:17.0f}" for phase in TIMED)
                     + f" {timing.supply_current * 1e6:10.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.clocks")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--netlist", help="buffers from this netlist, such as the extracted cell")
    parser.add_argument("--integrator", help="read the opening at the switch gates of this simulation netlist")
    parser.add_argument("--step", type=float, default=OPEN_STEP * 1e12, help="largest time step of that run, ps")
    args = parser.parse_args(argv)
    try:
        table = corners()
        if args.integrator:
            folder = Path(args.build) / "clocks" / f"opening_{Path(args.integrator).stem}"
            results = [run_opening(table[name], args.integrator, folder / name, args.step * 1e-12)
                       for name in args.corners]
        else:
            results = [run_bench(table[name], Path(args.build) / "clocks" / name, netlist=args.netlist)
                       for name in args.corners]
    except KeyError as error:
        print(f"clocks: no corner {error.args[0]}", file=sys.stderr)
        return 1
    except (ClockError, SweepError, NetlistError, DeviceError) as error:
        print(f"clocks: {error}", file=sys.stderr)
        return 1
    print(opening_report(results) if args.integrator else report(results))
    check = check_switch_opening if args.integrator else check_opening
    for result in results:
        try:
            check(result)
        except ClockError as error:
            print(f"clocks: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
