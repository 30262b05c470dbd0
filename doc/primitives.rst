.. ============================================================================
.. primitives.rst: datasheet of the transistor layout primitives
.. ============================================================================

Transistor primitives
=====================

The transistor primitives draw the kit's 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt) in Magic Tcl from the project's own code. No kit PCell or Magic device procedure is called, and no kit cell is copied. Every device is a row of gate fingers on shared diffusion, with a contact column, a li stripe and a metal1 stripe on every source and drain, and the gates joined by poly bars above or below the row. A block places rows, draws the bars with their contacts and a metal1 pad at the left or right end of each bar (or, for a diode, an li join from its bar to its own drain), runs one metal2 track per source or drain net and closes a guard ring around the whole. A floor stacks blocks and joins their tracks through metal3 trunks beside them. Each primitive also writes its Hdl21 module, in which a device of n fingers is one instance with nf = 1 and m = mult = n.

1 Primitives
------------

The primitives and their parameters are given in the next table.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Module
     - Parameters
     - Layout
   * - mos
     - drover/primitives/mos.py
     - device, w (finger width), l, fingers
     - MosRow: regions (source and drain nets) and gates (net, device, bar side and level). Builders: ``source_row`` (two-finger drains on a shared rail, with an odd device taking a row end in place of the dummies there) and ``island_rows`` (separate diffusions, source at both ends)
   * - diff_pair
     - drover/primitives/diff_pair.py
     - device, w, l, fingers per side, split sources
     - One row, two-finger units sharing a drain in common-centroid order (ABBA), the common source between units, one dummy at each end tied to the source
   * - cascode_mirror
     - drover/primitives/cascode_mirror.py
     - device, w, l, l_cascode, branches (fingers, cascode fingers, diode)
     - Mirror fingers in one row of two-finger units about a common centroid, with dummies. ``mirror_rows`` puts the cascodes in islands of two fingers above, in their own common-centroid order. ``aligned_mirror_rows`` puts them in islands of four fingers (drain, source, drain, source, drain), each centred over a mirror drain, so the cascode sources fall on the mirror's rail regions half a unit from every rising drain stripe; it needs the two lengths equal
   * - guard_ring
     - drover/primitives/guard_ring.py
     - kind (p or n), net, inner edge
     - Closed ring of p+ tap, or n+ tap in n-well, 0.29 um wide, with li and metal1 over it and a contact row on each side
   * - resistor
     - drover/primitives/resistor.py
     - w (0.35, 0.69 or 1.41 um), l
     - One upright res_high_po body with a slotted head at each end and metal1 over the heads, in a keep-out footprint of 1.40 by 10.21 um for 0.35 by 5 um. The body is drawn 0.16 um shorter than l, because Magic extracts l as the body plus 0.16 um
   * - floor
     - drover/primitives/floor.py
     - blocks, trunk order on each side
     - Each track that leaves its block runs out in metal2 to a 0.42 um metal3 trunk in a channel at the same distance from the axis on either side; rings are tied to their trunk through via1 and a metal2 stub. A self-check fails on any two shapes of different nets that touch on one layer

2 Rules
-------

Every width and spacing comes from ``drover/tech.py`` under the kit's rule name. The rules that set the row geometry are given in the next table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value (um)
     - Set by
   * - Source or drain between two gates
     - 0.28
     - licon.1 + 2 x licon.11
   * - Source or drain at a row end
     - 0.285
     - licon.11 + licon.1 + licon.5c
   * - Contact pitch along a finger
     - 0.34 (licon), 0.36 (mcon)
     - licon.1 + licon.2, mcon.1 + mcon.2
   * - Diffusion to the first poly bar
     - 0.34
     - poly.8 + poly.2
   * - Poly bar height
     - 0.27
     - licon.1 + 2 x licon.8
   * - Metal1 stripe and via1
     - 0.26
     - via.1a + 2 x via.4a
   * - Ring width
     - 0.29
     - licon.1 + 2 x licon.5c

The parameters are checked before anything is drawn. A finger under the device's minimum width (0.42 um for every one of the four devices in the kit's combined models, so nfet_01v8_lvt at 0.41 um fails), a length under the minimum (0.35 um for pfet_01v8_lvt), a finger count that is not a whole number of 1 or more, an unknown device, a row whose region count is not one more than its gate count, a gate that would cross another net's poly bar, a common-centroid pair whose fingers per side are not a multiple of four, and two mirror branches with odd unit counts each raise an error that names the parameter.

3 Test cells
------------

