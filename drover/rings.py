# ============================================================================
# rings.py: guard rings around the transistor groups of a cell
# ============================================================================

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon1":     (66, 44),
    "li1":        (67, 20),
    "li1_label":  (67, 5),
    "li1_pin":    (67, 16),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "met1_pin":   (68, 16),
    "via1":       (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "met2_pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "met3_pin":   (70, 16),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4_label": (71, 5),
    "met4_pin":   (71, 16),
    "psdm":       (94, 20),
    "nsdm":       (93, 44),
    "lvtn":       (125, 44),
}

STACK  = ("tap", "licon1", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
LABELS = {
    "li1":  ("li1", "li1_label", "li1_pin"),
    "met1": ("met1", "met1_label", "met1_pin"),
    "met2": ("met2", "met2_label", "met2_pin"),
    "met3": ("met3", "met3_label", "met3_pin"),
    "met4": ("met4", "met4_label", "met4_pin"),
}
KIND   = {"VSSA": "p+", "VDDA": "n+"}

GROUP_KEYS = ("name", "net", "layer")


class RingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Groups file
# ---------------------------------------------------------------------------

@dataclass
class Group:
    name:  str
    net:   str
    layer: str
    boxes: list


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _box(path, name, value):
    if not (isinstance(value, list) and len(value) == 4 and all(_number(part) for part in value)):
        raise RingError(f"{path}: group {name}: box {json.dumps(value)} is not four numbers")
    x0, y0, x1, y1 = value
    if x1 <= x0 or y1 <= y0:
        raise RingError(f"{path}: group {name}: box {json.dumps(value)} has x1 <= x0 or y1 <= y0")
    return db.DBox(x0, y0, x1, y1)


def _group(path, index, entry):
    if not isinstance(entry, dict):
        raise RingError(f"{path}: group {index} is not an object")
    label = entry["name"] if isinstance(entry.get("name"), str) and entry["name"] else index
    for key in GROUP_KEYS:
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise RingError(f"{path}: group {label} has no {key} string")
    name, layer = entry["name"], entry["layer"]
    if layer not in LAYERS:
        raise RingError(f"{path}: group {name}: layer {layer} is not in the layer table")
    boxes = entry.get("boxes")
    if not isinstance(boxes, list) or not boxes:
        raise RingError(f"{path}: group {name} has no boxes")
    return Group(name, entry["net"], layer, [_box(path, name, box) for box in boxes])


def load_groups(path):
    """The cell, GDS path and groups of one groups file."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such groups file")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise RingError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise RingError(f"{path}: not a JSON object")
    for key, kind in (("cell", str), ("gds", str), ("groups", list)):
        if not isinstance(data.get(key), kind):
            raise RingError(f"{path}: no {key!r} {kind.__name__}")
    if not data["cell"] or not data["gds"] or not data["groups"]:
        raise RingError(f"{path}: empty cell, gds or groups")
    groups = [_group(path, index, entry) for index, entry in enumerate(data["groups"])]
    names = [group.name for group in groups]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RingError(f"{path}: group {', '.join(repeated)} is listed twice")
    return data["cell"], data["gds"], groups


# ---------------------------------------------------------------------------
# Layout, rings and nets
# ---------------------------------------------------------------------------

def _inner_point(polygon):
    """A point strictly inside the polygon, to probe its net."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(round(x), round(y))


class Cell:
    """One GDS top cell, flattened, with its tap rings and extracted nets."""

    def __init__(self, gds):
        gds = Path(gds)
        if not gds.is_file():
            raise RingError(f"{gds}: no such GDS")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise RingError(f"{gds}: unreadable GDS ({error})") from None
        tops = self.layout.top_cells()
        if not tops:
            raise RingError(f"{gds}: no top cell")
        if len(tops) > 1:
            raise RingError(f"{gds}: several top cells ({', '.join(sorted(cell.name for cell in tops))})")
        top = tops[0]
        top.flatten(True)
        self.name = top.name
        self.dbu  = self.layout.dbu
        self.regions = {name: db.Region(top.begin_shapes_rec(self.layout.layer(*pair)))
                        for name, pair in LAYERS.items()}
        self.rings = [ring for ring in self.regions["tap"].merged().each() if ring.holes()]
        self._extract(top)

    def _extract(self, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.conductors = {name: self.l2n.make_polygon_layer(self.layout.layer(*LAYERS[name]), name)
                           for name in STACK}
        for name in STACK:
            self.l2n.connect(self.conductors[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.conductors[lower], self.conductors[upper])

        # labels on their metal
        for metal, sources in LABELS.items():
            for source in sources:
                texts = self.l2n.make_text_layer(self.layout.layer(*LAYERS[source]), f"{source}_text")
                self.l2n.connect(self.conductors[metal], texts)
        self.l2n.extract_netlist()

    def labels(self, ring):
        """Label strings on the net of the ring."""
        net = self.l2n.probe_net(self.conductors["tap"], _inner_point(ring))
        if net is None:
            raise RingError(f"{self.name}: no net found under the ring at {self.where(ring)}")

        # KLayout joins the labels of one net with commas
        return sorted(name for name in net.name.split(",") if name)

    def kind(self, ring):
        region = db.Region(ring)
        if (region - self.regions["psdm"]).is_empty() and (region & self.regions["nwell"]).is_empty():
            return "p+"
        if (region - self.regions["nsdm"]).is_empty() and (region - self.regions["nwell"]).is_empty():
            return "n+"
        return "neither p+ nor n+"

    def where(self, polygon):
        box = polygon.bbox().to_dtype(self.dbu)
        return f"({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g})"


# ---------------------------------------------------------------------------
# Groups against rings
# ---------------------------------------------------------------------------

def _holes(ring):
    for index in range(ring.holes()):
        yield db.Region(db.Polygon(list(ring.each_point_hole(index))))


def _verdict(cell, ring, net):
    names, kind = cell.labels(ring), cell.kind(ring)
    if net not in names:
        found = ", ".join(names) if names else "an unlabelled net"
        return f"the {kind} ring at {cell.where(ring)} is on {found}, not {net}"
    if len(names) > 1:
        return f"the {kind} ring at {cell.where(ring)} shorts {', '.join(names)}"
    if net in KIND and kind != KIND[net]:
        return f"the ring at {cell.where(ring)} is {kind}, where {net} needs {KIND[net]}"
    return None


def check_group(cell, group):
    """(passed, text) for one group of the cell."""
    shapes = cell.regions[group.layer]
    boxes  = [db.Region(box.to_itype(cell.dbu)) for box in group.boxes]
    for box, region in zip(group.boxes, boxes):
        if (shapes & region).is_empty():
            return False, f"box {box} overlaps no {group.layer} shape"

    enclosing, partial = [], False
    for ring in cell.rings:
        for hole in _holes(ring):
            inner  = hole.sized(-1)
            inside = [(region - inner).is_empty() for region in boxes]
            if all(inside):
                enclosing.append(ring)
                break
            partial = partial or any(inside) or any(not (region & hole).is_empty() for region in boxes)
    if not enclosing:
        if partial:
            return False, "only part of the group lies inside a ring hole"
        return False, "no closed tap ring encloses it"

    reasons = []
    for ring in enclosing:
        reason = _verdict(cell, ring, group.net)
        if reason is None:
            return True, f"{cell.kind(ring)} ring at {cell.where(ring)} on {group.net}"
        reasons.append(reason)
    return False, "; ".join(reasons)


def check_file(path, root, cells):
    """Result rows (cell, group, net, passed, text) of one groups file."""
    name, gds, groups = load_groups(path)
    gds = Path(root) / gds
    key = gds.resolve()
    if key not in cells:
        try:
            cells[key] = Cell(gds)
        except RingError as error:
            raise RingError(f"{path}: {error}") from None
    cell = cells[key]
    if cell.name != name:
        raise RingError(f"{path}: names cell {name}, but the top cell of {gds} is {cell.name}")
    return [(name, group.name, group.net, *check_group(cell, group)) for group in groups]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drover.rings")
    parser.add_argument("groups", nargs="*", help="CELL.groups.json files")
    parser.add_argument("--root", default=".", help="folder the gds paths are relative to")
    args = parser.parse_args(argv)
    if not args.groups:
        print("rings: no groups files to check", file=sys.stderr)
        return 1

    failed, cells = False, {}
    for path in args.groups:
        try:
            rows = check_file(path, args.root, cells)
        except RingError as error:
            print(f"rings: {error}", file=sys.stderr)
            failed = True
            continue
        for cell, group, net, passed, text in rows:
            print(f"{cell:16s} {group:20s} {net:8s} {'pass' if passed else 'FAIL'}  {text}")
            failed = failed or not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
