# ============================================================================
# diff_pair.py: matched differential pair with a common source
# ============================================================================

from dataclasses import dataclass

import hdl21 as h

from drover.primitives.mos import DeviceError, Mos


@dataclass(frozen=True)
class DiffPair:
    name: str
    device: str
    w: float
    l: float
    fingers: int
    dummies: int = 2
    split_sources: bool = False

    def __post_init__(self):
        Mos(self.device, self.w, self.l, self.fingers)
        if self.fingers % 2:
            raise DeviceError(f"fingers per side must be even for a common centroid, not {self.fingers}")

    @property
    def half(self):
        return Mos(self.device, self.w, self.l, self.fingers)

    @property
    def ports(self):
        sources = ("s1", "s2") if self.split_sources else ("s",)
        return ("d1", "d2", "g1", "g2") + sources + ("b",)

    def schematic(self):
        """A split-source pair leaves each source to its own tail, for degeneration."""
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        first = module.s1 if self.split_sources else module.s
        second = module.s2 if self.split_sources else module.s
        module.m1 = self.half.instance(d=module.d1, g=module.g1, s=first, b=module.b)
        module.m2 = self.half.instance(d=module.d2, g=module.g2, s=second, b=module.b)
        return module
