# ============================================================================
# resistor.py: high-sheet poly resistor of the kit
# ============================================================================

from dataclasses import dataclass

from sky130_hdl21.primitives import (PP_PREC_0p35, PP_PREC_0p69, PP_PREC_1p41,
                                     Sky130PrecResParams)

from drover import tech
from drover.primitives.mos import MCON_PITCH, DeviceError, contact_column, snap

#           primitive       model name
WIDTHS = {
    0.35: (PP_PREC_0p35, "sky130_fd_pr__res_high_po_0p35"),
    0.69: (PP_PREC_0p69, "sky130_fd_pr__res_high_po_0p69"),
    1.41: (PP_PREC_1p41, "sky130_fd_pr__res_high_po_1p41"),
}

R = tech.RULES

# The slot sits li.5 inside each head and the kit measures l between the
# slots, so the xhrpoly body is drawn li.5 short at each end. Magic extracts
# l as the body plus 0.16 um.
SLOT_INSET = R["li.5"]
HEAD       = snap(R["licon.1c"] + 2 * SLOT_INSET)

# Clearance of body and heads to any other diff, tap or poly. N+ diffusion
# needs the most because its nsdm must clear the rpm (rpm.3 + rpm.6 + nsd.5a).
KEEP_OUT   = snap(max(R["poly.9"], R["rpm.3"] + R["rpm.6"] + R["nsd.5a"]))


@dataclass(frozen=True)
class PolyResistor:
    w: float
    l: float

    def __post_init__(self):
        if self.w not in WIDTHS:
            raise DeviceError(f"w {self.w} um is not one of the kit's widths {sorted(WIDTHS)}")
        if not self.l >= 0.5:
            raise DeviceError(f"l {self.l} um is under 0.5 um")

    @property
    def model(self):
        return WIDTHS[self.w][1]

    def instance(self, **ports):
        return WIDTHS[self.w][0](Sky130PrecResParams(l=self.l))(**ports)

    # drawing --------------------------------------------------------------

    # Magic holds every xhrpoly edge to rpm.1b, the body length too, so the
    # shortest drawable l is 0.51 um although the model takes 0.5 um.
    @property
    def body_length(self):
        if not tech.on_grid(self.l):
            raise DeviceError(f"l {self.l} um is off the {tech.GRID} um grid")
        body = snap(self.l - 2 * SLOT_INSET)
        if body < R["rpm.1b"]:
            raise DeviceError(f"l {self.l} um leaves a body under {R['rpm.1b']} um")
        return body

    @property
    def footprint(self):
        """Width and height of the keep-out box, which also holds the rpm."""
        width = snap(max(R["rpm.1a"], self.w + 2 * KEEP_OUT))
        height = snap(self.body_length + 2 * HEAD + 2 * KEEP_OUT)
        return width, height

    def draw(self, script, x, y, p, n):
        """Paint the body upright in the footprint whose lower left corner is
        (x, y), p at the bottom head and n at the top. Returns the metal1 box
        of each head by net."""
        if not p or not n or p == n:
            raise DeviceError(f"a resistor needs two different terminal nets, not {p!r} and {n!r}")
        bottom, top = self._paint(script, x, y, p, n)
        return {p: bottom, n: top}

    def draw_dummy(self, script, x, y, net):
        """The same body with both heads on one net, to stand at the end of a
        row. Returns the metal1 boxes of its bottom and top heads."""
        if not net:
            raise DeviceError("a dummy resistor needs a net")
        return self._paint(script, x, y, net, net)

    def _paint(self, script, x, y, low_net, high_net):
        if not (tech.on_grid(x) and tech.on_grid(y)):
            raise DeviceError(f"resistor corner ({x}, {y}) is off the {tech.GRID} um grid")
        width, _ = self.footprint
        x1 = snap(x + (width - self.w) / 2)
        x2 = snap(x1 + self.w)
        bottom = snap(y + KEEP_OUT)
        body_low = snap(bottom + HEAD)
        body_high = snap(body_low + self.body_length)

        # Magic cuts the slot long side up in a head under 2 um wide, so the
        # body must run in y.
        script.rect("hrpoly", x1, body_low, x2, body_high)
        heads = []
        for net, low in ((low_net, bottom), (high_net, body_high)):
            high = snap(low + HEAD)
            script.rect("hrpolyc", x1, low, x2, high, net)
            columns = contact_column(x1, x2, R["mcon.1"], MCON_PITCH, R["met1.5"])
            rows = contact_column(low, high, R["mcon.1"], MCON_PITCH, R["met1.5"])
            for left in columns:
                for base in rows:
                    script.rect("mcon", left, base, snap(left + R["mcon.1"]), snap(base + R["mcon.1"]))
            script.rect("met1", x1, low, x2, high, net)
            heads.append((x1, low, x2, high))
        return heads
