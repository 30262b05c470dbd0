# ============================================================================
# simnet.py: Magic simulation netlist with merged devices
# ============================================================================

import argparse
import heapq
import math
import re
import sys
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from drover.magic import LayoutError, run_magic

COUPLING_LIMIT = 2e-15       # Magic's default cthresh drops couplings up to this
CAPACITANCE_TOLERANCE = 0.01
DEVICE_RATIO = 2
DIFFUSION = ("ad", "as", "pd", "ps")
DIFFUSION_TOLERANCE = 1e-4   # means are written to six digits
NODE_SHARE_TOLERANCE = 0.001
MAGIC_UNITS_PER_UM = 200     # internal grid of the kit's magicrc
SIZE_DIGITS = 4              # um digits kept when sizes are compared

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")
SUBNODE = re.compile(r"^(.+)\.[nt]\d+$")
MAGIC_NODE = re.compile(r"^[a-z]+_(n?\d+)_(n?\d+)#$")


class SimnetError(ValueError):
    pass


def value_of(text):
    match = NUMBER.fullmatch(text.strip().strip("'\"{}"))
    if not match:
        raise SimnetError(f"{text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SimnetError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _split(statement):
    """Positional tokens, then name=value parameters in order."""
    first = re.search(r"\s\w+\s*=", statement)
    head = statement[:first.start()] if first else statement
    tail = statement[first.start():] if first else ""
    parameters = [(name.lower(), value) for name, value in PARAMETER.findall(tail)]
    return head.split(), parameters


# ---------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list

    def get(self, key, default=None):
        for name, value in self.parameters:
            if name == key:
                return value
        return default

    def set(self, key, value):
        for index, (name, _) in enumerate(self.parameters):
            if name == key:
                self.parameters[index] = (key, value)
                return
        self.parameters.append((key, value))

    @property
    def is_mos(self):
        return "fet" in self.model.lower()

    @property
    def count(self):
        return int(round(value_of(self.get("m", "1"))))

    def size(self):
        w = self.get("w")
        l = self.get("l")
        return (self.model.lower(), round(value_of(w), SIZE_DIGITS) if w is not None else None,
                round(value_of(l), SIZE_DIGITS) if l is not None else None)

    def line(self):
        words = [self.name] + self.nodes + [self.model] + [f"{name}={value}" for name, value in self.parameters]
        return " ".join(words)


@dataclass
class Flat:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)      # (a, b, ohms)
    capacitors: list = field(default_factory=list)     # (a, b, farads)
    title: str = ""
    shares: dict = field(default_factory=dict)         # net: {node: weight} the spread followed

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for a, b, _ in self.resistors + self.capacitors:
            found.update((a, b))
        return found

    def text(self):
        lines = [self.title or f"* {self.cell}, written by drover.simnet", "",
                 f".subckt {self.cell} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [f"R{index} {a} {b} {ohms:.6g}" for index, (a, b, ohms) in enumerate(self.resistors)]
        lines += [f"C{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(self.capacitors)]
        lines += [f".ends {self.cell}", ""]
        return "\n".join(lines)


def read_flat(text, source="netlist"):
    """One flat subcircuit as Magic or signoff writes it."""
    flat = None
    for statement in _joined(text):
        words, parameters = _split(statement)
        head = words[0].lower()
        if head == ".subckt":
            if flat is not None:
                raise SimnetError(f"{source} holds more than one subcircuit")
            if len(words) < 2:
                raise SimnetError(f"{source}: unnamed subcircuit")
            flat = Flat(words[1], words[2:])
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("."):
            # an .option scale or a parameter would change what the values mean
            raise SimnetError(f"{source}: {words[0]} is not read here")
        elif flat is None:
            raise SimnetError(f"{source}: element outside a subcircuit: {statement[:80]}")
        elif head.startswith("x"):
            if len(words) < 3:
                raise SimnetError(f"{source}: device without a model: {statement[:80]}")
            flat.devices.append(Device(words[0], words[1:-1], words[-1], parameters))
        elif head.startswith("c") or head.startswith("r"):
            if len(words) < 4:
                raise SimnetError(f"{source}: {words[0]} has no value")
            target = flat.capacitors if head.startswith("c") else flat.resistors
            target.append((words[1], words[2], value_of(words[3])))
        elif head.startswith("m"):
            raise SimnetError(f"{source}: bare MOS {words[0]}; the kit's devices are subcircuits")
        else:
            raise SimnetError(f"{source}: element {words[0]} is not a device, resistor or capacitor")
    if flat is None:
        raise SimnetError(f"{source} holds no subcircuit")
    return flat


def read_flat_file(path):
    path = Path(path)
    if not path.is_file():
        raise SimnetError(f"netlist missing: {path}")
    return read_flat(path.read_text(), str(path))


def group_of(node):
    """The net a node belongs to: itself, or the net whose subnode it is.
    Magic drops the trailing # of an unlabelled net in its subnodes' names."""
    match = SUBNODE.match(node)
    if not match:
        return node
    base = match.group(1)
    return base + "#" if MAGIC_NODE.match(base + "#") else base


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def shorted(model, nets):
    """A dummy: drain, gate and source of a MOS, or both ends of a resistor,
    on one net. signoff's LVS drops these too."""
    ends = nets[:3] if "fet" in model.lower() else nets[:2]
    return len(ends) > 1 and len({net.lower() for net in ends}) == 1


def schematic_devices(text, cell, source="schematic"):
    """Ports of the cell and its leaf instances but the shorted dummies,
    flattened, as (model, w, l, m) with m multiplied down the hierarchy."""
    subcircuits, current = {}, None
    for statement in _joined(text):
        words, parameters = _split(statement)
        head = words[0].lower()
        if head == ".subckt":
            current = subcircuits.setdefault(words[1].lower(), {"ports": words[2:], "instances": []})
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current is not None:
            if len(words) < 2:
                raise SimnetError(f"{source}: instance without a subcircuit: {statement[:80]}")
            current["instances"].append((words[-1], words[1:-1], dict(parameters)))
    if cell.lower() not in subcircuits:
        raise SimnetError(f"{source} has no subcircuit {cell}")

    leaves = []

    def walk(name, factor, depth):
        if depth > 50:
            raise SimnetError(f"{source}: subcircuit {name} nests too deep")
        for callee, nets, parameters in subcircuits[name]["instances"]:
            count = parameters.get("m", parameters.get("mult", "1"))
            multiple = factor * int(round(value_of(count)))
            if callee.lower() in subcircuits:
                walk(callee.lower(), multiple, depth + 1)
                continue
            nf = parameters.get("nf")
            if nf is not None and value_of(nf) != 1:
                raise SimnetError(f"{source}: {callee} has nf={nf}")
            w = parameters.get("w")
            l = parameters.get("l")
            if shorted(callee, nets):
                continue
            leaves.append((callee.lower(), round(value_of(w), SIZE_DIGITS) if w else None,
                           round(value_of(l), SIZE_DIGITS) if l else None, multiple))

    walk(cell.lower(), 1, 0)
    return subcircuits[cell.lower()]["ports"], leaves


def schematic_file(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SimnetError(f"schematic missing: {path}")
    return schematic_devices(path.read_text(), cell, str(path))


# ---------------------------------------------------------------------------
# Magic run
# ---------------------------------------------------------------------------

def magic_script(cell, gds, networked):
    lines = [
        "crashbackups stop",
        "drc off",
        f"gds read {Path(gds).resolve()}",
        f"if {{[cellname list exists {cell}] eq 0}} {{ error \"no cell {cell} in the GDS\" }}",
        f"load {cell}",
        "select top cell",
        "expand",
        # a hierarchical layout is flattened into a cell of the same name
        f"if {{[llength [cellname list children {cell}]] > 0}} {{",
        f"    flatten {cell}_flat",
        f"    load {cell}_flat",
        f"    cellname delete {cell}",
        f"    cellname rename {cell}_flat {cell}",
        f"    save {cell}",
        f"    load {cell}",
        "    select top cell",
        "}",
        "",
        "# lumped extraction",
        "extract path .",
        "extract do local",
        "extract no resistance",
        "extract do aliases",
        "extract all",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "ext2spice merge none",
        "ext2spice extresist off",
        f"ext2spice -o {cell}_fingers.spice",
        "ext2spice merge conservative",
        f"ext2spice -o {cell}_lumped.spice",
    ]
    if networked:
        lines += [
            "",
            "# resistor networks on the listed nets only",
            "extresist tolerance 1",
            "extresist threshold 1",
            "extresist simplify on",
        ]
        lines += [f"extresist include {net}" for net in networked]
        lines += [
            "extresist all",
            "ext2spice extresist on",
            f"ext2spice -o {cell}_networked.spice",
        ]
    lines += ["", "# every warning of the extraction, for the generator to judge",
              f"feedback save {cell}_feedback.tcl", "quit -noprompt", ""]
    return "\n".join(lines)


# Magic's warnings that the generator accepts, each with the condition
# under which it holds. A shorted dummy has its drain and source on one
# diffusion, so Magic finds one terminal fewer and ties the device to that
# net, which is what the schematic's dummy says.
DUMMY_WARNING = re.compile(r"device missing 1 terminal; connecting remainder to node (\S+)$")


def judge_warnings(texts, fingers, allowed_lumped=()):
    """(text, reason) for each of Magic's warnings, the reason None where it
    is not accepted. A missing terminal is accepted as often as the finger
    netlist holds shorted dummies on that net, and a network that extresist
    could not find only on a net allowed to stay lumped."""
    dummies = Counter(device.nodes[0] for device in fingers.devices
                      if device.is_mos and shorted(device.model, device.nodes))
    judged = []
    for text in texts:
        dummy = DUMMY_WARNING.search(text)
        if dummy and dummies[dummy.group(1)] > 0:
            dummies[dummy.group(1)] -= 1
            judged.append((text, "shorted dummy"))
        elif re.search(r"couldn't find", text, re.IGNORECASE) and any(
                re.search(rf"(?<![\w#]){re.escape(net)}(?![\w#])", text) for net in allowed_lumped):
            judged.append((text, "net allowed lumped"))
        else:
            judged.append((text, None))
    return judged


def read_rnodes(path):
    """Capacitance in farads and place in um of each node of the resistor
    networks."""
    path = Path(path)
    if not path.is_file():
        raise SimnetError(f"extresist's node file missing: {path}")
    capacitance, places = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] != "rnode":
            continue
        try:
            name = words[1].strip('"')
            capacitance[name] = float(words[3]) * 1e-18
            places[name] = (float(words[4]) / MAGIC_UNITS_PER_UM, float(words[5]) / MAGIC_UNITS_PER_UM)
        except (IndexError, ValueError):
            raise SimnetError(f"{path}:{number}: unreadable rnode line: {line.strip()[:80]}") from None
    if not capacitance:
        raise SimnetError(f"{path} holds no rnode")
    return capacitance, places


def read_feedback(path):
    """Texts of the feedback that Magic saved, one per entry, its lines joined."""
    path = Path(path)
    if not path.is_file():
        raise SimnetError(f"Magic's feedback file missing: {path}")
    text = path.read_text()
    texts = [" ".join(found.split()) for found in re.findall(r'^feedback add "((?:[^"\\]|\\.)*)"', text,
                                                             re.MULTILINE)]
    entries = len(re.findall(r"^feedback add", text, re.MULTILINE))
    if entries != len(texts):
        raise SimnetError(f"{path}: {entries - len(texts)} of {entries} feedback entries unreadable")
    return texts


# ---------------------------------------------------------------------------
# Netlist repairs
# ---------------------------------------------------------------------------

def fix_devices(flat):
    """nf=1 on every MOS and mult equal to m on every device that Magic merged."""
    for device in flat.devices:
        nf = device.get("nf")
        if nf is not None and value_of(nf) != 1:
            raise SimnetError(f"{device.name} ({device.model}) has nf={nf}")
        count = device.get("m")
        if count is not None:
            device.parameters = [(name, value) for name, value in device.parameters if name != "m"]
            device.set("m", str(int(round(value_of(count)))))
            device.set("mult", str(int(round(value_of(count)))))
        if device.is_mos:
            device.set("nf", "1")


def _network_slots(device, on_network):
    """(slot, node) of each terminal on a network: gate, bulk, a drain or
    source by its net (the two are interchangeable), or a position."""
    nodes = device.nodes
    if device.is_mos and len(nodes) >= 4:
        labelled = [("g", nodes[1]), ("b", nodes[3])]
        labelled += [("ds " + group_of(node), node) for node in (nodes[0], nodes[2])]
        labelled += [(f"n{index}", node) for index, node in enumerate(nodes[4:], 4)]
    else:
        labelled = [(f"n{index}", node) for index, node in enumerate(nodes)]
    return [(slot, node) for slot, node in labelled if on_network(node)]


def _diffusion(device):
    """Area and perimeter of one finger's drain and source on each net, or
    None for a device without diffusion."""
    if not device.is_mos:
        return None
    values = [device.get(name) for name in DIFFUSION]
    if any(value is None for value in values):
        raise SimnetError(f"{device.name} ({device.model}) lacks one of {', '.join(DIFFUSION)}")
    if len(device.nodes) < 4:
        raise SimnetError(f"{device.name} ({device.model}) has {len(device.nodes)} terminals")
    drain_area, source_area, drain_perimeter, source_perimeter = (value_of(value) for value in values)
    found = defaultdict(lambda: [0.0, 0.0])
    for node, area, perimeter in ((device.nodes[0], drain_area, drain_perimeter),
                                  (device.nodes[2], source_area, source_perimeter)):
        found[group_of(node)][0] += area
        found[group_of(node)][1] += perimeter
    return found


def _set_diffusion(device, totals, count):
    """Drain and source of a device of count fingers whose summed area and
    perimeter on each net are totals; the mean finger is written."""
    drain, source = group_of(device.nodes[0]), group_of(device.nodes[2])
    sides = 2 if drain == source else 1
    for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        if net not in totals:
            raise SimnetError(f"{device.name}: no diffusion of its fingers on {net}")
        mean_area, mean_perimeter = (value / count / sides for value in totals[net])
        if mean_area < 0 or mean_perimeter < 0:
            raise SimnetError(f"{device.name}: negative mean diffusion on {net}")
        device.set(area, f"{mean_area:.6g}")
        device.set(perimeter, f"{mean_perimeter:.6g}")


def _merge_key(device, nets):
    parameters = tuple((name, value) for name, value in device.parameters
                       if name not in ("m", "mult", "nf") + DIFFUSION)
    if device.is_mos and len(nets) >= 4:
        nets = (nets[1], nets[3], frozenset((nets[0], nets[2]))) + tuple(nets[4:])
    return device.model.lower(), tuple(nets), parameters


def merge_across_networks(flat, resistance, bound, networked=(), places=None, spans=None):
    """Merge devices on a network that differ only in which of its nodes they
    touch, drain and source unordered, as Magic's conservative merge does on
    lumped nets. resistance holds every network node's resistance from its
    root. The fingers of one kind are taken along the network, nearest the
    root first, and each joins the group before it while every one of its
    network terminals lies within bound ohms of that group's first finger,
    so the grouping depends on the network alone and mirrored halves merge
    alike. The merged device sits on the nodes of the member nearest the
    group's mean and carries its fingers' mean diffusion on each net.
    Devices on no network stay as Magic wrote them. places, where given,
    must hold every network terminal and breaks ties of equal resistance.
    spans, where given, maps a node to the least and greatest resistance of
    the fingers that sit on it: it is read, so that a device merged before
    counts with all its fingers, and written for every merged device, so
    that no later merge joins groups whose fingers lie further apart than
    bound."""
    networked = set(networked)

    def on_network(node):
        return bool(SUBNODE.match(node)) or node in networked

    groups, order = defaultdict(list), []
    for device in flat.devices:
        slots = _network_slots(device, on_network)
        if not slots:
            order.append(("alone", device.name, len(order)))
            groups[order[-1]].append(device)
            continue
        for _, node in slots:
            if node not in resistance:
                raise SimnetError(f"{device.name}: terminal {node} is on no resistor network")
            if places is not None and node not in places:
                raise SimnetError(f"{device.name}: terminal {node} has no place in the .res.ext file")
        key = _merge_key(device, [group_of(node) for node in device.nodes])
        if key not in groups:
            order.append(key)
        groups[key].append(device)

    spans = {} if spans is None else spans

    def signature(device):
        return tuple(sorted((slot, resistance[node]) for slot, node in _network_slots(device, on_network)))

    def reach(device):
        """(slot, least, greatest) over the fingers the device stands for."""
        return tuple(sorted((slot,) + spans.get(node, (resistance[node], resistance[node]))
                            for slot, node in _network_slots(device, on_network)))

    def place(device):
        return tuple(places[node] for _, node in _network_slots(device, on_network)) if places else ()

    merged = []
    for key in order:
        devices = groups[key]
        if len(devices) == 1:
            merged += devices
            continue
        ranked = sorted(devices, key=lambda device: ([ohms for _, ohms in signature(device)], place(device),
                                                     device.name))
        runs, extent = [], None
        for device in ranked:
            joined = _joined_reach(extent, reach(device)) if runs else None
            if joined is not None and all(greatest - least <= bound for _, least, greatest in joined):
                runs[-1].append(device)
                extent = joined
            else:
                runs.append([device])
                extent = reach(device)
        for members in runs:
            device = _merged_device(members, signature)
            merged.append(device)
            if len(members) > 1:
                extent = reach(members[0])
                for member in members[1:]:
                    extent = _joined_reach(extent, reach(member))
                for (slot, node), (_, least, greatest) in zip(sorted(_network_slots(device, on_network)),
                                                              extent):
                    old = spans.get(node, (least, greatest))
                    spans[node] = (min(old[0], least), max(old[1], greatest))
    flat.devices = merged
    return spans


def _joined_reach(first, second):
    """The two reaches taken together, or None where their slots differ."""
    if [slot for slot, *_ in first] != [slot for slot, *_ in second]:
        return None
    return tuple((slot, min(a, c), max(b, d)) for (slot, a, b), (_, c, d) in zip(first, second))


def _merged_device(members, signature):
    if len(members) == 1:
        return members[0]
    count = sum(device.count for device in members)
    mean = [sum(device.count * ohms for device in members for _, ohms in [signature(device)[index]]) / count
            for index in range(len(signature(members[0])))]
    seat = min(members, key=lambda device: sum(abs(ohms - centre) for (_, ohms), centre
                                              in zip(signature(device), mean)))
    device = replace(seat, nodes=list(seat.nodes), parameters=list(seat.parameters))
    device.set("m", str(count))
    if device.get("mult") is not None:
        device.set("mult", str(count))
    if device.is_mos:
        totals = defaultdict(lambda: [0.0, 0.0])
        for member in members:
            for net, (area, perimeter) in _diffusion(member).items():
                totals[net][0] += member.count * area
                totals[net][1] += member.count * perimeter
        _set_diffusion(device, totals, count)
    return device


def mean_diffusion(flat, fingers):
    """Diffusion of every device that Magic merged, from the finger netlist:
    the mean of its fingers on each net, where Magic keeps its first
    finger's values, which SPICE multiplies by m. Fingers are matched by
    model, size and nets, as the conservative merge matches them. Where
    the fingers of one kind end on several devices (on a network), the
    single ones keep their own values and the merged ones share the rest."""
    kinds = defaultdict(lambda: [0, defaultdict(lambda: [0.0, 0.0])])
    for device in fingers.devices:
        if not device.is_mos:
            continue
        kind = kinds[_merge_key(device, [group_of(node) for node in device.nodes])]
        kind[0] += device.count
        for net, (area, perimeter) in _diffusion(device).items():
            kind[1][net][0] += device.count * area
            kind[1][net][1] += device.count * perimeter

    merged = defaultdict(list)
    for device in flat.devices:
        if not device.is_mos:
            continue
        key = _merge_key(device, [group_of(node) for node in device.nodes])
        if key not in kinds:
            raise SimnetError(f"{device.name} ({device.model}) matches no finger of the finger netlist")
        if device.count == 1:
            kinds[key][0] -= 1
            for net, (area, perimeter) in _diffusion(device).items():
                kinds[key][1][net][0] -= area
                kinds[key][1][net][1] -= perimeter
        else:
            merged[key].append(device)
    for key, devices in merged.items():
        left, totals = kinds[key]
        if sum(device.count for device in devices) != left:
            raise SimnetError(f"{devices[0].name}: m adds up to {sum(device.count for device in devices)} "
                              f"where the finger netlist leaves {left} fingers of its kind")
        for device in devices:
            _set_diffusion(device, totals, left)


def order_ports(flat, ports):
    if sorted(flat.ports) != sorted(ports):
        extra = sorted(set(flat.ports) - set(ports))
        missing = sorted(set(ports) - set(flat.ports))
        raise SimnetError(f"layout ports differ from the schematic's: extra {extra or 'none'}, "
                          f"missing {missing or 'none'}")
    flat.ports = list(ports)


class Budget:
    """Room left on each node of one net's network, filled largest first, or
    one node after another in the given order."""

    def __init__(self, weights, total, order=None):
        scale = total / sum(weights.values()) if sum(weights.values()) > 0 else 0.0
        if scale == 0.0:
            weights = {node: 1.0 for node in weights}
            scale = total / len(weights)
        self.heap = [(-weight * scale, node) for node, weight in sorted(weights.items())]
        heapq.heapify(self.heap)
        self.room = {node: weight * scale for node, weight in weights.items()}
        self.order = list(order) if order is not None else None
        if self.order is not None and sorted(self.order) != sorted(weights):
            raise SimnetError("the fill order does not name the budget's nodes")
        self.position = 0

    def take(self, value):
        """Pieces (node, farads) that add up to value."""
        if self.order is not None:
            return self._take_in_order(value)
        pieces, left = [], value
        while True:
            room, node = heapq.heappop(self.heap)
            room = -room
            piece = left if room <= left * 1e-9 or room >= left else room
            pieces.append((node, piece))
            heapq.heappush(self.heap, (-(room - piece), node))
            left -= piece
            if left <= value * 1e-9:
                return pieces

    def _take_in_order(self, value):
        pieces, left = [], value
        while True:
            node = self.order[self.position]
            room = self.room[node]
            last = self.position == len(self.order) - 1
            if room <= left * 1e-9 and not last:
                self.position += 1
                continue
            piece = left if last or room >= left else room
            self.room[node] = room - piece
            pieces.append((node, piece))
            left -= piece
            if left <= value * 1e-9:
                return pieces
            self.position += 1

    def largest(self):
        """The node with the most room left, or the node being filled, which
        keeps its room."""
        if self.order is not None:
            return self.order[self.position]
        return self.heap[0][1]


def fill_order(lumped, networked):
    """The lumped capacitors with those to the nets of fewest capacitors
    first, larger before smaller, for a fill one node at a time."""
    touches = Counter(node for a, b, _ in lumped.capacitors for node in (a, b))

    def key(capacitor):
        a, b, farads = capacitor
        others = [node for node in (a, b) if node not in networked]
        return (min(touches[node] for node in others) if others else max(touches[a], touches[b]), -farads)

    return sorted(lumped.capacitors, key=key)


def spread_capacitance(lumped, weights, orders=None):
    """Capacitors of the networked netlist: Magic's own are dropped, and every
    capacitor of the lumped netlist that touches a networked net is spread
    over that net's nodes in proportion to their weights, the node
    capacitance extresist found. Each coupling stays a coupling, once. A
    coupling between two networked nets takes its share from both budgets.
    weights maps each networked net to {node: farads}. With orders, which
    lists each net's nodes, each net's nodes are filled one after another
    in that order, and the capacitors are taken as fill_order gives them.

    Spread thinly, the couplings to small signal nets tie many network nodes
    to them, and the sparse factorization fills in between: on the
    integrator that tripled the factorization time. Taken first and packed onto the
    largest nodes, they touch few of them, and the supplies, which touch
    everything anyway, fill the rest."""
    totals = Counter()
    for a, b, farads in lumped.capacitors:
        for net in {a, b} & set(weights):
            totals[net] += farads
    budgets = {net: Budget(nodes, totals[net], orders[net] if orders else None) for net, nodes in weights.items()}

    spread = []
    for a, b, farads in fill_order(lumped, budgets) if orders else lumped.capacitors:
        if a not in budgets and b not in budgets:
            spread.append((a, b, farads))
            continue
        first, second = (a, b) if a in budgets else (b, a)
        if farads <= 0:
            spread.append((budgets[first].largest(),
                           budgets[second].largest() if second in budgets else second, farads))
            continue
        for node, piece in budgets[first].take(farads):
            if second not in budgets:
                spread.append((node, second, piece))
                continue
            for other, share in budgets[second].take(piece):
                spread.append((node, other, share))
    return spread


def with_networks(lumped, networked_flat, nets, rnodes):
    """The networked netlist with the lumped one's capacitors spread over
    the networks. Returns it and the listed nets that got no network."""
    names = lumped.nodes()
    resisted = {group_of(node) for a, b, _ in networked_flat.resistors for node in (a, b)}
    got = [net for net in nets if net in resisted]
    missed = [net for net in nets if net not in resisted]
    for node in networked_flat.nodes():
        if group_of(node) not in names:
            raise SimnetError(f"networked netlist node {node} belongs to no net of the lumped one")
    # only nodes that the resistors join, so no capacitor is left floating
    weights = defaultdict(dict)
    for a, b, _ in networked_flat.resistors:
        for node in (a, b):
            if group_of(node) in got:
                if node not in rnodes:
                    raise SimnetError(f"network node {node} has no rnode in extresist's node file")
                weights[group_of(node)][node] = rnodes[node]
    result = Flat(networked_flat.cell, list(networked_flat.ports), networked_flat.devices,
                  networked_flat.resistors, spread_capacitance(lumped, weights), shares=dict(weights))
    return result, missed


# ---------------------------------------------------------------------------
# Network reduction
# ---------------------------------------------------------------------------

# A node whose capacitance over its conductance is under a hundredth of the
# settle bench's 400 ps step ceiling (a 25th of its 100 ps edges) settles
# within one step, so it may be eliminated or merged.
QUICK_SECONDS = 4e-12

# The reduction may move a net's capacitance-weighted resistance from its
# root by half the 1 % that the check allows, to leave room for rounding.
MOMENT_LIMIT = 0.005

# Eliminating a node of d neighbours puts d (d - 1) / 2 resistors between
# them. Nodes of more than six stay, because eliminating every quick node
# filled the networks in and slowed the sparse factorization.
FILL_DEGREE = 6


@dataclass
class Network:
    root: str
    conductance: dict                        # node: {neighbour: siemens}
    capacitance: dict                        # node: farads
    fixed: set = field(default_factory=set)  # never eliminated
    kept: set = field(default_factory=set)   # never merged away
    spans: dict = field(default_factory=dict)  # node: least and greatest ohms from the root it took in

    def total(self):
        return sum(self.capacitance.values())


def _node_capacitance(flat, net, groups):
    """Every capacitor on the net's nodes, one inside the net half on each end."""
    found = Counter()
    for a, b, farads in flat.capacitors:
        ends = [node for node in (a, b) if groups[node] == net]
        for node in ends:
            found[node] += farads / len(ends)
    return found


def network_of(flat, net, groups=None):
    """The resistors and node capacitance of one net, its root the net's own name."""
    groups = groups or {node: group_of(node) for node in flat.nodes()}
    conductance = defaultdict(dict)
    for a, b, ohms in flat.resistors:
        if groups[a] != net and groups[b] != net:
            continue
        if groups[a] != groups[b]:
            raise SimnetError(f"resistor {a}-{b} joins two nets")
        if ohms <= 0:
            raise SimnetError(f"resistor {a}-{b} of {ohms} Ohm")
        if a == b:
            continue
        conductance[a][b] = conductance[a].get(b, 0.0) + 1 / ohms
        conductance[b][a] = conductance[b].get(a, 0.0) + 1 / ohms
    capacitance = _node_capacitance(flat, net, groups)
    stray = sorted(node for node in capacitance if node not in conductance and node != net)
    if stray:
        raise SimnetError(f"{net}: capacitance on {stray[0]}, which no resistor joins")
    if net not in conductance:
        raise SimnetError(f"{net}: the root has no resistor")
    return Network(net, dict(conductance), {node: capacitance.get(node, 0.0) for node in conductance})


def _grounded(network, others, index):
    matrix = np.zeros((len(others), len(others)))
    for node, neighbours in network.conductance.items():
        if node == network.root:
            continue
        for neighbour, siemens in neighbours.items():
            matrix[index[node], index[node]] += siemens
            if neighbour != network.root:
                matrix[index[node], index[neighbour]] -= siemens
    return matrix


def resistance_from_root(network):
    """Resistance between the root and every node, from the conductance
    matrix with the root grounded."""
    others = sorted(node for node in network.conductance if node != network.root)
    index = {node: position for position, node in enumerate(others)}
    matrix = _grounded(network, others, index)
    try:
        inverse = np.linalg.inv(matrix) if others else matrix
    except np.linalg.LinAlgError:
        raise SimnetError(f"{network.root}: part of the network is not joined to the root") from None
    found = {node: float(inverse[index[node], index[node]]) for node in others}
    if any(not math.isfinite(ohms) or ohms <= 0 for ohms in found.values()):
        raise SimnetError(f"{network.root}: part of the network is not joined to the root")
    found[network.root] = 0.0
    return found


def moment(network, resistance=None):
    """Capacitance times resistance from the root, summed over the nodes."""
    resistance = resistance or resistance_from_root(network)
    return sum(farads * resistance[node] for node, farads in network.capacitance.items())


def time_constant(network, node):
    return network.capacitance[node] / sum(network.conductance[node].values())


def eliminate(network, node):
    """Gaussian elimination of one node: g_i g_j / G between each pair of its
    neighbours, and its capacitance shared out in proportion g_i / G."""
    neighbours = network.conductance.pop(node)
    farads = network.capacitance.pop(node)
    siemens = sum(neighbours.values())
    for neighbour in neighbours:
        del network.conductance[neighbour][node]
    pairs = list(neighbours.items())
    for position, (first, g_first) in enumerate(pairs):
        network.capacitance[first] += farads * g_first / siemens
        for second, g_second in pairs[position + 1:]:
            added = g_first * g_second / siemens
            network.conductance[first][second] = network.conductance[first].get(second, 0.0) + added
            network.conductance[second][first] = network.conductance[second].get(first, 0.0) + added


def merge_nodes(network, survivor, absorbed):
    """Short two nodes: the resistors between them go, the rest join in parallel."""
    for neighbour, siemens in network.conductance.pop(absorbed).items():
        del network.conductance[neighbour][absorbed]
        if neighbour == survivor:
            continue
        network.conductance[survivor][neighbour] = network.conductance[survivor].get(neighbour, 0.0) + siemens
        network.conductance[neighbour][survivor] = network.conductance[neighbour].get(survivor, 0.0) + siemens
    network.capacitance[survivor] += network.capacitance.pop(absorbed)
    if absorbed in network.fixed:
        network.fixed.add(survivor)


def _copy(network):
    return Network(network.root, {node: dict(neighbours) for node, neighbours in network.conductance.items()},
                   dict(network.capacitance), set(network.fixed), set(network.kept), dict(network.spans))


def _eliminate_quick(network, reference, limit, quick):
    """Quick nodes of few neighbours, the least change of the moment first,
    while the moment stays within limit of the reference. Returns the count."""
    resistance = resistance_from_root(network)
    now = moment(network, resistance)

    def change(node):
        neighbours = network.conductance[node]
        siemens = sum(neighbours.values())
        shared = sum(g * resistance[other] for other, g in neighbours.items()) / siemens
        return network.capacitance[node] * (shared - resistance[node])

    def eligible(node):
        return (node in network.conductance and node not in network.fixed
                and 0 < len(network.conductance[node]) <= FILL_DEGREE and time_constant(network, node) <= quick)

    heap = [(abs(change(node)), node) for node in sorted(network.conductance) if eligible(node)]
    heapq.heapify(heap)
    count = 0
    while heap:
        cost, node = heapq.heappop(heap)
        if not eligible(node):
            continue
        delta = change(node)
        if not math.isclose(abs(delta), cost, rel_tol=1e-9, abs_tol=1e-30):
            heapq.heappush(heap, (abs(delta), node))
            continue
        if abs(now + delta - reference) > limit * reference:
            continue
        neighbours = list(network.conductance[node])
        eliminate(network, node)
        now += delta
        count += 1
        for neighbour in neighbours:
            if eligible(neighbour):
                heapq.heappush(heap, (abs(change(neighbour)), neighbour))
    return count


def _merge_terminals(network, reference, limit, quick, terminals=(), terminal_ohms=None, origin=None):
    """Short neighbouring nodes whose resistance times their capacitance is
    quick, the quickest first, while the moment stays within limit of the
    reference. Nodes that take in a device terminal span at most
    terminal_ohms of resistance from the root on the full network (origin),
    the bound within which fingers merge, so that the reduction merges
    fingers by the same rule. Returns {absorbed: survivor}."""
    others = sorted(node for node in network.conductance if node != network.root)
    index = {node: position for position, node in enumerate(others)}
    impedance = np.linalg.inv(_grounded(network, others, index)) if others else np.zeros((0, 0))
    farads = np.array([network.capacitance[node] for node in others])
    now = moment(network)
    terminals = set(terminals)

    def ohms_of(node):
        if origin is not None:
            return origin[node]
        return float(impedance[index[node], index[node]]) if node != network.root else 0.0

    candidates = []
    for node, neighbours in network.conductance.items():
        for other, siemens in neighbours.items():
            seconds = (network.capacitance[node] + network.capacitance[other]) / siemens
            if node < other and seconds <= quick:
                candidates.append((seconds, node, other))
    renamed = {}
    for _, first, second in sorted(candidates):
        while first in renamed:
            first = renamed[first]
        while second in renamed:
            second = renamed[second]
        if first == second or second not in network.conductance[first]:
            continue
        if first in network.kept and second in network.kept:
            continue
        if (network.capacitance[first] + network.capacitance[second]) / network.conductance[first][second] > quick:
            continue
        survivor, absorbed = (second, first) if second in network.kept else (first, second)
        if terminal_ohms is not None and {first, second} & terminals:
            span = [network.spans.get(node) or (ohms_of(node),) * 2 for node in (first, second)]
            span = (min(span[0][0], span[1][0]), max(span[0][1], span[1][1]))
            if span[1] - span[0] > terminal_ohms:
                continue

        # shorting the two is a conductance without limit between them
        column = impedance[:, index[absorbed]].copy()
        if survivor != network.root:
            column -= impedance[:, index[survivor]]
        across = column[index[absorbed]] - (column[index[survivor]] if survivor != network.root else 0.0)
        change = -float(farads @ (column * column)) / across
        if abs(now + change - reference) > limit * reference:
            continue
        impedance -= np.outer(column, column) / across
        now += change
        if terminal_ohms is not None and {first, second} & terminals:
            network.spans[survivor] = span
            network.spans.pop(absorbed, None)
            terminals.add(survivor)
        merge_nodes(network, survivor, absorbed)
        renamed[absorbed] = survivor
        if survivor != network.root:
            farads[index[survivor]] += farads[index[absorbed]]
        farads[index[absorbed]] = 0.0
    return renamed


def reduce_network(network, reference, limit=MOMENT_LIMIT, quick=QUICK_SECONDS, terminals=(), terminal_ohms=None,
                   origin=None):
    """Eliminate quick nodes and merge quick neighbours in turn until neither
    finds more. reference is the full network's moment. Returns
    {absorbed: survivor} of the merged nodes."""
    renamed = {}
    while True:
        eliminated = _eliminate_quick(network, reference, limit, quick)
        merged = _merge_terminals(network, reference, limit, quick, terminals, terminal_ohms, origin)
        for absorbed, survivor in merged.items():
            renamed[absorbed] = survivor
        if not eliminated and not merged:
            break
    for absorbed in renamed:
        survivor = renamed[absorbed]
        while survivor in renamed:
            survivor = renamed[survivor]
        renamed[absorbed] = survivor
    return renamed


def reduce_networks(full, lumped, nets, keep=(), places=None, merge_within=None,
                    limit=MOMENT_LIMIT, quick=QUICK_SECONDS, spans=None):
    """The networked netlist with its networks reduced. Device terminals,
    ports and kept names are never eliminated, and the roots and kept names
    are never merged away. Fingers are merged again on the reduced networks
    by the rule of merge_across_networks, so fingers whose terminals merge
    merge too, and the lumped netlist's capacitors are spread again over
    the nodes left, in proportion to the capacitance the reduction gave
    each. The reduced netlist's shares hold those capacitances. spans holds
    the reach of the fingers merged before, as merge_across_networks
    writes it, so that neither the reduction nor a later merge joins
    fingers further apart than merge_within."""
    groups = {node: group_of(node) for node in full.nodes()}
    networks = {net: network_of(full, net, groups) for net in nets}
    references = {net: moment(network) for net, network in networks.items()}
    # fingers merge by their place on the full networks, which the reduction
    # moves by up to the moment limit
    origin = {}
    for network in networks.values():
        origin.update(resistance_from_root(network))
    devices = [replace(device, nodes=list(device.nodes), parameters=list(device.parameters))
               for device in full.devices]
    places = dict(places) if places is not None else None
    spans = dict(spans or {})
    for network in networks.values():
        network.spans = {node: span for node, span in spans.items() if node in network.conductance}
    for _ in range(len(full.devices) + 1):
        terminals = {node for device in devices for node in device.nodes}
        renamed = {}
        for net, network in networks.items():
            nodes = set(network.conductance)
            network.kept = {network.root} | (set(keep) & nodes) | (set(full.ports) & nodes)
            network.fixed = network.kept | (terminals & nodes)
            renamed.update(reduce_network(network, references[net], limit, quick, terminals & nodes, merge_within,
                                          origin))
        for device in devices:
            device.nodes = [renamed.get(node, node) for node in device.nodes]
        count = len(devices)
        if merge_within is not None:
            flat = Flat(full.cell, list(full.ports), devices)
            spans = {}
            for network in networks.values():
                spans.update(network.spans)
            merge_across_networks(flat, origin, merge_within, set(nets), places, spans)
            for network in networks.values():
                network.spans.update({node: span for node, span in spans.items() if node in network.conductance})
            devices = flat.devices
        if len(devices) == count:
            break

    resistors, weights, orders = [], {}, {}
    for net, network in networks.items():
        weights[net] = dict(network.capacitance)
        orders[net] = sorted(network.capacitance, key=lambda node: (-network.capacitance[node], node))
        for node, neighbours in sorted(network.conductance.items()):
            resistors += [(node, other, 1 / siemens) for other, siemens in sorted(neighbours.items()) if node < other]
    return Flat(full.cell, list(full.ports), devices, resistors, spread_capacitance(lumped, weights, orders),
                full.title, weights)


def weighted_resistance(flat, net):
    """(total capacitance, capacitance-weighted resistance from the root, nodes)."""
    network = network_of(flat, net)
    total = network.total()
    if total <= 0:
        raise SimnetError(f"{net}: no capacitance")
    return total, moment(network) / total, len(network.conductance)


def check_reduction(full, reduced, nets, tolerance=CAPACITANCE_TOLERANCE):
    """Rows (net, capacitance, reduced, weighted resistance, reduced, nodes,
    reduced, verdict) comparing each net of the reduced netlist with the full one."""
    rows = []
    for net in nets:
        try:
            before = weighted_resistance(full, net)
            after = weighted_resistance(reduced, net)
        except SimnetError as error:
            rows.append((net, None, None, None, None, None, None, str(error)))
            continue
        faults = []
        for name, old, new in (("capacitance", before[0], after[0]), ("weighted resistance", before[1], after[1])):
            if abs(new / old - 1) > tolerance:
                faults.append(f"{name} off by {100 * (new / old - 1):+.2f} %")
        rows.append((net, before[0], after[0], before[1], after[1], before[2], after[2], ", ".join(faults) or "ok"))
    return rows


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

def lumped_path(out):
    out = Path(out)
    return out.with_name(out.stem + "_lumped" + out.suffix)


@dataclass
class Result:
    out: Path
    lumped: Path
    fingers: int
    devices: int
    lumped_devices: int
    resistors: int
    missed: list
    seconds: float
    messages: list
    full: Path = None
    full_devices: int = None
    full_resistors: int = None
    fingers_netlist: Path = None
    warnings: list = field(default_factory=list)       # (text, reason it is accepted)
    shares: dict = field(default_factory=dict)
    full_shares: dict = field(default_factory=dict)


def refuse_lumped(missed, allowed_lumped, messages=()):
    refused = [net for net in missed if net not in allowed_lumped]
    if refused:
        raise SimnetError(f"no resistor network on {', '.join(refused)}; list a net in --lumped "
                          f"to keep it lumped" + (f" (Magic: {messages[0]})" if messages else ""))


def magic_names(nets, lumped):
    """Magic's name of each listed net: the label, or an unlabelled net's own
    name with its trailing #."""
    names = lumped.nodes()
    found = {}
    for net in nets:
        if net in names:
            found[net] = net
        elif net + "#" in names:
            found[net] = net + "#"
        else:
            raise SimnetError(f"networked net {net} is not in the extracted netlist")
    return found


def full_path(out):
    out = Path(out)
    return out.with_name(out.stem + "_full" + out.suffix)


def generate(cell, gds, schematic, out, networked=(), allowed_lumped=(), title=None, merge_within=None, keep=()):
    start = time.monotonic()
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise SimnetError(f"GDS missing: {gds}")
    ports, _ = schematic_file(schematic, cell)
    work = out.parent / f"{out.stem}.magic"
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*"):
        old.unlink()

    script = work / "simnet.tcl"
    script.write_text(f"cd {work.resolve()}\n" + magic_script(cell, gds, list(networked)))
    output = run_magic(script, work / "simnet.log")
    messages = [line.strip() for line in output.splitlines()
                if re.search(r"couldn't find|not found|warning: .*resist", line, re.IGNORECASE)]

    fingers = read_flat_file(work / f"{cell}_fingers.spice")
    lumped = read_flat_file(work / f"{cell}_lumped.spice")
    warnings = judge_warnings(read_feedback(work / f"{cell}_feedback.tcl") + messages, fingers, allowed_lumped)
    refused = [text for text, reason in warnings if reason is None]
    if refused:
        raise SimnetError(f"Magic warned {len(refused)} times where no warning is accepted: " + "; ".join(refused))
    mean_diffusion(lumped, fingers)
    if networked:
        named = magic_names(networked, lumped)
        networked_flat = read_flat_file(work / f"{cell}_networked.spice")
        mean_diffusion(networked_flat, fingers)
        rnodes, places = read_rnodes(work / f"{cell}.res.ext")
        result, missed_magic = with_networks(lumped, networked_flat, list(named.values()), rnodes)
        missed = [net for net, magic in named.items() if magic in missed_magic]
        reduced_nets = [magic for magic in named.values() if magic not in missed_magic]
        if merge_within is not None:
            resistance = {}
            for net in reduced_nets:
                resistance.update(resistance_from_root(network_of(result, net)))
            spans = merge_across_networks(result, resistance, merge_within, set(reduced_nets), places)
        else:
            spans = {}
        full = result
        result = reduce_networks(full, lumped, reduced_nets, keep, places, merge_within, spans=spans)
    else:
        result, full, missed = lumped, None, []

    title = title or f"* {cell}: Magic extraction of {gds.name}, written by drover.simnet"
    for flat in {id(lumped): lumped, id(result): result, id(full): full}.values():
        if flat is None:
            continue
        fix_devices(flat)
        order_ports(flat, ports)
        flat.title = title
    refuse_lumped(missed, allowed_lumped, messages)

    out.parent.mkdir(parents=True, exist_ok=True)
    lumped_path(out).write_text(lumped.text())
    full_path(out).unlink(missing_ok=True)
    if full is not None:
        full_path(out).write_text(full.text())
    out.write_text(result.text())
    return Result(out, lumped_path(out), len(fingers.devices), len(result.devices), len(lumped.devices),
                  len(result.resistors), missed, time.monotonic() - start, messages,
                  full_path(out) if full is not None else None,
                  len(full.devices) if full is not None else None,
                  len(full.resistors) if full is not None else None,
                  work / f"{cell}_fingers.spice", warnings, result.shares, full.shares if full is not None else {})


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _magic_to_reference(node):
    """signoff's name of a net that Magic named by its position."""
    match = MAGIC_NODE.match(node)
    if not match:
        return None
    parts = []
    for text in match.groups():
        value = int(text.replace("n", "-")) / MAGIC_UNITS_PER_UM
        word = f"{abs(value):.3f}".rstrip("0").rstrip(".").replace(".", "_")
        parts.append(("n" if value < 0 else "") + word)
    return "net_" + "_".join(parts)


def _merged(flat):
    """Devices summed by model, size and nets, drain and source unordered."""
    found = Counter()
    for device in flat.devices:
        nodes = [group_of(node) for node in device.nodes]
        if device.is_mos and len(nodes) >= 4:
            slots = (("g", nodes[1]), ("b", nodes[3]), ("ds", frozenset((nodes[0], nodes[2]))))
        else:
            slots = (("ends", frozenset(nodes[:2])),) + tuple((f"n{index}", node) for index, node in
                                                             enumerate(nodes[2:]))
        found[(device.size(), slots)] += device.count
    return [(size, slots, count) for (size, slots), count in found.items()]


def _extend(mapped, theirs, ours):
    """New (reference, own) pairs if the two devices' slots agree with the
    map, else None."""
    taken = set(mapped.values())
    pairs = {}
    for (kind, their), (_, own) in zip(theirs, ours):
        if isinstance(their, frozenset):
            known = {mapped[net] for net in their if net in mapped}
            if not known <= own or len(their) != len(own):
                return None
            left_theirs = [net for net in their if net not in mapped]
            left_ours = [net for net in own if net not in known]
            if any(net in taken for net in left_ours):
                return None
            if len(left_theirs) == 1 and len(left_ours) == 1:
                pairs[left_theirs[0]] = left_ours[0]
        elif their in mapped:
            if mapped[their] != own:
                return None
        elif own in taken or pairs.get(their, own) != own:
            return None
        else:
            pairs[their] = own
    return pairs


def net_map(ours, reference):
    """Our net of each reference net: the same name, the name signoff gives
    a net Magic named by position, then nets found through devices that
    match on model, size, count and nets already mapped."""
    names = {group_of(node) for node in ours.nodes()}
    theirs = reference.nodes()
    mapped = {}
    for net in sorted(names):
        if net in theirs:
            mapped[net] = net
            continue
        alias = _magic_to_reference(net)
        if alias in theirs:
            mapped[alias] = net

    own_devices = defaultdict(list)
    for size, slots, count in _merged(ours):
        own_devices[(size, count, tuple(kind for kind, _ in slots))].append(slots)
    open_devices = _merged(reference)
    while open_devices:
        known = len(mapped)
        left = []
        for size, slots, count in open_devices:
            found = [pairs for own_slots in own_devices[(size, count, tuple(kind for kind, _ in slots))]
                     for pairs in [_extend(mapped, slots, own_slots)] if pairs is not None]
            if len(found) == 1:
                mapped.update(found[0])
            if not all(net in mapped for _, nets in slots
                       for net in (nets if isinstance(nets, frozenset) else (nets,))):
                left.append((size, slots, count))
        if len(mapped) == known:
            break
        open_devices = left
    return mapped


def _couplings(flat):
    found = Counter()
    for a, b, farads in flat.capacitors:
        first, second = group_of(a), group_of(b)
        if first != second:
            found[frozenset((first, second))] += farads
    return found


def check_couplings(ours, reference, limit=COUPLING_LIMIT):
    """Every coupling under the limit in the reference, between nets whose
    names map, is in ours too. Returns (compared, missing)."""
    mapped = net_map(ours, reference)
    own = _couplings(ours)
    compared, missing = 0, []
    for pair, farads in sorted(_couplings(reference).items(), key=lambda item: sorted(item[0])):
        if farads >= limit or len(pair) != 2 or not all(net in mapped for net in pair):
            continue
        compared += 1
        if frozenset(mapped[net] for net in pair) not in own:
            missing.append((tuple(sorted(pair)), farads))
    if compared == 0:
        raise SimnetError("no coupling under 2 fF between nets named in both netlists; nothing to compare")
    return compared, missing


def net_capacitance(flat, net):
    """Every capacitor on the net or its subnodes, a coupling inside the net once."""
    return sum(farads for a, b, farads in flat.capacitors
               if net in (group_of(a), group_of(b)))


def check_networks(ours, reference, nets, allowed_lumped=(), tolerance=CAPACITANCE_TOLERANCE):
    """Rows (net, ours, reference, error, resistors, verdict) for each networked net."""
    names = {group_of(node) for node in ours.nodes()}
    mapped = {value: key for key, value in net_map(ours, reference).items()}
    resistors = Counter()
    for a, b, _ in ours.resistors:
        for net in {group_of(a), group_of(b)}:
            resistors[net] += 1
    rows = []
    for net in nets:
        own_name = net if net in names else net + "#"
        if own_name not in names:
            rows.append((net, None, None, None, 0, "missing from the netlist"))
            continue
        their_name = mapped.get(own_name)
        own = net_capacitance(ours, own_name)
        theirs = net_capacitance(reference, their_name) if their_name else None
        faults = []
        if resistors[own_name] == 0 and net not in allowed_lumped:
            faults.append("no resistor")
        error = own / theirs - 1 if theirs else None
        if error is None:
            faults.append("not in the reference")
        elif abs(error) > tolerance:
            faults.append(f"capacitance off by {100 * error:+.2f} %")
        rows.append((net, own, theirs, error, resistors[own_name], ", ".join(faults) or "ok"))
    return rows


def check_net_capacitance(ours, reference, tolerance=CAPACITANCE_TOLERANCE):
    """Rows (reference net, own net, ours, reference, error, verdict) for
    every net of the reference. A net that maps onto none of ours fails,
    since its capacitance cannot be compared."""
    mapped = net_map(ours, reference)
    theirs_nets = {group_of(node) for node in reference.nodes()}
    if not theirs_nets:
        raise SimnetError("the reference holds no net; nothing to compare")
    rows = []
    for net in sorted(theirs_nets):
        own_name = mapped.get(net)
        theirs = net_capacitance(reference, net)
        if own_name is None:
            rows.append((net, None, None, theirs, None, "not mapped"))
            continue
        own = net_capacitance(ours, own_name)
        if theirs > 0:
            error = own / theirs - 1
            verdict = "ok" if abs(error) <= tolerance else f"capacitance off by {100 * error:+.2f} %"
        else:
            error = None
            verdict = "ok" if own == 0 else f"{own * 1e15:.4g} fF where the reference has none"
        rows.append((net, own_name, own, theirs, error, verdict))
    return rows


def check_fingers(ours, reference):
    """Problems: a model and size whose summed m differs from the reference's
    count of fingers."""
    own = device_sizes(device.size() + (device.count,) for device in ours.devices)
    theirs = device_sizes(device.size() + (device.count,) for device in reference.devices)
    if not theirs:
        return ["the reference holds no device"]
    problems = []
    for size in sorted(set(own) | set(theirs), key=str):
        if own[size] != theirs[size]:
            model, w, l = size
            problems.append(f"{model} w={w} l={l}: m {own[size]} in the netlist, {theirs[size]} fingers "
                            f"in the reference")
    return problems


def compare_extraction(ours, reference, tolerance=CAPACITANCE_TOLERANCE):
    """(capacitance rows, problems) of a merged netlist against signoff's
    finger netlist of the same GDS."""
    rows = check_net_capacitance(ours, reference, tolerance)
    problems = [f"{net}: {verdict}" for net, _, _, _, _, verdict in rows if verdict != "ok"]
    return rows, problems + check_fingers(ours, reference)


def compare_files(netlist, reference, tolerance=CAPACITANCE_TOLERANCE):
    return compare_extraction(read_flat_file(netlist), read_flat_file(reference), tolerance)


def diffusion_by_net(flat):
    """m times the drain and source area and perimeter of every MOS, summed
    per net, drain and source together: {net: [um2, um]}."""
    found = defaultdict(lambda: [0.0, 0.0])
    for device in flat.devices:
        if not device.is_mos:
            continue
        for net, (area, perimeter) in _diffusion(device).items():
            found[net][0] += device.count * area
            found[net][1] += device.count * perimeter
    return found


def check_diffusion(ours, fingers, tolerance=DIFFUSION_TOLERANCE):
    """Problems: a net whose summed diffusion area or perimeter differs from
    the finger netlist's by more than the tolerance."""
    own, theirs = diffusion_by_net(ours), diffusion_by_net(fingers)
    if not theirs:
        return ["the finger netlist holds no MOS"]
    problems = []
    for net in sorted(set(own) | set(theirs)):
        for index, name in enumerate(("area", "perimeter")):
            value = own[net][index] if net in own else 0.0
            wanted = theirs[net][index] if net in theirs else 0.0
            if abs(value - wanted) > tolerance * abs(wanted) or (wanted == 0 and value != 0):
                change = f" ({100 * (value / wanted - 1):+.2f} %)" if wanted else ""
                problems.append(f"{net}: diffusion {name} {value:.6g} against {wanted:.6g} in the fingers{change}")
    return problems


def check_terminals(flat, nets):
    """Problems: a device terminal on a networked net that none of that net's
    resistors touches."""
    nets = set(nets)
    graph = {node for a, b, _ in flat.resistors for node in (a, b)}
    return [f"{device.name}: terminal {node} is not on the resistor network of {group_of(node)}"
            for device in flat.devices for node in device.nodes
            if group_of(node) in nets and node not in graph]


def check_node_shares(flat, shares, tolerance=NODE_SHARE_TOLERANCE):
    """Rows (net, nodes, worst node, its farads, its share, verdict): each
    node's capacitance, as the reduction counts it, against its share of the
    net's total, the shares being extresist's node capacitance on the full
    networks and the reduction's on the reduced ones. A node may stray from
    its share by the tolerance, and by a millionth of the net's total for
    the rounding of the written values."""
    if not shares:
        raise SimnetError("no node shares to compare")
    groups = {node: group_of(node) for node in flat.nodes()}
    rows = []
    for net, weights in sorted(shares.items()):
        found = _node_capacitance(flat, net, groups)
        total, weight = sum(found.values()), sum(weights.values())
        if total <= 0 or weight <= 0:
            rows.append((net, len(weights), None, None, None, "no capacitance"))
            continue
        stray = sorted(set(found) - set(weights))
        if stray:
            rows.append((net, len(weights), stray[0], found[stray[0]], 0.0, f"capacitance on {stray[0]}, "
                         f"which has no share"))
            continue

        def excess(node):
            share = total * weights[node] / weight
            return abs(found.get(node, 0.0) - share) - tolerance * share - 1e-6 * total

        worst = max(sorted(weights), key=excess)
        share = total * weights[worst] / weight
        verdict = "ok" if excess(worst) <= 0 else (f"{worst} holds {found.get(worst, 0.0) * 1e15:.4g} fF against "
                                                   f"its share {share * 1e15:.4g} fF")
        rows.append((net, len(weights), worst, found.get(worst, 0.0), share, verdict))
    return rows


def check_names(flat, names, schematic_ports):
    """Problems: names missing from the netlist, and ports unlike the schematic's."""
    nodes = {group_of(node) for node in flat.nodes()}
    problems = [f"name {name} missing" for name in names if name not in nodes and name + "#" not in nodes]
    if list(flat.ports) != list(schematic_ports):
        problems.append(f"ports {' '.join(flat.ports)} are not the schematic's {' '.join(schematic_ports)}")
    return problems


def device_sizes(devices):
    sizes = Counter()
    for model, w, l, count in devices:
        sizes[(model, w, l)] += count
    return sizes


def check_devices(flat, netlist, gds, leaves):
    """Problems: a netlist older than its GDS, nf other than 1, a size whose
    summed m differs from the schematic's."""
    problems = []
    netlist, gds = Path(netlist), Path(gds)
    if not gds.is_file():
        problems.append(f"GDS missing: {gds}")
    elif not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
        problems.append(f"{netlist} is older than {gds}")
    ours = []
    for device in flat.devices:
        if shorted(device.model, [group_of(node) for node in device.nodes]):
            continue
        nf = device.get("nf")
        if device.is_mos and (nf is None or value_of(nf) != 1):
            problems.append(f"{device.name} has nf={nf}")
        mult = device.get("mult")
        if device.count > 1 and (mult is None or int(round(value_of(mult))) != device.count):
            problems.append(f"{device.name} has m={device.count} and mult={mult}")
        ours.append(device.size() + (device.count,))
    own, theirs = device_sizes(ours), device_sizes(leaves)
    for size in sorted(set(own) | set(theirs), key=str):
        if own[size] != theirs[size]:
            model, w, l = size
            problems.append(f"{model} w={w} l={l}: m {own[size]} in the netlist, {theirs[size]} in the schematic")
    return problems


def check_count(flat, leaves, ratio=DEVICE_RATIO):
    """(netlist devices, schematic instances, problem or None)."""
    devices, instances = len(flat.devices), len(leaves)
    problem = None
    if instances == 0:
        problem = "the schematic holds no device"
    elif devices > ratio * instances:
        problem = f"{devices} devices, more than {ratio} times the schematic's {instances}"
    return devices, instances, problem


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _names(text):
    return [name for name in (text or "").replace(" ", ",").split(",") if name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.simnet")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--networked", default="", help="nets given resistor networks, comma separated")
    parser.add_argument("--names", default="", help="nets that must be in the netlist, comma separated")
    parser.add_argument("--lumped", default="", help="networked nets allowed to stay lumped")
    parser.add_argument("--merge-within", type=float, metavar="OHMS",
                        help="merge fingers that differ only in their nodes on a network, within OHMS of each "
                             "other in resistance from the root")
    parser.add_argument("--reference", help="signoff's c netlist of the cell, for the capacitance checks")
    args = parser.parse_args(argv)

    networked, names, allowed = _names(args.networked), _names(args.names), _names(args.lumped)
    result, problems = None, []
    try:
        result = generate(args.cell, args.gds, args.schematic, args.out, networked, allowed,
                          merge_within=args.merge_within, keep=names)
        ports, leaves = schematic_file(args.schematic, args.cell)
        flat = read_flat_file(result.out)
        print(f"simnet: wrote {result.out} and {result.lumped} in {result.seconds:.1f} s")
        print(f"simnet: {result.fingers} devices before merging, {result.lumped_devices} after, "
              f"{result.devices} with the networks, {result.resistors} resistors")
        for net in result.missed:
            print(f"simnet: no network on {net} (allowed lumped)")
        for text, reason in result.warnings:
            print(f"simnet: magic warned: {text} ({reason or 'not accepted'})")

        # diffusion per net against Magic's fingers
        fingers = read_flat_file(result.fingers_netlist)
        for path in (result.lumped, result.full, result.out):
            if path is not None:
                found = check_diffusion(read_flat_file(path), fingers)
                print(f"simnet: diffusion per net in {path.name} against the fingers: "
                      f"{'ok' if not found else f'{len(found)} nets off'}")
                problems += [f"{path.name}: {problem}" for problem in found]

        # reduced networks against the full ones
        if result.full is not None:
            full = read_flat_file(result.full)
            print(f"simnet: full networks in {result.full}: {result.full_devices} devices, "
                  f"{result.full_resistors} resistors, {len(full.nodes())} nodes; reduced: {result.devices} "
                  f"devices, {result.resistors} resistors, {len(read_flat_file(result.out).nodes())} nodes")
            print(f"simnet: {'net':8} {'C full':>10} {'reduced':>10} {'Rw full':>9} {'reduced':>9} "
                  f"{'nodes':>5} {'left':>5}  verdict")
            for net, c_full, c_reduced, r_full, r_reduced, n_full, n_reduced, verdict in \
                    check_reduction(full, read_flat_file(result.out), [magic_names([net], full)[net]
                                                                       for net in networked
                                                                       if net not in result.missed]):
                if c_full is None:
                    print(f"simnet: {net:8} {verdict}")
                else:
                    print(f"simnet: {net:8} {c_full * 1e15:8.3f}fF {c_reduced * 1e15:8.3f}fF {r_full:7.3f}Ohm "
                          f"{r_reduced:7.3f}Ohm {n_full:5d} {n_reduced:5d}  {verdict}")
                if verdict != "ok":
                    problems.append(f"reduced {net}: {verdict}")

            # terminals and node shares of both
            nets = [magic_names([net], full)[net] for net in networked if net not in result.missed]
            for name, flat_of, shares in (("full", full, result.full_shares),
                                          ("reduced", read_flat_file(result.out), result.shares)):
                problems += [f"{name} {problem}" for problem in check_terminals(flat_of, nets)]
                rows = check_node_shares(flat_of, shares)
                failed = [(net, verdict) for net, _, _, _, _, verdict in rows if verdict != "ok"]
                print(f"simnet: node capacitance of the {name} networks within "
                      f"{100 * NODE_SHARE_TOLERANCE:g} % of its share: {len(rows) - len(failed)} of {len(rows)} nets")
                problems += [f"{name} {net}: {verdict}" for net, verdict in failed]

        problems += check_names(flat, names + networked, ports)
        problems += check_devices(flat, result.out, args.gds, leaves)
        devices, instances, problem = check_count(flat, leaves)
        print(f"simnet: {devices} devices against {instances} schematic instances")
        problems += [problem] if problem else []
        if not args.reference:
            print("simnet: checks (a) and (b) against signoff's netlist skipped: no --reference")
        if args.reference:
            reference = read_flat_file(args.reference)
            compared, missing = check_couplings(flat, reference)
            print(f"simnet: {compared} couplings under 2 fF compared, {len(missing)} missing")
            problems += [f"coupling {a}-{b} ({farads * 1e15:.4f} fF) missing" for (a, b), farads in missing]
            for net, own, theirs, error, count, verdict in check_networks(flat, reference, networked, allowed):
                figures = f"{own * 1e15:.3f} fF" if own is not None else "-"
                if theirs is not None:
                    figures += f" against {theirs * 1e15:.3f} fF"
                print(f"simnet: {net}: {figures}, {count} resistors, {verdict}")
                if verdict != "ok":
                    problems.append(f"{net}: {verdict}")
    except (SimnetError, LayoutError) as error:
        problems.append(str(error))
    for problem in problems:
        print(f"simnet: FAIL {problem}", file=sys.stderr)
    if problems and result is not None:
        # a netlist that fails stays for inspection under another name, so make runs again
        for path in (result.out, result.lumped, result.full):
            if path is not None and path.exists():
                path.replace(path.with_name(path.name + ".failed"))
        print(f"simnet: moved the netlists to {result.out.name}.failed and {result.lumped.name}.failed",
              file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
