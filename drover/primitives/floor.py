# ============================================================================
# floor.py: bands of blocks joined by metal3 trunks
# ============================================================================

from collections import defaultdict

from drover import tech
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.mos import STRIPE, DeviceError, snap

R = tech.RULES

VIA1        = tech.CONTACT["via1"]
VIA2        = tech.CONTACT["via2"]
TRUNK       = 0.42                       # met3 width, encloses via2 by met3.4
TRUNK_PITCH = 0.80
TRUNK_LEAST = 0.60                       # length that keeps met3.6 (0.24 um2)
M2_PAD_X    = snap(VIA2 + 2 * 0.085)     # met2 around a via2, long side along the track
M2_PAD_Y    = snap(VIA2 + 2 * R["via2.4"])
CHANNEL     = 1.0                        # widest shape to the first trunk
SHORT_LAYERS = ("poly", "li", "met1", "met2", "met3")


class Floor:
    """The trunks of blocks stacked in y: every track that leaves its block
    runs out in met2 to a met3 trunk in the left or right channel."""

    def __init__(self, script):
        self.script = script
        self.sides = {}          # net -> "left" or "right"
        self.trunks = {}         # net -> x of the trunk centre
        self.points = defaultdict(list)   # net -> y of each via2 on its trunk

    def assign(self, left, right):
        """Trunk order from the inside out on each side."""
        self.order = {"left": list(left), "right": list(right)}
        for side, nets in self.order.items():
            for net in nets:
                if net in self.sides:
                    raise DeviceError(f"net {net} has two trunks")
                self.sides[net] = side

    def place_trunks(self, axis=0.0):
        """Channels at equal distances from the axis, so mirror nets run
        out over equal lengths."""
        x1, _, x2, _ = self.script.bbox()
        reach = max(axis - x1, x2 - axis)
        for index, net in enumerate(self.order["left"]):
            self.trunks[net] = snap(axis - reach - CHANNEL - TRUNK / 2 - index * TRUNK_PITCH)
        for index, net in enumerate(self.order["right"]):
            self.trunks[net] = snap(axis + reach + CHANNEL + TRUNK / 2 + index * TRUNK_PITCH)

    # track ends ------------------------------------------------------------

    def run_out(self, block, net):
        """Carry a block's track of the net to its trunk."""
        if net not in self.trunks:
            raise DeviceError(f"net {net} has no trunk")
        if net not in block.tracks:
            raise DeviceError(f"block {block.cell} has no track of {net}")
        y = block.tracks[net]
        x1, x2 = block.spans[net]
        x = self.trunks[net]
        half = STRIPE / 2
        if self.sides[net] == "left":
            self.script.rect("met2", snap(x - M2_PAD_X / 2), snap(y - half), x1, snap(y + half), net)
        else:
            self.script.rect("met2", x2, snap(y - half), snap(x + M2_PAD_X / 2), snap(y + half), net)
        self.via2(net, x, y)

    def via2(self, net, x, y):
        self.script.rect("met2", snap(x - M2_PAD_X / 2), snap(y - M2_PAD_Y / 2),
                         snap(x + M2_PAD_X / 2), snap(y + M2_PAD_Y / 2), net)
        self.script.rect("via2", snap(x - VIA2 / 2), snap(y - VIA2 / 2), snap(x + VIA2 / 2), snap(y + VIA2 / 2))
        self.points[net].append(y)

    def tap_ring(self, ring, inset=1.0):
        """Join a ring to its net's trunk through via1 on its bottom side,
        inset from the corner on the trunk's side, and a met2 stub."""
        net = ring.net
        x = self.trunks[net]
        ox1, oy1, ox2, _ = ring.outer
        via_x = snap(ox1 + inset) if self.sides[net] == "left" else snap(ox2 - inset)
        y = snap(oy1 + RING_WIDTH / 2)
        half = VIA1 / 2
        self.script.rect("via1", snap(via_x - half), snap(y - half), snap(via_x + half), snap(y + half))
        low, high = sorted((via_x, x))
        self.script.rect("met2", snap(low - M2_PAD_X / 2), snap(y - STRIPE / 2), snap(high + M2_PAD_X / 2),
                         snap(y + STRIPE / 2), net)
        self.via2(net, x, y)

    # trunks ----------------------------------------------------------------

    def draw_trunks(self, labels=()):
        extents = {}
        for net, ys in self.points.items():
            if len(ys) < 2 and net not in labels:
                raise DeviceError(f"trunk {net} joins only {len(ys)} point")
            x = self.trunks[net]
            y1, y2 = snap(min(ys) - TRUNK / 2), snap(max(ys) + TRUNK / 2)
            if y2 - y1 < TRUNK_LEAST:
                y1, y2 = snap((y1 + y2 - TRUNK_LEAST) / 2), snap((y1 + y2 + TRUNK_LEAST) / 2)
            self.script.rect("met3", snap(x - TRUNK / 2), y1, snap(x + TRUNK / 2), y2, net)
            extents[net] = (snap(x - TRUNK / 2), y1, snap(x + TRUNK / 2), y2)
        for net in labels:
            x1, y1, x2, y2 = extents[net]
            self.script.label(net, "met3", x1, y1, x2, snap(y1 + TRUNK))
        return extents


# ---------------------------------------------------------------------------
# Generator self-check
# ---------------------------------------------------------------------------

def find_shorts(script, layers=SHORT_LAYERS, limit=20):
    """Pairs of shapes of different nets that touch on one layer. Shapes
    with no net (contacts, diffusion) are left to LVS."""
    found = []
    bucket = 5.0
    for layer in layers:
        grid = defaultdict(list)
        shapes = [r for r in script.rects if r.layer == layer and r.net]
        for index, r in enumerate(shapes):
            for i in range(int(r.x1 // bucket), int(r.x2 // bucket) + 1):
                for j in range(int(r.y1 // bucket), int(r.y2 // bucket) + 1):
                    grid[(i, j)].append(index)
        seen = set()
        for members in grid.values():
            for a in range(len(members)):
                for b in range(a + 1, len(members)):
                    first, second = shapes[members[a]], shapes[members[b]]
                    if first.net == second.net:
                        continue
                    key = (min(members[a], members[b]), max(members[a], members[b]))
                    if key in seen:
                        continue
                    seen.add(key)
                    if (first.x1 <= second.x2 and second.x1 <= first.x2
                            and first.y1 <= second.y2 and second.y1 <= first.y2):
                        found.append((layer, first, second))
                        if len(found) >= limit:
                            return found
    return found


def refuse_shorts(script, cell, shown=5):
    """Fail when any two shapes of different nets touch."""
    shorts = find_shorts(script)
    if shorts:
        text = "; ".join(f"{layer} {one.net}/{two.net} at ({one.x1}, {one.y1})" for layer, one, two in shorts[:shown])
        raise DeviceError(f"{cell}: generator shorts: {text}")
