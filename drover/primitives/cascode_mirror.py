# ============================================================================
# cascode_mirror.py: cascoded current mirror with matched branches
# ============================================================================

from dataclasses import dataclass

import hdl21 as h

from drover.primitives.mos import DeviceError, Mos


@dataclass(frozen=True)
class Branch:
    name: str
    fingers: int
    cascode_fingers: int
    diode: bool = False


@dataclass(frozen=True)
class CascodeMirror:
    """Mirror devices on the rail, cascodes above them. A diode branch ties
    the mirror gate to its own output, below the cascode, so the reference
    sees the same drain voltage as every output."""

    name: str
    device: str
    w: float
    l: float
    l_cascode: float
    branches: tuple

    def __post_init__(self):
        names = [branch.name for branch in self.branches]
        if not names:
            raise DeviceError("a cascode mirror needs at least one branch")
        if len(set(names)) != len(names):
            raise DeviceError(f"branch names repeat: {names}")
        if sum(branch.diode for branch in self.branches) > 1:
            raise DeviceError("a cascode mirror has at most one diode branch")
        for branch in self.branches:
            self.mirror(branch)
            self.cascode(branch)

    def mirror(self, branch):
        return Mos(self.device, self.w, self.l, branch.fingers)

    def cascode(self, branch):
        return Mos(self.device, self.w, self.l_cascode, branch.cascode_fingers)

    @property
    def diode(self):
        return next((branch for branch in self.branches if branch.diode), None)

    @property
    def ports(self):
        names = ["rail", "cascode"] + [branch.name for branch in self.branches]
        if self.diode is None:
            names.insert(1, "gate")
        return names

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        gate = module.gate if self.diode is None else getattr(module, self.diode.name)
        for branch in self.branches:
            middle = h.Signal(name=f"{branch.name}_mid")
            module.add(middle)
            output = getattr(module, branch.name)
            setattr(module, f"m_{branch.name}", self.mirror(branch).instance(
                d=middle, g=gate, s=module.rail, b=module.rail))
            setattr(module, f"c_{branch.name}", self.cascode(branch).instance(
                d=output, g=module.cascode, s=middle, b=module.rail))
        return module
