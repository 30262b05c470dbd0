# ============================================================================
# build_rings.py: small GDS cells around one tap ring
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from drover.rings import LAYERS  # noqa: E402


HOLE     = db.DBox(-1.0, -1.0, 3.0, 2.0)
OUTER    = HOLE.enlarged(0.3, 0.3)
GAP      = db.DBox(2.9, 0.365, 3.4, 0.635)
CONTACTS = [db.DPoint(-1.15, 0.5), db.DPoint(1.0, -1.15), db.DPoint(1.0, 2.15)]
LABEL    = db.DPoint(-1.15, 0.5)
DIFFS    = [db.DBox(0.0, 0.0, 2.0, 1.0), db.DBox(5.0, 0.0, 6.0, 1.0)]
TRUNK    = db.DBox(-3.0, 0.35, -1.0, 0.65)
PAD      = db.DBox(-3.1, 0.2, -2.5, 0.8)
VIAS     = {"via1": (LABEL, 0.15), "via2": (PAD.center(), 0.2), "via3": (PAD.center(), 0.2)}
LEVELS   = (("via1", "met2", TRUNK), ("via2", "met3", PAD), ("via3", "met4", PAD))
PITCH    = 10.0

VARIANTS = {
    "closed":     {},
    "gap":        {"gap": True},
    "vdda":       {"label": "VDDA"},
    "li1_label":  {"label_layer": "li1_label"},
    "floating":   {"contacts": False},
    "nplus":      {"implant": "nsdm"},
    "hierarchy":  {"hierarchy": True},
    "met2_pin":   {"trunk": "met2", "label_layer": "met2_pin"},
    "met3_label": {"trunk": "met3", "label_layer": "met3_label"},
    "met4_pin":   {"trunk": "met4", "label_layer": "met4_pin"},
    "no_via2":    {"trunk": "met3", "label_layer": "met3_label", "skip": "via2"},
}


def ring(dbu, width_out=0.0):
    outer = db.Region(OUTER.enlarged(width_out, width_out).to_itype(dbu))
    return outer - db.Region(HOLE.enlarged(-width_out, -width_out).to_itype(dbu))


def square(center, side):
    half = side / 2
    return db.DBox(center.x - half, center.y - half, center.x + half, center.y + half)


def draw(layout, cell, label_cell, gap=False, label="VSSA", label_layer="met1_label",
         contacts=True, implant="psdm", hierarchy=False, trunk=None, skip=None):
    dbu = layout.dbu

    def layer(name):
        return layout.layer(*LAYERS[name])

    # ring and its stack
    band = ring(dbu)
    if gap:
        band -= db.Region(GAP.to_itype(dbu))
    for name in ("tap", "li1", "met1"):
        cell.shapes(layer(name)).insert(band)
    cell.shapes(layer(implant)).insert(ring(dbu, 0.125))
    if implant == "nsdm":
        cell.shapes(layer("nwell")).insert(OUTER.enlarged(0.2, 0.2))
    if contacts:
        for point in CONTACTS:
            cell.shapes(layer("licon1")).insert(square(point, 0.17))
            cell.shapes(layer("mcon")).insert(square(point, 0.17))

    # trunk from the ring out to an upper-metal pad
    point = LABEL
    if trunk:
        for via, metal, box in LEVELS:
            if via != skip:
                center, side = VIAS[via]
                cell.shapes(layer(via)).insert(square(center, side))
            cell.shapes(layer(metal)).insert(box)
            if metal == trunk:
                break
        point = PAD.center()
    label_cell.shapes(layer(label_layer)).insert(db.DText(label, point.x, point.y))

    # transistor diffusion
    for box in DIFFS:
        cell.shapes(layer("diff")).insert(box)
        cell.shapes(layer("nsdm")).insert(box.enlarged(0.125, 0.125))


def build(folder):
    for name, options in VARIANTS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        cell = top
        if options.get("hierarchy"):
            cell = layout.create_cell(f"{name}_ring")
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, 0))))
        draw(layout, cell, top, **options)
        layout.write(str(folder / f"{name}.gds"))

    # two top cells
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["diff"])).insert(DIFFS[0])
    layout.write(str(folder / "two_tops.gds"))

    # two rings side by side
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("two_rings")
    unit = layout.create_cell("two_rings_unit")
    draw(layout, unit, unit)
    for shift in (0.0, PITCH):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(shift, 0))))
    layout.write(str(folder / "two_rings.gds"))


if __name__ == "__main__":
    build(Path(sys.argv[1]))
