# ============================================================================
# wiring.py: wiring capacitance of drawn nets from the kit's values
# ============================================================================

import re
from pathlib import Path

import numpy as np

from drover.magic import LayoutError, kit_magic_file
from drover.primitives.mos import DeviceError

# conductors from the substrate up, with the Magic type that holds their values
STACK = (("poly", "*poly"), ("li", "allli"), ("met1", "allm1"), ("met2", "allm2"), ("met3", "allm3"))
BELOW = {"allpolynonres": "poly", "allli": "li", "allm1": "met1", "allm2": "met2"}
GATES = ("nfet", "nfetlvt", "pfet", "pfetlvt")
DIFFUSION = ("ndiff", "pdiff")
SIDEWALL_REACH = 1.5       # um; further neighbours get fringe to the substrate
SIDE_HALO      = 0.2       # um beyond an edge where a lower conductor takes its fringe


class WiringError(DeviceError):
    pass


def tech_file():
    try:
        return kit_magic_file("sky130A.tech")
    except LayoutError as error:
        raise WiringError(str(error)) from None


def kit_capacitance(path=None):
    """Area (aF/um2), fringe (aF/um), sidewall (aF um/um, offset um) and
    overlap (aF/um2) values of the first extraction style of the kit."""
    text = Path(path or tech_file()).read_text()
    start = text.index("\nextract")
    styles = [match.start() for match in re.finditer(r"^[ \t]*style\s", text[start:], re.M)]
    if not styles:
        raise WiringError(f"{path}: no extraction style")
    end = start + styles[1] if len(styles) > 1 else len(text)
    section = text[start + styles[0]:end]
    names = {magic: layer for layer, magic in STACK}
    order = [layer for layer, _ in STACK]
    found = {"area": {}, "fringe": {}, "sidewall": {}, "overlap": {}, "sideoverlap": {}}
    active = True
    for line in section.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        kind = tokens[0]
        # the style's default variant is the one named ()
        if kind == "variants":
            spec = "".join(tokens[1:])
            active = spec == "*" or "()" in spec.split(",")
            continue
        if not active:
            continue
        if kind in ("defaultareacap", "defaultperimeter") and len(tokens) == 4 and tokens[1] in names:
            found["area" if kind == "defaultareacap" else "fringe"][names[tokens[1]]] = float(tokens[3])
        elif kind == "defaultsidewall" and tokens[1] in names:
            found["sidewall"][names[tokens[1]]] = (float(tokens[3]), float(tokens[4]) if len(tokens) > 4 else 0.0)
        elif kind in ("defaultoverlap", "defaultsideoverlap") and len(tokens) == 6 and tokens[1] in names:
            upper, lower = names[tokens[1]], BELOW.get(tokens[3])
            # The kit also lists the side overlap of an edge onto a plate above it. Only
            # downward pairs are kept, because the estimate looks up nothing else.
            if lower and order.index(lower) < order.index(upper):
                found[kind[7:]][(upper, lower)] = float(tokens[5])
    for kind in ("area", "fringe", "sidewall"):
        missing = [layer for layer, _ in STACK if layer not in found[kind]]
        if missing:
            raise WiringError(f"{path}: no {kind} capacitance for {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Raster of the drawn shapes
# ---------------------------------------------------------------------------

class Raster:
    """The shapes on a grid made of their own edges, so unions are exact."""

    def __init__(self, rects):
        if not rects:
            raise WiringError("no shapes to estimate")
        self.xs = np.unique([value for r in rects for value in (r.x1, r.x2)])
        self.ys = np.unique([value for r in rects for value in (r.y1, r.y2)])
        self.dx = np.diff(self.xs)
        self.dy = np.diff(self.ys)

    def mask(self, rects):
        grid = np.zeros((len(self.dx), len(self.dy)), dtype=bool)
        for r in rects:
            i1, i2 = np.searchsorted(self.xs, [r.x1, r.x2])
            j1, j2 = np.searchsorted(self.ys, [r.y1, r.y2])
            grid[i1:i2, j1:j2] = True
        return grid


def estimate(script, nets=None, values=None):
    """Total capacitance of each net in farads: area and fringe to the
    substrate, overlap with other nets' conductors, sidewall to other nets'
    shapes on the same layer, and side overlap of an edge onto another
    net's conductor on the layer just below. Each coupling counts once for
    each of its two nets."""
    values = values or kit_capacitance()
    rects = [r for r in script.rects if r.layer in dict(STACK) or r.layer in GATES + DIFFUSION]
    raster = Raster(rects)
    cell_area = np.outer(raster.dx, raster.dy)

    blocked = raster.mask([r for r in rects if r.layer in GATES + DIFFUSION])
    planes, labels = {}, {}
    names = sorted({r.net for r in rects if r.net})
    ids = {name: index + 1 for index, name in enumerate(names)}
    for layer, _ in STACK:
        shapes = [r for r in rects if r.layer == layer]
        planes[layer] = {name: raster.mask([r for r in shapes if r.net == name]) for name in {r.net for r in shapes}}
        # the gate area is the device's, but its edges still couple
        labels[layer] = np.zeros(blocked.shape, dtype=int)
        for name, grid in planes[layer].items():
            labels[layer][grid] = ids.get(name, 0)
        if layer == "poly":
            planes[layer] = {name: grid & ~blocked for name, grid in planes[layer].items()}

    ground, pairs = {}, {}

    def couple(first, second, value):
        if first and second and first != second:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value

    for level, (layer, _) in enumerate(STACK):
        for net, own in planes[layer].items():
            free = own.copy()
            for lower, _ in reversed(STACK[:level]):
                for name, grid in planes[lower].items():
                    shared = free & grid
                    if shared.any():
                        if name != net:
                            couple(net, name, values["overlap"].get((layer, lower), values["area"][layer])
                                   * np.sum(shared * cell_area))
                        free &= ~grid
            if layer == "li":
                free &= ~blocked
            ground[net] = ground.get(net, 0.0) + values["area"][layer] * np.sum(free * cell_area)
            lower = STACK[level - 1][0] if level else None
            fringe, coupling = edge_capacitance(raster, layer, net, labels[layer], ids, values,
                                                labels.get(lower), lower, blocked if layer == "poly" else None)
            ground[net] += fringe
            for name, value in coupling.items():
                couple(net, name, value)

    wanted = sorted(nets or [name for name in names if name in ground])
    result = {}
    for net in wanted:
        total = ground.get(net, 0.0) + sum(value for key, value in pairs.items() if net in key)
        result[net] = total * 1e-18
    return result


def edge_capacitance(raster, layer, net, label, ids, values, below=None, lower=None, device=None):
    """Fringe of the net's open edges to the substrate, and its couplings:
    half of each sidewall (the facing net counts the other half) and the
    side overlap onto the layer below. Gate edges over the diffusion belong
    to the device model and are left out."""
    own_id = ids.get(net, 0)
    own = label == own_id
    if device is not None:
        own = own & ~device
    coupling_value, offset = values["sidewall"][layer]
    fringe = values["fringe"][layer]
    side = values["sideoverlap"].get((layer, lower), 0.0) if lower else 0.0
    names = {index: name for name, index in ids.items()}
    grounded, coupled = 0.0, {}

    for axis in (0, 1):
        grid = own if axis == 0 else own.T
        level = label if axis == 0 else label.T
        under = None if below is None else (below if axis == 0 else below.T)
        edges = raster.xs if axis == 0 else raster.ys
        lengths = raster.dy if axis == 0 else raster.dx
        count = grid.shape[0]
        for direction in (1, -1):
            for i in range(count):
                for j in np.nonzero(grid[i])[0]:
                    step = i + direction
                    if 0 <= step < count and grid[step, j]:
                        continue
                    edge = edges[i + 1] if direction == 1 else edges[i]
                    faced = False
                    while 0 <= step < count:
                        if level[step, j]:
                            face = edges[step] if direction == 1 else edges[step + 1]
                            gap = abs(face - edge)
                            faced = gap <= SIDEWALL_REACH
                            other = names.get(level[step, j], "")
                            if faced and level[step, j] != own_id:
                                coupled[other] = coupled.get(other, 0.0) + 0.5 * coupling_value * lengths[j] / (gap + offset)
                            break
                        step += direction
                    near = near_below(under, edges, i, j, direction, count) if under is not None else 0
                    if near == own_id:
                        continue
                    if near and side:
                        other = names.get(near, "")
                        coupled[other] = coupled.get(other, 0.0) + side * lengths[j]
                    elif not faced:
                        grounded += fringe * lengths[j]
    return grounded, coupled


def near_below(under, edges, i, j, direction, count):
    """Id of the conductor below that starts within the halo beyond an
    edge (or runs under it), or 0."""
    if under[i, j]:
        return int(under[i, j])
    edge = edges[i + 1] if direction == 1 else edges[i]
    step = i + direction
    while 0 <= step < count:
        start = edges[step] if direction == 1 else edges[step + 1]
        if abs(start - edge) > SIDE_HALO:
            return 0
        if under[step, j]:
            return int(under[step, j])
        step += direction
    return 0


# ---------------------------------------------------------------------------
# Layout-aware schematics
# ---------------------------------------------------------------------------

def add_wiring(module, wiring, ground):
    """Add each net's estimated wiring capacitance (F) to ground, as ideal
    capacitors for simulation before layout. Never used in a netlist that
    LVS compares."""
    import hdl21 as h

    for index, (name, farads) in enumerate(sorted(wiring.items())):
        if not farads > 0:
            raise WiringError(f"wiring capacitance of {name} is {farads!r}, not a positive number")
        node = getattr(module, name, None)
        if node is None:
            raise WiringError(f"{module.name} has no net {name}")
        capacitor = h.primitives.IdealCapacitor(h.primitives.IdealCapacitorParams(c=farads))
        setattr(module, f"cwire{index}", capacitor(p=node, n=ground))
    return module
