# ============================================================================
# cascode_mirror.py: cascoded current mirror with matched branches
# ============================================================================

from dataclasses import dataclass

import hdl21 as h

from drover import tech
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

    def schematic(self, wiring=None):
        """wiring maps ports to the capacitance that the layout adds, for a
        netlist simulated before layout."""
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
        if wiring:
            from drover.primitives.wiring import add_wiring
            add_wiring(module, wiring, module.rail)
        return module


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

ISLAND_SPACE = 0.40      # diff to diff between cascode islands


def mirror_row(mirror, units, rail, gate, x, y, dummies):
    """Two-finger units in the given order on the rail, each unit's drain
    named <branch>_mid, with dummies tied to the rail at both ends."""
    from drover.primitives.mos import Gate, MosRow

    regions, gates = [rail], []
    for _ in range(dummies):
        gates.append(Gate(rail, "", "bottom", 1))
        regions.append(rail)
    for unit in units:
        finger = Gate(gate, "m_" + unit, "bottom")
        gates += [finger, finger]
        regions += [unit + "_mid", rail]
    for _ in range(dummies):
        gates.append(Gate(rail, "", "bottom", 1))
        regions.append(rail)
    return MosRow(mirror.device, mirror.w, mirror.l, regions, gates, x, y)

def mirror_rows(mirror, rail, gate, cascode, x=0.0, y=0.0, gap=4.0, dummies=1):
    """The mirror fingers in one row on the rail, two-finger units sharing a
    drain and placed about a common centroid, and above it one island of
    cascode fingers per unit. Unit drains are named <branch>_mid."""
    from drover.primitives.diff_pair import centroid_units
    from drover.primitives.mos import Gate, MosRow, snap

    counts, cascodes = {}, {}
    for branch in mirror.branches:
        if branch.fingers % 2 or branch.cascode_fingers % 2:
            raise DeviceError(f"branch {branch.name}: fingers come in two-finger units")
        counts[branch.name] = branch.fingers // 2
        cascodes[branch.name] = branch.cascode_fingers // 2
    units = centroid_units(counts)

    lower = mirror_row(mirror, units, rail, gate, x, y, dummies)

    # cascode islands in their own common-centroid order, centred over the row
    order = centroid_units(cascodes)
    sample = MosRow(mirror.device, mirror.w, mirror.l_cascode, ["a", "b", "a"],
                    [Gate(cascode, "", "top")] * 2)
    pitch = snap(sample.width + ISLAND_SPACE)
    start = snap(x + (lower.width - (len(order) * pitch - ISLAND_SPACE)) / 2)

    # The unit drains rise and the island sources fall through one channel,
    # so the islands slide until no two of those stripes share an x.
    rising = [lower.region_center(index) for index, net in enumerate(lower.regions) if net != rail]
    clear = tech.CONTACT["via1"] + tech.RULES["met1.2"]
    for step in range(int(pitch / tech.GRID)):
        offset = snap(step * 4 * tech.GRID)
        falling = []
        for index in range(len(order)):
            left = start + offset + index * pitch
            island = MosRow(mirror.device, mirror.w, mirror.l_cascode, ["a", "b", "a"],
                            [Gate(cascode, "", "top")] * 2, snap(left), y)
            falling += [island.region_center(0), island.region_center(2)]
        if all(abs(a - b) >= clear for a in rising for b in falling):
            start = snap(start + offset)
            break
    else:
        raise DeviceError("no island position keeps the channel stripes apart")
    islands = []
    for index, unit in enumerate(order):
        finger = Gate(cascode, "c_" + unit, "top")
        islands.append(MosRow(mirror.device, mirror.w, mirror.l_cascode,
                              [unit + "_mid", unit, unit + "_mid"], [finger, finger],
                              snap(start + index * pitch), snap(y + gap)))
    return lower, islands


CASCODE_ISLAND = 4       # cascode fingers per island over a mirror drain


def aligned_mirror_rows(mirror, rail, gate, cascode, x=0.0, y=0.0, gap=4.0, dummies=1):
    """The mirror row as in mirror_rows, with the cascodes in islands of
    four fingers, drain-source-drain-source-drain. Each island is centred
    over a unit drain, so its two sources fall onto the mirror's rail
    regions, half a unit away from every rising drain stripe."""
    from drover.primitives.diff_pair import centroid_units
    from drover.primitives.mos import Gate, MosRow, snap

    counts, cascodes = {}, {}
    for branch in mirror.branches:
        if branch.fingers % 2:
            raise DeviceError(f"branch {branch.name}: mirror fingers come in two-finger units")
        if branch.cascode_fingers % CASCODE_ISLAND:
            raise DeviceError(f"branch {branch.name}: cascode fingers come in islands of {CASCODE_ISLAND}")
        counts[branch.name] = branch.fingers // 2
        cascodes[branch.name] = branch.cascode_fingers // CASCODE_ISLAND
    units = centroid_units(counts)

    lower = mirror_row(mirror, units, rail, gate, x, y, dummies)
    drains = [lower.region_center(index) for index, net in enumerate(lower.regions) if net != rail]

    # islands every few units, as close as the island width allows
    order = centroid_units(cascodes)
    sample = MosRow(mirror.device, mirror.w, mirror.l_cascode, ["d", "s", "d", "s", "d"],
                    [Gate(cascode, "", "top")] * CASCODE_ISLAND)
    if abs((sample.region_center(3) - sample.region_center(1)) - (drains[1] - drains[0])) > 1e-6:
        raise DeviceError("cascode sources do not fall on the mirror's rail regions; lengths must match")
    unit_pitch = drains[1] - drains[0]
    step = 1
    while step * unit_pitch < sample.width + ISLAND_SPACE:
        step += 1
    slots = drains[::step]
    if len(slots) < len(order):
        raise DeviceError(f"{len(order)} cascode islands do not fit over {len(drains)} mirror units")
    first = (len(slots) - len(order)) // 2
    islands = []
    for index, unit in enumerate(order):
        centre = slots[first + index]
        finger = Gate(cascode, "c_" + unit, "top")
        left = snap(centre - sample.region_center(2) + sample.x)
        islands.append(MosRow(mirror.device, mirror.w, mirror.l_cascode,
                              [unit, unit + "_mid", unit, unit + "_mid", unit], [finger] * CASCODE_ISLAND,
                              left, snap(y + gap)))
    return lower, islands
