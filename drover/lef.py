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


def _source_name(gds):
    path = Path(gds).resolve()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return Path(gds).as_posix()


def write_lef(cell, gds, out):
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
    args = parser.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    out = args.out or f"build/lef/{args.cell}.lef"
    try:
        write_lef(args.cell, gds, out)
    except LayoutError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
