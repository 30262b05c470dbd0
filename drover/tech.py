# ============================================================================
# tech.py: sky130A layers and the design rules used here
# ============================================================================
# Values in um, keyed by the kit's rule names. Magic draws a contact as its
# cut plus the metal enclosure, so the drawn contact sizes are listed too.

RULES = {
    "difftap.1": 0.15,   # diff and tap width
    "difftap.3": 0.27,   # diff spacing
    "difftap.8": 0.18,   # nwell enclosure of pdiff
    "difftap.9": 0.34,   # ndiff spacing to nwell
    "difftap.10": 0.18,  # nwell enclosure of ntap
    "difftap.11": 0.13,  # ptap spacing to nwell
    "poly.1a":   0.15,
    "poly.2":    0.21,
    "poly.4":    0.075,  # poly spacing to diff
    "poly.7":    0.25,   # diff extension past the gate
    "poly.8":    0.13,   # poly extension past the diff
    "poly.9":    0.48,   # poly resistor spacing to poly, diff and tap
    "rpm.1a":    1.27,   # rpm width
    "rpm.1b":    0.35,   # width of the narrowest high-sheet poly resistor
    "rpm.3":     0.20,   # rpm enclosure of the resistor
    "rpm.6":     0.20,   # rpm spacing to nsdm
    "nsd.5a":    0.125,  # nsdm enclosure of diff
    "licon.1":   0.17,
    "licon.1c":  2.00,   # slot length in a poly resistor head
    "licon.2":   0.17,
    "licon.5a":  0.04,   # diff enclosure of licon
    "licon.5c":  0.06,   # the same in one direction
    "licon.7":   0.12,   # tap enclosure of licon in one direction
    "licon.8":   0.05,   # poly enclosure of licon
    "licon.8a":  0.08,   # the same in one direction
    "licon.11":  0.055,  # diff licon spacing to gate
    "licon.14":  0.19,   # poly licon spacing to diff
    "li.1":      0.17,
    "li.3":      0.17,
    "li.5":      0.08,   # li enclosure of licon in one direction
    "mcon.1":    0.17,
    "mcon.2":    0.19,
    "met1.1":    0.14,
    "met1.2":    0.14,
    "met1.4":    0.03,   # met1 enclosure of mcon
    "met1.5":    0.06,   # the same in one direction
    "via.1a":    0.15,
    "via.2":     0.17,
    "via.4a":    0.055,  # met1 enclosure of via
    "via.5a":    0.085,  # the same in one direction
    "met2.4":    0.055,  # met2 enclosure of via
    "met2.5":    0.085,  # the same in one direction
    "nwell.1":   0.84,
    "nwell.2a":  1.27,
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
    "licon": RULES["licon.1"],
    "mcon":  RULES["mcon.1"],
    "via1":  RULES["via.1a"] + 2 * RULES["via.4a"],
    "via2":  RULES["via2.1a"] + 2 * RULES["via2.4"],
    "via3":  RULES["via3.1"] + 2 * RULES["via3.4"],
    "via4":  RULES["via4.1"] + 2 * RULES["via4.4"],
}

# Magic keeps foreign met3 1.34 um from a capm (capm.2b measured from the
# plate plus capm.3), which is tighter than capm.11 in the KLayout deck.
MIM_FOREIGN_MET3 = RULES["capm.2b"] + RULES["capm.3"]

# Magic layer names
LAYER = {
    "ndiff":    "ndiff",
    "pdiff":    "pdiff",
    "ndiffc":   "ndiffc",
    "pdiffc":   "pdiffc",
    "ptap":     "psubdiff",
    "ntap":     "nsubdiff",
    "ptapc":    "psubdiffcont",
    "ntapc":    "nsubdiffcont",
    "nwell":    "nwell",
    "poly":     "poly",
    "polycont": "polycont",
    "nfet":     "nfet",
    "nfetlvt":  "nfetlvt",
    "pfet":     "pfet",
    "pfetlvt":  "pfetlvt",
    "li":       "locali",
    "mcon":     "viali",
    "met1":     "metal1",
    "via1":     "via1",
    "met2":    "metal2",
    "met3":    "metal3",
    "met4":    "metal4",
    "met5":    "metal5",
    "capm":    "mimcap",
    "capmc":   "mimcc",
    "via2":    "via2",
    "via3":    "via3",
    "via4":    "via4",
    "hrpoly":  "xhrpoly",
    "hrpolyc": "xpc",
}

GRID = 0.005


def on_grid(value):
    steps = round(value / GRID)
    return abs(steps * GRID - value) < 1e-9
