# ============================================================================
# guard_ring.py: closed tap ring with li and metal1 over it
# ============================================================================

from dataclasses import dataclass

from drover import tech
from drover.primitives.mos import DeviceError, contact_column, snap

R = tech.RULES

WIDTH = snap(R["licon.1"] + 2 * R["licon.5c"])   # tap, li and met1 of the ring
NWELL_MARGIN = R["difftap.10"]

KINDS = {
    #        tap     contact  well
    "p": ("ptap", "ptapc", False),
    "n": ("ntap", "ntapc", True),
}


@dataclass(frozen=True)
class GuardRing:
    """A ring whose inner edge lies at (x1, y1, x2, y2)."""

    kind: str
    net: str
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.kind not in KINDS:
            raise DeviceError(f"ring kind {self.kind!r} is not p or n")
        if self.x2 - self.x1 < 1.0 or self.y2 - self.y1 < 1.0:
            raise DeviceError("a ring hole must be at least 1 um on each side")

    @property
    def outer(self):
        return (snap(self.x1 - WIDTH), snap(self.y1 - WIDTH), snap(self.x2 + WIDTH), snap(self.y2 + WIDTH))

    def sides(self):
        ox1, oy1, ox2, oy2 = self.outer
        return [
            (ox1, oy1, ox2, self.y1),        # bottom
            (ox1, self.y2, ox2, oy2),        # top
            (ox1, self.y1, self.x1, self.y2),  # left
            (self.x2, self.y1, ox2, self.y2),  # right
        ]

    def draw(self, script, label=True):
        tap, contact, well = KINDS[self.kind]
        ox1, oy1, ox2, oy2 = self.outer
        if well:
            margin = NWELL_MARGIN
            script.rect("nwell", snap(ox1 - margin), snap(oy1 - margin), snap(ox2 + margin), snap(oy2 + margin))
        for x1, y1, x2, y2 in self.sides():
            script.rect(tap, x1, y1, x2, y2)
            script.rect("li", x1, y1, x2, y2, self.net)
            script.rect("met1", x1, y1, x2, y2, self.net)

        # contacts along each side, clear of the corners
        half = R["licon.1"] / 2
        for x1, y1, x2, y2 in self.sides():
            horizontal = x2 - x1 > y2 - y1
            if horizontal:
                middle = snap((y1 + y2) / 2)
                along = contact_column(x1 + WIDTH, x2 - WIDTH, R["licon.1"], R["licon.1"] + R["licon.2"], 0.06)
                mcons = contact_column(x1 + WIDTH, x2 - WIDTH, R["mcon.1"], R["mcon.1"] + R["mcon.2"], 0.06)
                for left in along:
                    script.rect(contact, left, snap(middle - half), snap(left + R["licon.1"]), snap(middle + half))
                for left in mcons:
                    script.rect("mcon", left, snap(middle - half), snap(left + R["mcon.1"]), snap(middle + half))
            else:
                middle = snap((x1 + x2) / 2)
                along = contact_column(y1 + 0.06, y2 - 0.06, R["licon.1"], R["licon.1"] + R["licon.2"], 0.06)
                mcons = contact_column(y1 + 0.06, y2 - 0.06, R["mcon.1"], R["mcon.1"] + R["mcon.2"], 0.06)
                for bottom in along:
                    script.rect(contact, snap(middle - half), bottom, snap(middle + half), snap(bottom + R["licon.1"]))
                for bottom in mcons:
                    script.rect("mcon", snap(middle - half), bottom, snap(middle + half), snap(bottom + R["mcon.1"]))
        if label:
            x1, y1, x2, y2 = self.sides()[0]
            script.label(self.net, "met1", x1, y1, snap(x1 + WIDTH), y2)
