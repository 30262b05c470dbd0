# ============================================================================
# lef.py: LEF abstract of a laid-out cell, by Magic
# ============================================================================

import argparse
import os
import re
import struct
import sys
import tempfile
from pathlib import Path

from drover import tech
from drover.magic import LayoutError, run_magic

# ---------------------------------------------------------------------------
# GDS records
# ---------------------------------------------------------------------------

HEADER   = 0x00
BGNLIB   = 0x01
UNITS    = 0x03
ENDLIB   = 0x04
BGNSTR   = 0x05
STRNAME  = 0x06
ENDSTR   = 0x07
BOUNDARY = 0x08
PATH     = 0x09
SREF     = 0x0A
AREF     = 0x0B
TEXT     = 0x0C
XY       = 0x10
ENDEL    = 0x11
SNAME    = 0x12
COLROW   = 0x13
STRANS   = 0x1A
MAG      = 0x1B
ANGLE    = 0x1C
BOX      = 0x2D

REFLECT  = 0x8000

SIZE_TOLERANCE = 5e-4    # um, half the 1 nm step of LEF's three decimals


def _real8(payload):
    """GDS excess-64, base-16 floating point."""
    sign = -1 if payload[0] & 0x80 else 1
    exponent = (payload[0] & 0x7F) - 64
    mantissa = int.from_bytes(payload[1:8], "big")
    return sign * mantissa / (1 << 56) * 16.0 ** exponent


def _records(data, path):
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise LayoutError(f"{path}: GDS ends inside a record header at byte {offset}")
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or length % 2 or offset + length > len(data):
            raise LayoutError(f"{path}: garbled GDS record of length {length} at byte {offset}")
        yield kind, data[offset + 4:offset + length]
        offset += length
        if kind == ENDLIB:
            return
    raise LayoutError(f"{path}: GDS has no ENDLIB record")


def _name(payload):
    return payload.rstrip(b"\0").decode("ascii", "replace")


def _points(payload):
    values = struct.unpack(f">{len(payload) // 4}i", payload)
    return list(zip(values[0::2], values[1::2]))


