# ============================================================================
# route.py: wires and via stacks between placed blocks
# ============================================================================

from drover import tech
from drover.primitives.mos import DeviceError, snap

METALS = ("met1", "met2", "met3", "met4", "met5")

# contact between a metal and the one above it
VIA = {"met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# Landing pads, square. Each meets the enclosure of the via below and the
# one above in every direction, and the minimum area of its layer (met3
# and met4 need 0.24 um2, met5 4 um2).
PAD = {
    "met1": 0.32,
    "met2": 0.37,
    "met3": 0.50,
    "met4": 0.50,
    "met5": 2.00,
}

# least width of a plain wire
WIDTH = {
    "met1": 0.14,
    "met2": 0.14,
    "met3": 0.30,
    "met4": 0.30,
    "met5": 1.60,
}


def _square(script, layer, x, y, size, net):
    half = size / 2
    return script.rect(layer, snap(x - half), snap(y - half), snap(x + half), snap(y + half), net)


def stack(script, x, y, low, high, net):
    """Vias from metal low up to metal high at (x, y), each metal with its
    own landing pad."""
    if low not in METALS or high not in METALS:
        raise DeviceError(f"stack {low} to {high}: not metal layers")
    first, last = METALS.index(low), METALS.index(high)
    if first >= last:
        raise DeviceError(f"stack {low} to {high} goes nowhere")
    for layer in METALS[first:last + 1]:
        size = PAD[layer]
        if layer == "met4" and high == "met5":
            size = tech.CONTACT["via4"]
        _square(script, layer, x, y, size, net)
    for layer in METALS[first:last]:
        via = VIA[layer]
        _square(script, via, x, y, tech.CONTACT[via], "")


def wire(script, layer, x1, y1, x2, y2, width, net):
    """A straight wire between two points on one axis, square-ended and
    reaching half its width past each end."""
    if width < WIDTH[layer]:
        raise DeviceError(f"{net}: {layer} wire of {width} um is under the {WIDTH[layer]} um width")
    half = width / 2
    if abs(x1 - x2) < 1e-9:
        low, high = sorted((y1, y2))
        return script.rect(layer, snap(x1 - half), snap(low - half), snap(x1 + half), snap(high + half), net)
    if abs(y1 - y2) < 1e-9:
        low, high = sorted((x1, x2))
        return script.rect(layer, snap(low - half), snap(y1 - half), snap(high + half), snap(y1 + half), net)
    raise DeviceError(f"{net}: wire ({x1}, {y1}) to ({x2}, {y2}) is neither level nor upright")


def path(script, layer, points, width, net):
    """Wires through a list of points, turning at each."""
    shapes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        shapes.append(wire(script, layer, x1, y1, x2, y2, width, net))
    return shapes
