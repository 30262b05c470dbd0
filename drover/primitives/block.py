# ============================================================================
# block.py: rows, gate bars, met2 tracks and rings of a cell
# ============================================================================

import json
from pathlib import Path

from drover import tech
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.guard_ring import GuardRing
from drover.primitives.mos import BAR, BAR_GAP, STRIPE, DeviceError, snap

R = tech.RULES

TRACK_PITCH = 0.50
PAD = 0.29                                  # met1 over a gate-bar mcon
PAD_PITCH = 0.60
RING_CLEARANCE = 0.40                       # ring inner edge to any other shape
TRACK_GAP = 0.45                            # last bar to the first track
BAR_GAP_BELOW = BAR_GAP + BAR               # diffusion bottom to the top of its lowest bottom bar


def tracks_above(row, nets, levels=1):
    base = row.bar_y("top", levels - 1) + BAR + TRACK_GAP
    return {net: snap(base + index * TRACK_PITCH) for index, net in enumerate(nets)}


def tracks_below(row, nets, levels=1):
    base = row.bar_y("bottom", levels - 1) - TRACK_GAP
    return {net: snap(base - index * TRACK_PITCH) for index, net in enumerate(nets)}


class Block:
    """Rows of fingers with their poly bars, pads on the left of each bar,
    met2 tracks for the source and drain nets, and guard rings."""

    def __init__(self, cell, ports, ring_nets=("VSSA", "VDDA"), pad_side=None):
        self.cell = cell
        self.ports = list(ports)
        self.ring_nets = set(ring_nets)
        self.pad_side = dict(pad_side or {})   # gate net -> "left" or "right"
        self.rows = []
        self.tracks = {}          # net -> y of the track centre
        self.pads = []            # (net, x, y) of each gate-bar pad
        self.rings = []
        self.reach = {}           # net -> y its stripes reach past their own track
        self.spans = {}           # net -> x extent of its track
        self.shapes = None        # (first, last) index of its own shapes in the script

    def add_row(self, row, group):
        self.rows.append((row, group))
        return row

    def add_track(self, net, y):
        if net in self.tracks:
            raise DeviceError(f"net {net} has two tracks")
        self.tracks[net] = snap(y)

    def shift(self, dx, dy):
        """Move rows and tracks before drawing."""
        if self.shapes is not None:
            raise DeviceError(f"{self.cell}: a drawn block cannot move")
        for row, _ in self.rows:
            row.x, row.y = snap(row.x + dx), snap(row.y + dy)
        self.tracks = {net: snap(y + dy) for net, y in self.tracks.items()}
        self.reach = {net: snap(y + dy) for net, y in self.reach.items()}

    def bbox(self, script):
        if self.shapes is None:
            raise DeviceError(f"{self.cell}: not drawn yet")
        first, last = self.shapes
        rects = script.rects[first:last]
        return (min(r.x1 for r in rects), min(r.y1 for r in rects),
                max(r.x2 for r in rects), max(r.y2 for r in rects))

    def equalize(self, nets, up=True):
        """Stripes of these nets all run to the farthest of their tracks, so
        each crosses the same tracks with the same length."""
        ys = [self.tracks[net] for net in nets]
        far = max(ys) if up else min(ys)
        for net in nets:
            self.reach[net] = far

    # layout ---------------------------------------------------------------

    def draw(self, script):
        first = len(script.rects)
        vias = {net: [] for net in self.tracks}

        # rows and their stripes
        for row, _ in self.rows:
            reach = {net: self.tracks[net] for net in row.regions if net in self.tracks}
            reach.update({net: y for net, y in self.reach.items() if net in row.regions})
            row.draw(script, reach)
            for index, net in enumerate(row.regions):
                if net in self.tracks:
                    vias[net].append(row.region_center(index))

        # gate bars: one per net and height across the rows, padded on the left
        bars = {}
        for row, _ in self.rows:
            for (side, level, net), (x1, x2) in row.bars().items():
                y = row.bar_y(side, level)
                contacts = [row.gate_center(index) for index, gate in enumerate(row.gates)
                            if (gate.side, gate.level, gate.net) == (side, level, net)]
                low, high, found = bars.get((y, net), (x1, x2, []))
                bars[(y, net)] = (min(low, x1), max(high, x2), found + contacts)
        left = min(row.x for row, _ in self.rows)
        right = max(row.x + row.width for row, _ in self.rows)
        columns = {"left": 0, "right": 0}
        for (y, net), (x1, x2, contacts) in sorted(bars.items()):
            script.rect("poly", x1, y, x2, snap(y + BAR), net)
            contact_y = snap(y + R["licon.8"])
            half = R["licon.1"] / 2
            for center in contacts:
                script.rect("polycont", snap(center - half), contact_y, snap(center + half),
                            snap(contact_y + R["licon.1"]))
            side = self.pad_side.get(net, "left")
            if side == "inline":
                self.join_inline(script, y, net, contacts, contact_y)
                continue
            if side == "left":
                pad_x = snap(left - 0.7 - columns[side] * PAD_PITCH)
                script.rect("li", snap(pad_x - PAD / 2), contact_y, snap(x2), snap(contact_y + R["licon.1"]), net)
            elif side == "right":
                pad_x = snap(right + 0.7 + columns[side] * PAD_PITCH)
                script.rect("li", snap(x1), contact_y, snap(pad_x + PAD / 2), snap(contact_y + R["licon.1"]), net)
            else:
                raise DeviceError(f"pad side {side!r} of {net} is not left, right or inline")
            columns[side] += 1
            script.rect("mcon", snap(pad_x - R["mcon.1"] / 2), contact_y, snap(pad_x + R["mcon.1"] / 2),
                        snap(contact_y + R["mcon.1"]))
            pad_y1, pad_y2 = snap(contact_y - R["met1.5"]), snap(contact_y + R["mcon.1"] + R["met1.5"])
            if net in self.tracks:
                track = self.tracks[net]
                low = min(pad_y1, snap(track - STRIPE / 2 - R["met1.5"]))
                high = max(pad_y2, snap(track + STRIPE / 2 + R["met1.5"]))
                script.rect("met1", snap(pad_x - PAD / 2), low, snap(pad_x + PAD / 2), high, net)
                vias[net].append(pad_x)
            else:
                script.rect("met1", snap(pad_x - PAD / 2), pad_y1, snap(pad_x + PAD / 2), pad_y2, net)
                if net in self.ports:
                    script.label(net, "met1", snap(pad_x - PAD / 2), pad_y1, snap(pad_x + PAD / 2), pad_y2)
            self.pads.append((net, pad_x, contact_y))

        # met2 tracks with their vias
        half = STRIPE / 2
        for net, y in self.tracks.items():
            if not vias[net]:
                raise DeviceError(f"track {net} joins nothing")
            for x in vias[net]:
                script.rect("via1", snap(x - half), snap(y - half), snap(x + half), snap(y + half))
            x1 = snap(min(vias[net]) - half - 0.04)
            x2 = snap(max(vias[net]) + half + 0.04)
            script.rect("met2", x1, snap(y - half), x2, snap(y + half), net)
            self.spans[net] = (x1, x2)
            if net in self.ports and net not in self.ring_nets:
                script.label(net, "met2", x1, snap(y - half), snap(x1 + STRIPE), snap(y + half))
        self.shapes = (first, len(script.rects))

    def join_inline(self, script, y, net, contacts, contact_y):
        """A diode's bar joins its own drain in li, with no pad: from the
        nearest bar contact along the bar, then across the gap to the row."""
        joined = False
        half = R["licon.1"] / 2
        for row, _ in self.rows:
            levels = {(gate.side, gate.level) for gate in row.gates if gate.net == net}
            if not any(row.bar_y(side, level) == y for side, level in levels):
                continue
            for index, region in enumerate(row.regions):
                if region != net:
                    continue
                x = row.region_center(index)
                nearest = min(contacts, key=lambda c: abs(c - x))
                script.rect("li", snap(min(x, nearest) - half - R["li.5"]), contact_y,
                            snap(max(x, nearest) + half + R["li.5"]), snap(contact_y + R["licon.1"]), net)
                middle = snap(row.y + row.w / 2)
                low, high = sorted((middle, contact_y))
                script.rect("li", snap(x - half), low, snap(x + half), snap(high + R["licon.1"]), net)
                joined = True
        if not joined:
            raise DeviceError(f"bar {net} has no region of its own net to join inline")

    def ring_around(self, script, kind, net, label=True, margin=RING_CLEARANCE, box=None):
        x1, y1, x2, y2 = box or script.bbox()
        ring = GuardRing(kind, net, snap(x1 - margin), snap(y1 - margin), snap(x2 + margin), snap(y2 + margin))
        ring.draw(script, label=label and net in self.ports)
        self.rings.append(ring)
        return ring

    def tie_to_ring(self, script, net, ring):
        """Run the net's track left onto the ring's metal1 with a via."""
        y = self.tracks[net]
        half = STRIPE / 2
        x = snap(ring.x1 - RING_WIDTH / 2)
        script.rect("via1", snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        script.rect("met2", snap(x - half - 0.04), snap(y - half), snap(self.spans[net][0] + STRIPE), snap(y + half), net)

    def group_boxes(self):
        found = {}
        for row, group in self.rows:
            if group:
                box = [row.x, row.y, snap(row.x + row.width), row.top]
                found.setdefault(group, []).append(box)
        return found

    def write_groups(self, path, gds, ring_of):
        write_groups(path, self.cell, gds, self.group_boxes(), ring_of)


def write_groups(path, cell, gds, boxes, ring_of):
    """The groups file of the guard-ring check. boxes maps a group name to
    its diffusion boxes, ring_of to the net of the ring that holds it."""
    groups = [{"name": name, "net": ring_of[name], "layer": "diff", "boxes": found}
              for name, found in boxes.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"cell": cell, "gds": str(gds), "groups": groups}, indent=2) + "\n")