def read_gds(path):
    """(um per database unit, {structure: (points, references)}).
    points are the corners of shapes and the origins of texts; a reference
    is (name, reflect, mag, angle, [origins])."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"GDS file {path} does not exist")
    data = path.read_bytes()
    if len(data) < 4 or data[2] != HEADER:
        raise LayoutError(f"{path} is not a GDS file")

    try:
        return _parse(data, path)
    except (struct.error, IndexError) as error:
        raise LayoutError(f"{path}: garbled GDS ({error})") from error


def _parse(data, path):
    scale = None
    structures = {}
    current = None
    element = None
    for kind, payload in _records(data, path):
        if kind == UNITS:
            scale = _real8(payload[8:16]) * 1e6
        elif kind == BGNSTR:
            current = None
        elif kind == STRNAME:
            current = _name(payload)
            structures[current] = ([], [])
        elif kind == ENDSTR:
            current = None
        elif kind in (BOUNDARY, BOX, TEXT):
            element = {"kind": kind}
        elif kind in (SREF, AREF):
            element = {"kind": kind, "reflect": False, "mag": 1.0, "angle": 0.0, "columns": 1, "rows": 1}
        elif kind == PATH:
            raise LayoutError(f"{path}: structure {current} holds a PATH, which is not bounded here")
        elif element is None:
            continue
        elif kind == XY:
            element["xy"] = _points(payload)
        elif kind == SNAME:
            element["name"] = _name(payload)
        elif kind == STRANS:
            element["reflect"] = bool(int.from_bytes(payload[:2], "big") & REFLECT)
        elif kind == MAG:
            element["mag"] = _real8(payload)
        elif kind == ANGLE:
            element["angle"] = _real8(payload)
        elif kind == COLROW:
            element["columns"], element["rows"] = struct.unpack(">hh", payload[:4])
        elif kind == ENDEL:
            if current is None or "xy" not in element:
                raise LayoutError(f"{path}: an element lies outside a structure or has no XY")
            points, references = structures[current]
            if element["kind"] in (SREF, AREF):
                references.append(_reference(element, path))
            else:
                points.extend(element["xy"])
            element = None
    if scale is None or scale <= 0:
        raise LayoutError(f"{path}: GDS has no usable UNITS record")
    return scale, structures


def _reference(element, path):
    if "name" not in element:
        raise LayoutError(f"{path}: a reference names no structure")
    if element["angle"] % 90:
        raise LayoutError(f"{path}: reference to {element['name']} at {element['angle']} degrees is not bounded here")
    xy = element["xy"]
    if element["kind"] == SREF:
        origins = xy[:1]
    else:
        # corner instances of the array bound all of it
        columns, rows = element["columns"], element["rows"]
        if columns < 1 or rows < 1 or len(xy) != 3:
            raise LayoutError(f"{path}: array of {element['name']} is garbled")
        (x0, y0), (xc, yc), (xr, yr) = xy
        origins = []
        for i in {0, columns - 1}:
            for j in {0, rows - 1}:
                origins.append((x0 + (xc - x0) * i / columns + (xr - x0) * j / rows,
                                y0 + (yc - y0) * i / columns + (yr - y0) * j / rows))
    return element["name"], element["reflect"], element["mag"], element["angle"], origins


def _place(point, reflect, mag, angle, origin):
    x, y = point
    if reflect:
        y = -y
    x, y = x * mag, y * mag
    for _ in range(int(angle // 90) % 4):
        x, y = -y, x
    return x + origin[0], y + origin[1]


def structure_bbox(structures, name, path="GDS", seen=(), known=None):
    """(x1, y1, x2, y2) in database units, or None for an empty structure."""
    known = {} if known is None else known
    if name in known:
        return known[name]
    if name not in structures:
        raise LayoutError(f"{path}: no structure {name}")
    if name in seen:
        raise LayoutError(f"{path}: structure {name} contains itself")
    points, references = structures[name]
    corners = list(points)
    for child, reflect, mag, angle, origins in references:
        box = structure_bbox(structures, child, path, seen + (name,), known)
        if box is None:
            continue
        x1, y1, x2, y2 = box
        for origin in origins:
            corners += [_place(corner, reflect, mag, angle, origin)
                        for corner in ((x1, y1), (x1, y2), (x2, y1), (x2, y2))]
    box = None
    if corners:
        xs = [x for x, _ in corners]
        ys = [y for _, y in corners]
        box = (min(xs), min(ys), max(xs), max(ys))
    known[name] = box
    return box


def gds_bbox(path, cell):
    """Bounding box of one cell of a GDS file, in um."""
    scale, structures = read_gds(path)
    if cell not in structures:
        raise LayoutError(f"{path} holds no cell {cell}; it holds {', '.join(sorted(structures)) or 'none'}")
    box = structure_bbox(structures, cell, path)
    if box is None:
        raise LayoutError(f"cell {cell} in {path} is empty")
    return tuple(round(value * scale, 6) for value in box)


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def _um(value):
    return f"{value:.6f}".rstrip("0").rstrip(".") + "um"


def magic_script(cell, gds, lef, box):
    # Magic's own bounding box takes in the pwell it derives from the taps,
    # which the GDS does not hold, so FIXED_BBOX pins SIZE to the GDS. Snap
    # is set to internal first because under the default lambda snap a box
    # edge on a half lambda rescales the cell and SIZE comes out doubled.
    corners = " ".join(_um(value) for value in box)
    return "\n".join([
        f"gds read {{{Path(gds).resolve()}}}",
        f"load {cell}",
        "select top cell",
        "snap internal",
        f"box {corners}",
        "property FIXED_BBOX [box values]",
        f"lef write {{{Path(lef).resolve()}}} -hide",
        "quit -noprompt",
        "",
    ])


def check_size(text, cell, box):
    """Magic's MACRO must carry the GDS box as its SIZE, to half a nanometre."""
    if not re.search(rf"^MACRO {re.escape(cell)}\s*$", text, re.MULTILINE):
        raise LayoutError(f"Magic's LEF names no MACRO {cell}")
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not found:
        raise LayoutError(f"Magic's LEF of {cell} has no SIZE")
    width, height = float(found.group(1)), float(found.group(2))
    expected = (box[2] - box[0], box[3] - box[1])

    # The differences are rounded before the comparison because float
    # subtraction leaves 10.0005 - 10.0 just above half a nanometre.
    off = (round(abs(width - expected[0]), 9), round(abs(height - expected[1]), 9))
    if off[0] > SIZE_TOLERANCE or off[1] > SIZE_TOLERANCE:
        raise LayoutError(f"Magic's SIZE {width} BY {height} differs from the GDS box "
                          f"{expected[0]:.3f} by {expected[1]:.3f} um")


