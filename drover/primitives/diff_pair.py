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

    def schematic(self, wiring=None):
        """A split-source pair leaves each source to its own tail, for
        degeneration. wiring maps ports to the capacitance that the layout
        adds, for a netlist simulated before layout."""
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        first = module.s1 if self.split_sources else module.s
        second = module.s2 if self.split_sources else module.s
        module.m1 = self.half.instance(d=module.d1, g=module.g1, s=first, b=module.b)
        module.m2 = self.half.instance(d=module.d2, g=module.g2, s=second, b=module.b)
        if wiring:
            from drover.primitives.wiring import add_wiring
            add_wiring(module, wiring, module.b)
        return module


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def centroid_units(counts):
    """Units in a row that puts every name's centroid on the middle: each
    name's units split evenly about the centre, at most one odd name in it."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise DeviceError(f"only one branch may have an odd unit count, not {', '.join(odd)}")
    half, left = [], {name: count // 2 for name, count in counts.items()}
    while any(left.values()):
        for name in counts:
            if left[name]:
                half.append(name)
                left[name] -= 1
    middle = [odd[0]] if odd else []
    return half + middle + half[::-1]


def pair_row(device, w, l, fingers, nets, dummies=1):
    """One row, ABBA in two-finger units that share a drain, with the common
    source between units and dummies tied to the source at both ends.
    nets: d1, d2, g1, g2, s."""
    from drover.primitives.mos import Gate, MosRow
    if fingers % 4:
        raise DeviceError(f"a common-centroid row needs fingers per side in fours, not {fingers}")
    units = centroid_units({"1": fingers // 2, "2": fingers // 2})
    source = nets["s"]
    regions, gates = [source], []
    for _ in range(dummies):
        gates.append(Gate(source, "", "bottom", 1))
        regions.append(source)
    for unit in units:
        gate = Gate(nets["g" + unit], "m" + unit, "top" if unit == "1" else "bottom")
        gates += [gate, gate]
        regions += [nets["d" + unit], source]
    for _ in range(dummies):
        gates.append(Gate(source, "", "bottom", 1))
        regions.append(source)
    return MosRow(device, w, l, regions, gates)
