# ============================================================================
# stack.py: ringed blocks joined by metal3 risers
# ============================================================================

from dataclasses import dataclass

from drover import tech
from drover.magic import MagicScript
from drover.primitives.block import RING_CLEARANCE
from drover.primitives.guard_ring import WIDTH as RING_WIDTH
from drover.primitives.mos import STRIPE, DeviceError, snap

R = tech.RULES

VIA1 = tech.CONTACT["via1"]
VIA2 = tech.CONTACT["via2"]

RISER        = 0.42                        # met3 width
RISER_PITCH  = 0.72                        # centre to centre of two risers
RISER_GAP    = R["met3.2"]                 # end to end in one column
RISER_LEAST  = 0.60                        # met3.6 area at RISER wide
PAD_LONG     = snap(R["via2.1a"] + 2 * 0.085)   # met2 around a via2 cut, via2.4a along it
PAD_SHORT    = VIA2                             # the same, via2.4 across
COLUMN       = PAD_SHORT                   # met2 column of a hop or a pin
CORNER       = 0.45                        # ring tap to the ring's outer corner
STACK_GAP    = 0.60                        # p ring to n ring, outer edges
MERGE_GAP    = 0.30                        # two n rings whose wells merge
WELL_GAP     = 1.70                        # two n rings with wells nwell.2a apart
OUTER        = RING_CLEARANCE + RING_WIDTH  # block bbox to ring outer edge


# ---------------------------------------------------------------------------
# Blocks in rings
# ---------------------------------------------------------------------------

@dataclass
class Unit:
    """One block in its own ring. make builds the block at the origin,
    undrawn; dx and dy move it before it is drawn."""

    group: str
    kind: str                 # ring kind, "p" or "n"
    net: str                  # ring net
    make: object
    tie: str = None           # rail track run onto the ring
    dx: float = 0.0
    dy: float = 0.0
    block: object = None
    ring: object = None
    _origin: tuple = None

    def origin_bbox(self):
        if self._origin is None:
            scratch = MagicScript("probe")
            block = self.make()
            block.draw(scratch)
            self._origin = block.bbox(scratch)
        return self._origin

    def bbox(self):
        x1, y1, x2, y2 = self.origin_bbox()
        return (snap(x1 + self.dx), snap(y1 + self.dy), snap(x2 + self.dx), snap(y2 + self.dy))

    def outer(self):
        x1, y1, x2, y2 = self.bbox()
        return (snap(x1 - OUTER), snap(y1 - OUTER), snap(x2 + OUTER), snap(y2 + OUTER))

    def move(self, dx=0.0, dy=0.0):
        self.dx, self.dy = snap(self.dx + dx), snap(self.dy + dy)

    def draw(self, script):
        block = self.make()
        block.shift(self.dx, self.dy)
        block.draw(script)
        ring = block.ring_around(script, self.kind, self.net, label=False, box=block.bbox(script))
        if self.tie:
            block.tie_to_ring(script, self.tie, ring)
        self.block, self.ring = block, ring
        return ring

    def group_boxes(self):
        boxes = []
        for box in self.block.group_boxes().values():
            boxes.extend(box)
        return boxes


def stack(lower, upper):
    """Upper unit above the lower one, left edges of their rings aligned."""
    lx1, _, _, ly2 = lower.outer()
    ux1, uy1, _, _ = upper.outer()
    upper.move(lx1 - ux1, ly2 + STACK_GAP - uy1)


def span_of(units):
    boxes = [unit.outer() for unit in units]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def bridge(script, left, right):
    """Join two rings of one net that face each other across a gap with
    met1 over their common height."""
    if left.net != right.net:
        raise DeviceError(f"bridge between rings of {left.net} and {right.net}")
    lx1, ly1, lx2, ly2 = left.outer
    rx1, ry1, rx2, ry2 = right.outer
    y1, y2 = max(ly1, ry1), min(ly2, ry2)
    if y2 - y1 < RING_WIDTH or rx1 < lx2:
        raise DeviceError(f"rings of {left.net} at x {lx2} and {rx1} do not face each other")
    script.rect("met1", snap(lx2 - RING_WIDTH), y1, snap(rx1 + RING_WIDTH), y2, left.net)


# ---------------------------------------------------------------------------
# Taps and risers
# ---------------------------------------------------------------------------

@dataclass
class Tap:
    """A via2 on the riser at height y, with its centre anywhere in x1..x2.
    A track tap runs its track out to the via; a ring tap stacks a via1
    under it; a plain tap only gets the met2 pad."""

    y: float
    x1: float
    x2: float
    kind: str = "plain"
    span: tuple = None        # x extent of the track of a track tap


def track_tap(unit, net, x1=None, x2=None):
    block = unit.block
    if net not in block.tracks:
        raise DeviceError(f"{unit.group} has no track of {net}")
    bx1, _, bx2, _ = unit.bbox()
    x1 = bx1 if x1 is None else x1
    x2 = bx2 if x2 is None else x2
    return Tap(block.tracks[net], snap(x1 + PAD_LONG / 2), snap(x2 - PAD_LONG / 2), "track", block.spans[net])