# ---------------------------------------------------------------------------
# Reach of the pins
# ---------------------------------------------------------------------------

# Routing layers of the kit, bottom to top: least width and spacing of a
# wire, and the via that joins each layer to the one above it.
ROUTING = {
    "li1":  (tech.RULES["li.1"],   tech.RULES["li.3"],   "mcon"),
    "met1": (tech.RULES["met1.1"], tech.RULES["met1.2"], "via1"),
    "met2": (tech.RULES["met2.1"], tech.RULES["met2.2"], "via2"),
    "met3": (tech.RULES["met3.1"], tech.RULES["met3.2"], "via3"),
    "met4": (tech.RULES["met4.1"], tech.RULES["met4.2"], "via4"),
    "met5": (tech.RULES["met5.1"], tech.RULES["met5.2"], None),
}
LAYERS = tuple(ROUTING)
NM = 1000                  # LEF microns to the integer nanometres the grid works in


def _number(token, line, number):
    try:
        return float(token)
    except ValueError:
        raise LayoutError(f"LEF line {number}: {token!r} is not a number in {line.strip()!r}") from None


def read_abstract(text, cell):
    """(box, pins, obstructions) of MACRO cell: box (x1, y1, x2, y2) from
    ORIGIN and SIZE, pins {name: [(layer, rect)]} and obstructions
    [(layer, rect)], in um. Only what a router needs is read; a RECT
    outside a layer, a POLYGON or a pin without a shape fails."""
    origin = size = None
    pins, obstructions = {}, []
    inside = False                  # within MACRO cell
    pin = None                      # name of the open PIN
    section = None                  # "PORT" or "OBS"
    layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        keyword = words[0]
        if not inside:
            if keyword == "MACRO" and len(words) == 2 and words[1] == cell:
                inside = True
            continue
        if section is not None:
            if keyword == "END":
                section, layer = None, None
            elif keyword == "LAYER":
                if len(words) != 2:
                    raise LayoutError(f"LEF line {number}: garbled LAYER {line!r}")
                layer = words[1]
            elif keyword == "RECT":
                values = [_number(word, raw, number) for word in words[1:]]
                if len(values) != 4 or not line.endswith(";"):
                    raise LayoutError(f"LEF line {number}: a RECT needs four numbers and a ';': {line!r}")
                if layer is None:
                    raise LayoutError(f"LEF line {number}: RECT before any LAYER")
                x1, y1, x2, y2 = values
                rect = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                if section == "OBS":
                    obstructions.append((layer, rect))
                else:
                    pins[pin].append((layer, rect))
            elif keyword in ("POLYGON", "VIA"):
                raise LayoutError(f"LEF line {number}: {keyword} is not read here")
            continue
        if pin is not None:
            if keyword == "END" and len(words) == 2 and words[1] == pin:
                if not pins[pin]:
                    raise LayoutError(f"pin {pin} of {cell} has no shape")
                pin = None
            elif keyword == "END":
                raise LayoutError(f"LEF line {number}: {line!r} inside PIN {pin}")
            elif keyword == "PORT":
                section = "PORT"
            continue
        if keyword == "PIN" and len(words) == 2:
            pin = words[1]
            pins.setdefault(pin, [])
        elif keyword == "OBS":
            section = "OBS"
        elif keyword == "ORIGIN":
            origin = [_number(word, raw, number) for word in words[1:]]
        elif keyword == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise LayoutError(f"LEF line {number}: garbled SIZE {line!r}")
            size = (_number(words[1], raw, number), _number(words[3], raw, number))
        elif keyword == "END" and len(words) == 2 and words[1] == cell:
            inside = None
            break
    if inside is False:
        raise LayoutError(f"the LEF names no MACRO {cell}")
    if inside is not None:
        raise LayoutError(f"MACRO {cell} has no END {cell}; the LEF is cut short")
    if origin is None or len(origin) != 2:
        raise LayoutError(f"MACRO {cell} has no ORIGIN of two numbers")
    if size is None or size[0] <= 0 or size[1] <= 0:
        raise LayoutError(f"MACRO {cell} has no positive SIZE")
    if not pins:
        raise LayoutError(f"MACRO {cell} has no pins")
    box = (-origin[0], -origin[1], size[0] - origin[0], size[1] - origin[1])
    for name, shapes in pins.items():
        for layer, _ in shapes:
            if layer not in ROUTING:
                raise LayoutError(f"pin {name} of {cell} lies on {layer}, which is no routing layer of the kit")
    return box, pins, obstructions


