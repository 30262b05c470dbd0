# ============================================================================
# tech.py: sky130A layers and the design rules used here
# ============================================================================
# Values in um, keyed by the kit's rule names. Magic draws a contact as its
# cut plus the metal enclosure, so the drawn contact sizes are listed too.

RULES = {
    "capm.1":    1.00,   # capm width
    "capm.2a":   0.84,   # capm spacing
    "capm.2b":   1.20,   # spacing of MIM bottom plates (met3 around capm)
    "capm.3":    0.14,   # met3 enclosure of capm
    "capm.4":    0.14,   # capm enclosure of via3
    "capm.5":    0.14,   # capm spacing to via3
    "capm.8":    0.14,   # capm spacing to via2
    "capm.11":   0.50,   # capm spacing to met3 not under it
    "met2.1":    0.14,
    "met2.2":    0.14,
    "met3.1":    0.30,
    "met3.2":    0.30,
    "met4.1":    0.30,
    "met4.2":    0.30,
    "met5.1":    1.60,
    "met5.2":    1.60,
    "via2.1a":   0.20,
    "via2.4":    0.04,
    "via3.1":    0.20,
    "via3.4":    0.06,
    "via4.1":    0.80,
    "via4.4":    0.19,
}

# Contacts as Magic paints them
CONTACT = {
    "via2":  RULES["via2.1a"] + 2 * RULES["via2.4"],
    "via3":  RULES["via3.1"] + 2 * RULES["via3.4"],
    "via4":  RULES["via4.1"] + 2 * RULES["via4.4"],
}

# Magic keeps foreign met3 1.34 um from a capm (capm.2b measured from the
# plate plus capm.3), which is tighter than capm.11 in the KLayout deck.
MIM_FOREIGN_MET3 = RULES["capm.2b"] + RULES["capm.3"]

# Magic layer names
LAYER = {
    "met2":    "metal2",
    "met3":    "metal3",
    "met4":    "metal4",
    "met5":    "metal5",
    "capm":    "mimcap",
    "capmc":   "mimcc",
    "via2":    "via2",
    "via3":    "via3",
    "via4":    "via4",
}

GRID = 0.005


def on_grid(value):
    steps = round(value / GRID)
    return abs(steps * GRID - value) < 1e-9
