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

VARIANTS = {
    "closed":    {},
    "gap":       {"gap": True},
    "vdda":      {"label": "VDDA"},
    "li1_label": {"label_layer": "li1_label"},
    "floating":  {"contacts": False},
    "nplus":     {"implant": "nsdm"},
    "hierarchy": {"hierarchy": True},
}


def ring(dbu, width_out=0.0):
    outer = db.Region(OUTER.enlarged(width_out, width_out).to_itype(dbu))
    return outer - db.Region(HOLE.enlarged(-width_out, -width_out).to_itype(dbu))


def draw(layout, cell, label_cell, gap=False, label="VSSA", label_layer="met1_label",
         contacts=True, implant="psdm", hierarchy=False):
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
            square = db.DBox(point.x - 0.085, point.y - 0.085, point.x + 0.085, point.y + 0.085)
            cell.shapes(layer("licon1")).insert(square)
            cell.shapes(layer("mcon")).insert(square)
    label_cell.shapes(layer(label_layer)).insert(db.DText(label, LABEL.x, LABEL.y))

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


if __name__ == "__main__":
    build(Path(sys.argv[1]))
