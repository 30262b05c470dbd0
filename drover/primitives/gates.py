# ============================================================================
# gates.py: two-input NAND and NOR of the reference switch select
# ============================================================================

from dataclasses import dataclass

import hdl21 as h

from drover.primitives.mos import DeviceError, Mos


@dataclass(frozen=True)
class Gate2:
    """Static CMOS NAND2 or NOR2 of one finger width and length."""

    name: str
    kind: str
    w: float = 1.0
    l: float = 0.15

    def __post_init__(self):
        if self.kind not in ("nand", "nor"):
            raise DeviceError(f"gate kind {self.kind!r} is not nand or nor")
        Mos("nfet_01v8", self.w, self.l)
        Mos("pfet_01v8", self.w, self.l)

    @property
    def ports(self):
        return ("A", "B", "Y", "VDDA", "VSSA")

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        # series devices doubled, p devices twice the n width
        if self.kind == "nand":
            n, p = Mos("nfet_01v8", self.w, self.l, 2), Mos("pfet_01v8", self.w, self.l, 2)
        else:
            n, p = Mos("nfet_01v8", self.w, self.l, 1), Mos("pfet_01v8", self.w, self.l, 4)
        middle = h.Signal(name="x")
        module.add(middle)
        a, b, y, vdd, vss = module.A, module.B, module.Y, module.VDDA, module.VSSA
        if self.kind == "nand":
            module.mpa = p.instance(d=y, g=a, s=vdd, b=vdd)
            module.mpb = p.instance(d=y, g=b, s=vdd, b=vdd)
            module.mna = n.instance(d=y, g=a, s=middle, b=vss)
            module.mnb = n.instance(d=middle, g=b, s=vss, b=vss)
        else:
            module.mpa = p.instance(d=middle, g=a, s=vdd, b=vdd)
            module.mpb = p.instance(d=y, g=b, s=middle, b=vdd)
            module.mna = n.instance(d=y, g=a, s=vss, b=vss)
            module.mnb = n.instance(d=y, g=b, s=vss, b=vss)
        return module