def _nm(value):
    return round(value * NM)


class _Plane:
    """One layer of the abstract on a grid of the edges of its shapes.
    Every edge is a line of cells of its own and every gap between two
    edges a cell, so a channel exactly as wide as a wire needs is kept.
    A point is blocked when it lies strictly inside a grown shape."""

    def __init__(self, box, grown, marks=()):
        x1, y1, x2, y2 = box
        xs, ys = {x1, x2}, {y1, y2}
        for r in [r for kind in grown for r in kind] + list(marks):
            xs.update(v for v in (r[0], r[2]) if x1 < v < x2)
            ys.update(v for v in (r[1], r[3]) if y1 < v < y2)
        self.xs, self.ys = sorted(xs), sorted(ys)
        self.nx, self.ny = 2 * len(self.xs) - 1, 2 * len(self.ys) - 1
        self.blocked = [self._blocked(kind) for kind in grown]

    def _span(self, values, low, high):
        """Cells strictly inside (low, high) along one axis."""
        first = 0 if low < values[0] else 2 * values.index(low) + 1
        last = 2 * len(values) - 2 if high > values[-1] else 2 * values.index(high) - 1
        return first, last

    def _blocked(self, rects):
        blocked = [bytearray(self.ny) for _ in range(self.nx)]
        for r in rects:
            if r[2] <= self.xs[0] or r[0] >= self.xs[-1] or r[3] <= self.ys[0] or r[1] >= self.ys[-1]:
                continue
            i1, i2 = self._span(self.xs, r[0], r[2])
            j1, j2 = self._span(self.ys, r[1], r[3])
            for i in range(i1, i2 + 1):
                blocked[i][j1:j2 + 1] = b"\1" * (j2 - j1 + 1)
        return blocked

    def cells_in(self, rect):
        """Cells whose points lie in the closed rect."""
        x1, y1, x2, y2 = rect
        if x1 > x2 or y1 > y2:
            return []
        i1 = next((i for i in range(self.nx) if self.point(self.xs, i) >= x1), self.nx)
        i2 = max((i for i in range(self.nx) if self.point(self.xs, i) <= x2), default=-1)
        j1 = next((j for j in range(self.ny) if self.point(self.ys, j) >= y1), self.ny)
        j2 = max((j for j in range(self.ny) if self.point(self.ys, j) <= y2), default=-1)
        return [(i, j) for i in range(i1, i2 + 1) for j in range(j1, j2 + 1)]

    @staticmethod
    def point(values, index):
        if index % 2 == 0:
            return values[index // 2]
        return (values[index // 2] + values[index // 2 + 1]) / 2

    def reaches_edge(self, seeds, blocked):
        """Whether the free cells joined to the seeds touch the box."""
        seen = set(cell for cell in seeds if not blocked[cell[0]][cell[1]])
        todo = list(seen)
        while todo:
            i, j = todo.pop()
            if i in (0, self.nx - 1) or j in (0, self.ny - 1):
                return True
            for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if 0 <= a < self.nx and 0 <= b < self.ny and (a, b) not in seen and not blocked[a][b]:
                    seen.add((a, b))
                    todo.append((a, b))
        return False


def _grow(rect, by):
    return (rect[0] - by, rect[1] - by, rect[2] + by, rect[3] + by)


def _shapes(layer, obstructions, pins, net):
    """Obstructions and other nets' pins on one layer, in nm."""
    found = [tuple(_nm(v) for v in rect) for name, rect in obstructions if name == layer]
    for other, shapes in pins.items():
        if other != net:
            found += [tuple(_nm(v) for v in rect) for name, rect in shapes if name == layer]
    return found


def pin_reach(box, pins, obstructions, net):
    """How a router reaches pin net, or None: "edge" when the centre line
    of a least-width wire, kept a spacing from every obstruction and
    other pin of the layer, can run from the pin to the cell's edge, and
    "via to LAYER" when a via lands on the pin under an opening of the
    layer above from which such a wire runs to the edge. A way that
    changes layer twice is not sought."""
    box = tuple(_nm(v) for v in box)
    for layer, rect in pins[net]:
        width, spacing, via = ROUTING[layer]
        rect = tuple(_nm(v) for v in rect)
        blocks = _shapes(layer, obstructions, pins, net)
        wire = _nm(width / 2 + spacing)
        plane = _Plane(box, [[_grow(b, wire) for b in blocks]], marks=[rect])
        if plane.reaches_edge(plane.cells_in(rect), plane.blocked[0]):
            return "edge"
        if via is None:
            continue
        above = LAYERS[LAYERS.index(layer) + 1]
        width_up, spacing_up, _ = ROUTING[above]
        cut = _nm(tech.CONTACT[via] / 2)
        landing = (rect[0] + cut, rect[1] + cut, rect[2] - cut, rect[3] - cut)
        blocks = _shapes(above, obstructions, pins, net)
        pad = _nm(max(tech.CONTACT[via], width_up) / 2 + spacing_up)
        wire = _nm(width_up / 2 + spacing_up)
        plane = _Plane(box, [[_grow(b, wire) for b in blocks], [_grow(b, pad) for b in blocks]], marks=[landing])
        seeds = [cell for cell in plane.cells_in(landing) if not plane.blocked[1][cell[0]][cell[1]]]
        if plane.reaches_edge(seeds, plane.blocked[0]):
            return f"via to {above}"
    return None


def unreachable_pins(text, cell):
    """Pins of MACRO cell that no router reaches, in the LEF's order."""
    box, pins, obstructions = read_abstract(text, cell)
    return [net for net in pins if pin_reach(box, pins, obstructions, net) is None]


def check_reach(text, cell):
    walled = unreachable_pins(text, cell)
    if walled:
        raise LayoutError(f"{len(walled)} pin(s) of {cell} can't be reached in its LEF: {', '.join(walled)}")


def _source_name(gds):
    path = Path(gds).resolve()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return Path(gds).as_posix()


def write_lef(cell, gds, out, reach=False):
    """Magic's abstract of cell, with its SIZE held to the GDS box. With
    reach, an abstract with a pin that no router reaches is refused too,
    as a hand-over view must not hold one."""
    gds, out = Path(gds), Path(out)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
        raise LayoutError(f"cell name {cell!r} is not a plain identifier")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    box = gds_bbox(gds, cell)

    with tempfile.TemporaryDirectory(prefix="drover_lef_") as work:
        raw = Path(work) / f"{cell}.lef"
        script = Path(work) / f"{cell}.lef.tcl"
        script.write_text(magic_script(cell, gds, raw, box))
        log = out.with_name(f"{out.stem}.magic.log")
        run_magic(script, log)
        if not raw.is_file():
            raise LayoutError(f"magic wrote no LEF for {cell} (log {log})")
        text = raw.read_text()

    check_size(text, cell, box)
    if reach:
        check_reach(text, cell)
    header = f"# Generated by drover.lef (Magic lef write) from {_source_name(gds)}; do not edit\n"
    partial = out.with_name(out.name + ".partial")
    partial.write_text(header + text)
    os.replace(partial, out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.lef",
                                     description="Write the LEF abstract of a cell from its GDS")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--out", help="default build/lef/CELL.lef")
    parser.add_argument("--reach", action="store_true",
                        help="refuse an abstract with a pin that no router reaches (hand-over views)")
    args = parser.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    out = args.out or f"build/lef/{args.cell}.lef"
    try:
        write_lef(args.cell, gds, out, reach=args.reach)
    except LayoutError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