def strap_tap(y, x1, x2):
    return Tap(y, snap(x1 + PAD_LONG / 2), snap(x2 - PAD_LONG / 2), "track", (x1, x2))


def ring_tap(ring, x1=None, x2=None):
    """On the bottom side of a ring, clear of its corners."""
    ox1, oy1, ox2, _ = ring.outer
    x1 = ox1 if x1 is None else x1
    x2 = ox2 if x2 is None else x2
    return Tap(snap(oy1 + RING_WIDTH / 2), snap(x1 + CORNER), snap(x2 - CORNER), "ring")


@dataclass
class Riser:
    net: str
    taps: list
    low: float = None         # the column is held down to here (met2 below the riser)
    high: float = None        # and up to here
    x: float = None
    name: str = ""

    def __post_init__(self):
        if not self.taps:
            raise DeviceError(f"riser {self.name or self.net} has no tap")

    def interval(self):
        return max(tap.x1 for tap in self.taps), min(tap.x2 for tap in self.taps)

    def extent(self):
        """y extent of the met3."""
        ys = [tap.y for tap in self.taps]
        y1, y2 = snap(min(ys) - RISER / 2), snap(max(ys) + RISER / 2)
        if y2 - y1 < RISER_LEAST:
            middle = (y1 + y2) / 2
            y1, y2 = snap(middle - RISER_LEAST / 2), snap(middle + RISER_LEAST / 2)
        return y1, y2

    def held(self):
        y1, y2 = self.extent()
        return (min(y1, self.low) if self.low is not None else y1,
                max(y2, self.high) if self.high is not None else y2)


def place_risers(risers, lanes):
    """Give every riser a lane: a place on a half-pitch grid from lanes[0]
    up to lanes[1], inside its taps' common range, and RISER_PITCH from
    any riser whose column it meets in y. A search with the fewest choices
    first, so a crowded row is tried before the open ones."""
    lane1, lane2 = lanes
    step = RISER_PITCH / 2
    count = int((lane2 - lane1) // step + 1e-9) + 1
    places = [snap(lane1 + index * step) for index in range(count)]
    options = {}
    for riser in risers:
        low, high = riser.interval()
        options[id(riser)] = [x for x in places if low - 1e-9 <= x <= high + 1e-9]
        if not options[id(riser)]:
            raise DeviceError(f"riser {riser.name or riser.net} has no lane in {low:.3f}..{high:.3f}")
    meets = {id(riser): [other for other in risers if other is not riser
                         and other.held()[0] < riser.held()[1] + RISER_GAP
                         and riser.held()[0] < other.held()[1] + RISER_GAP] for riser in risers}
    chosen = {}

    def free(riser):
        taken = [chosen[id(other)] for other in meets[id(riser)] if id(other) in chosen]
        return [x for x in options[id(riser)] if all(abs(x - other) >= RISER_PITCH - 1e-9 for other in taken)]

    def search():
        open_risers = [riser for riser in risers if id(riser) not in chosen]
        if not open_risers:
            return True
        riser = min(open_risers, key=lambda r: len(free(r)))
        for x in free(riser):
            chosen[id(riser)] = x
            if search():
                return True
            del chosen[id(riser)]
        return False

    if not search():
        names = ", ".join(f"{riser.name or riser.net} ({len(options[id(riser)])})" for riser in risers)
        raise DeviceError(f"no lanes for every riser: {names}")
    for riser in risers:
        riser.x = chosen[id(riser)]
    return risers


def draw_risers(script, risers):
    half = RISER / 2
    for riser in risers:
        if riser.x is None:
            raise DeviceError(f"riser {riser.name or riser.net} is not placed")
        x = riser.x
        y1, y2 = riser.extent()
        script.rect("met3", snap(x - half), y1, snap(x + half), y2, riser.net)
        for tap in riser.taps:
            via(script, riser.net, x, tap.y)
            if tap.kind == "ring":
                script.rect("via1", snap(x - VIA1 / 2), snap(tap.y - VIA1 / 2), snap(x + VIA1 / 2),
                            snap(tap.y + VIA1 / 2))
            elif tap.kind == "track":
                first, last = tap.span
                if x < first:
                    script.rect("met2", x, snap(tap.y - STRIPE / 2), first, snap(tap.y + STRIPE / 2), riser.net)
                elif x > last:
                    script.rect("met2", last, snap(tap.y - STRIPE / 2), x, snap(tap.y + STRIPE / 2), riser.net)


def via(script, net, x, y, upright=False):
    """via2 with its met2 pad, the long side across unless upright."""
    across, along = (PAD_SHORT, PAD_LONG) if upright else (PAD_LONG, PAD_SHORT)
    script.rect("met2", snap(x - across / 2), snap(y - along / 2), snap(x + across / 2), snap(y + along / 2), net)
    script.rect("via2", snap(x - VIA2 / 2), snap(y - VIA2 / 2), snap(x + VIA2 / 2), snap(y + VIA2 / 2))


def column(script, net, x, y1, y2):
    """Upright met2 from y1 to y2."""
    low, high = sorted((y1, y2))
    script.rect("met2", snap(x - COLUMN / 2), snap(low), snap(x + COLUMN / 2), snap(high), net)