One small cell per primitive is listed in the sign-off configuration, so ``signoff run`` checks each in DRC (the kit's KLayout deck and Magic's full rules) and in LVS with device sizes compared. The cells and their results are given in the next table (``signoff run signoff/integrator.toml``, the whole run, and the same run on one cell at a time for the wall times).

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Area (um2)
     - DRC
     - LVS
     - Wall time of the command, DRC / LVS / extraction (s)
   * - nmos_test
     - nfet_01v8, 4 fingers of 2/0.5 um, two dummies, p+ ring on VSSA
     - 49.5
     - clean
     - 2 devices, 4 ports
     - 7.9 / 2.2 / 2.2
   * - pmos_test
     - pfet_01v8, 4 fingers of 2/0.5 um, two dummies, n+ ring on VDDA inside a p+ ring on VSSA
     - 85.7
     - clean
     - 2 devices, 5 ports
     - 7.8 / 2.6 / 2.4
   * - pair_test
     - nfet_01v8_lvt pair, 4 fingers of 2/0.5 um a side in ABBA, two dummies, p+ ring on VSSA
     - 84.5
     - clean
     - 3 devices, 6 ports
     - 9.3 / 1.7 / 2.2
   * - mirror_test
     - pfet_01v8 cascode mirror, 2/0.5 um fingers, branches OUTP and OUTN (4 and 4) and the diode REF (2 and 2), n+ ring on VDDA inside a p+ ring on VSSA
     - 327.6
     - clean
     - 7 devices, 6 ports
     - 7.2 / 2.1 / 2.0
   * - res_test
     - res_high_po_0p35, 0.35/5 um, between two dummy bodies tied to VSSA, p+ ring on VSSA
     - 55.5
     - clean
     - 3 devices, 3 ports
     - not timed alone

No rule value of ``drover/tech.py`` needed a change after a DRC run. The first mirror_test failed met1.2 at 8 places, because unit drains rising into the track channel and island sources falling into it met end to end 0.12 um apart. The cascode islands now slide until no two such stripes share an x. Its first LVS found the rail open, because the rail track ended short of its via onto the ring, and the track now runs onto the ring.

4 Guard rings and their check
-----------------------------

Each generator writes ``build/layout/CELL.groups.json`` beside the GDS, naming each transistor group, the net of the ring that must hold it and the group's diffusion boxes. ``make check-rings`` runs ``drover/rings.py`` (KLayout Python, with the klayout module of ``$PYTHON_EXE``) on every groups file. It fails unless each group lies inside the hole of one closed tap ring whose metal carries the named net, found by netlist extraction through licon, li, mcon and the metals and vias up to metal4, with labels on any of them. It passes on the five test cells and on the ten blocks of the OTA.

5 Wiring capacitance before layout
----------------------------------

Each primitive's Hdl21 method takes an optional map of wiring capacitance per port, which it adds as capacitors to the bulk for simulation before layout. ``drover/primitives/wiring.py`` estimates that capacitance from the drawn shapes with the kit's own values from Magic's extraction section (the default variant): area and fringe to the substrate, overlap with other nets' conductors above and below, sidewall coupling to other nets on the same layer, and side overlap onto the layer just below. The estimate is compared with Magic's extraction of the test cells in the next table (``tests/test_wiring.py``, total capacitance of each net).

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Estimate (fF)
     - Magic (fF)
     - Ratio
   * - pair_test
     - D1
     - 2.04
     - 2.16
     - 0.95
   * - pair_test
     - D2
     - 1.70
     - 1.85
     - 0.92
   * - pair_test
     - G1
     - 2.38
     - 2.95
     - 0.81
   * - pair_test
     - G2
     - 2.23
     - 2.49
     - 0.90
   * - pair_test
     - S
     - 5.72
     - 6.55
     - 0.87
   * - mirror_test
     - OUTP
     - 2.76
     - 2.96
     - 0.93
   * - mirror_test
     - OUTN
     - 2.59
     - 2.70
     - 0.96
   * - mirror_test
     - REF
     - 7.37
     - 8.23
     - 0.90
   * - mirror_test
     - CASC
     - 4.87
     - 5.66
     - 0.86

The test allows 20 %. Two 10 um metal1 wires 0.14 um apart were extracted by Magic at 1.128 fF of coupling and 0.526 fF each to the substrate, and the estimate gives 1.128 fF and 0.51 fF, which is the hand check of the sidewall and fringe terms. Metal3 is estimated with the same terms since the OTA's trunks use it; the OTA datasheet compares the estimate with Magic on the OTA's nets. The rails (VDDA and VSSA) are left out, because their extraction carries the well junction, which is the device model's, not the wiring's.
