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
   * - gates
     - drover/primitives/gates.py
     - kind (nand or nor), finger w and l
     - The NAND2 and NOR2 of the integrator's reference select, series devices doubled and p devices twice the n width. The n devices lie in a p+ ring on VSSA below the p devices in an n+ ring on VDDA, with the A bars above the rows and the B bars below, and A, B and Y join the two rings through metal3 risers (section 9)
   * - stack
     - drover/primitives/stack.py
     - units (a block, its ring kind and net), taps, risers
     - Places blocks in rings of their own, one above the other or side by side, and joins tracks, rings, buses and pins through 0.42 um metal3 risers at least 0.72 um apart. A search gives every riser a lane, taking first the riser with the fewest free lanes, and fails when one is left without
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

6 CMOS switches
---------------

``drover/primitives/cmos_switch.py`` describes a switch as a transmission gate (an n and a p device between a and b) or as a single device. The n device conducts while on is high and the p device while on_b is low, with the bulks on VSSA and VDDA. Its Hdl21 module has the ports a, b, on, on_b, VDDA and VSSA for a gate, a, b, on and VSSA for an n switch, and a, b, on_b and VDDA for a p switch. The layout places the n row in a p+ ring on VSSA and the p row to its right in an n+ ring on VDDA, 0.6 um apart. The fingers alternate between a and b, with no dummies, and the gate bars run below the rows with their pads on the outer sides. The a and b tracks lie at one height in both rings and cross from one ring into the other in metal2.

The switches of the integrator are given in the next table. Every length and finger width is in um.

.. list-table::
   :header-rows: 1

   * - Constant
     - Use
     - n device
     - p device
   * - TOP_PLATE
     - top plate to VCM (PH1) and to the summing node (PH2)
     - nfet_01v8_lvt, 16 x 5 / 0.15
     - pfet_01v8_lvt, 16 x 5 / 0.35
   * - INPUT
     - bottom plate to INP or INN (PH1D), one per unit
     - nfet_01v8_lvt, 1 x 1 / 0.15
     - pfet_01v8_lvt, 3 x 1 / 0.35
   * - REF_N
     - bottom plate to VREFN (0.4 V), one per unit
     - nfet_01v8, 3 x 2 / 0.15
     - none
   * - REF_P
     - bottom plate to VREFP (1.4 V), one per unit
     - none
     - pfet_01v8, 7 x 2.5 / 0.15

The limits hold at ss. The top-plate gate must be 150 Ohm or less at VCM (0.9 V). Each of the 15 units of a side has its own input switch, and all 15 charge Cs through the one top-plate gate, so the sampling path is R_input / 15 + R_top, with R_top taken at VCM. It must be 650 Ohm or less at the worst of 0.4, 0.9 and 1.4 V. Each reference switch must be 400 Ohm or less at its own reference. The plan's top-plate gate of 14 + 14 fingers reads 159.6 Ohm at ss, because the n device at 0.9 V is barely on there, so two fingers were added to each side. At mid-rail the p device of the input switch carries most of its current. With 1 um fingers, 1 + 3 fingers reads 526.1 Ohm on the path where 2 + 2 reads 619 Ohm and 1 + 2 fails, so 1 + 3 was taken as the least width that passes with margin.

The on-resistance is read by ngspice at an operating point, one deck per corner, with the gates fully on and 1 mV across each switch, centred on the voltage under test. The channel current is taken as half the difference of the currents in the two sources, which cancels the junction leakage to the bulks. Readings over 10 MOhm are shown as open. The results are given in the next table (``tests/test_switch.py``, and ``python -m drover.primitives.cmos_switch`` for the figures).

.. list-table::
   :header-rows: 1

   * - Switch
     - Corner
     - 0.4 V (Ohm)
     - 0.9 V (Ohm)
     - 1.4 V (Ohm)
   * - TOP_PLATE
     - tt / ss / ff
     - 13.6 / 21.6 / 9.3
     - 34.3 / 139.6 / 14.1
     - 75.8 / 90.6 / 60.1
   * - INPUT
     - tt / ss / ff
     - 1203 / 2026 / 788
     - 2355 / 5797 / 1048
     - 2221 / 2681 / 1775
   * - REF_N
     - tt / ss / ff
     - 215.9 / 363.6 / 137.2
     - 1669 / 37844 / 331.9
     - open
   * - REF_P
     - tt / ss / ff
     - open / 3.76 M / open
     - 4687 / 2379 / 21833
     - 343.8 / 358.1 / 329.6
   * - Sampling path
     - tt / ss / ff
     - 114.5 / 274.7 / 66.7
     - 191.3 / 526.1 / 84.0
     - 182.3 / 318.4 / 132.4

The sampling path is worst at 0.9 V at ss, at 526.1 Ohm. In PH2 each unit settles through its own reference switch and the shared top-plate gate, which gives 163.8 Ohm (VREFN) and 163.5 Ohm (VREFP) at ss by the same rule.

The test also runs each limit just past its edge through the same check, and exactly that limit must fail. The cases and their readings at ss are given in the next table.

.. list-table::
   :header-rows: 1

   * - Case
     - Reading (Ohm)
     - Limit (Ohm)
   * - TOP_PLATE at 14 + 15 fingers, at 0.9 V
     - 152.8
     - 150
   * - INPUT at 1 + 2 fingers, sampling path at 0.9 V
     - 690.3
     - 650
   * - REF_N at 2 fingers, at 0.4 V
     - 545.3
     - 400
   * - REF_P at 6 fingers, at 1.4 V
     - 417.8
     - 400

A missing, short or unreadable output file and a current that flows against the applied voltage each raise an error. The reading is cross-checked by a second method, in which a 10 mV step on a charges a capacitor on b (20 pF for TOP_PLATE at tt, 1 pF for INPUT at ss), and the time to 1 - 1/e of the step, divided by the capacitance, agrees with the operating-point reading to 1.7 % and 0.2 %. The test allows 5 %.

The gate capacitance that each clock driver sees is given in the next table. It is read from the AC current into each gate at 1 MHz at tt, with a and b at 0.9 V and the switch on or off. The test holds the on-state value of TOP_PLATE between 0.7 and 1.5 times Cox W L, with the models' oxide of 4.148 nm.

.. list-table::
   :header-rows: 1

   * - Switch
     - Gate
     - On (fF)
     - Off (fF)
   * - TOP_PLATE
     - on (n)
     - 110.0
     - 63.2
   * - TOP_PLATE
     - on_b (p)
     - 210.6
     - 62.9
   * - INPUT
     - on (n)
     - 1.3
     - 0.8
   * - INPUT
     - on_b (p)
     - 8.1
     - 2.3
   * - REF_N
     - on (n)
     - 8.0
     - 5.2
   * - REF_P
     - on_b (p)
     - 18.2
     - 11.5

The test cell switch_test holds TOP_PLATE with the ports A, B, ON, ON_B, VDDA and VSSA, labelled on metal1 and metal2. Its results are given in the next table (``signoff run signoff/integrator.toml --only drc,lvs``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - DRC
     - LVS
   * - switch_test
     - 210.4
     - clean
     - 2 devices, 6 ports

The other three switches and a gate of odd finger counts were drawn into cells of their own outside the library and came out clean in DRC and LVS as well. ``make check-rings`` passes on switch_test, with the n row in the VSSA ring and the p row in the VDDA ring.

7 Inverter and clock buffers
----------------------------

``drover/primitives/inverter.py`` draws a CMOS inverter, ``Inverter(n_fingers, p_fingers, w, l, n_device, p_device)``, with the ports IN, OUT, VDDA and VSSA and one finger width and length for both devices. The NMOS row lies in a p+ ring on VSSA and the PMOS row above it in an n+ ring on VDDA, 0.6 um apart at their outer edges. The fingers alternate between the rail and OUT with the rail at the left end, and there are no dummies. The gate bars face the other row and are padded at the left. IN and OUT have a metal2 track in each ring, and the two tracks of each net are joined by a metal2 strap across both rings. Each rail track runs onto its own ring.

``drover/clocks.py`` holds ``ClockBuffers``, which makes both senses of the four phases with inverter chains. Its ports are given in the next table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - PH1, PH1D, PH2, PH2D
     - input
     - Phases at VDDA levels, 20 MHz
   * - ph1_n, ph1d_n, ph2_n, ph2d_n
     - output
     - The phase, for the NMOS gates
   * - ph1_p, ph1d_p, ph2_p, ph2d_p
     - output
     - Its complement, for the PMOS gates
   * - VDDA, VSSA
     - supply
     - 1.8 V and ground

Every _n line is driven by a chain of two inverters and every _p line by a chain of three, all of 1 um fingers at L = 0.15 um in nfet_01v8 and pfet_01v8. The chains are skewed for the falling phase, which turns the switches off, so the turn-off edges are fast and the turn-on edges slow. Each phase pin drives 9 um of gate, and the buffers hold 295 um of gate in all. The stages (n fingers / p fingers, from the pin) are given in the next table.

.. list-table::
   :header-rows: 1

   * - Lines
     - Stage 1
     - Stage 2
     - Stage 3
   * - ph1_n, ph2_n
     - 1 / 3
     - 12 / 6
     -
   * - ph1_p, ph2_p, ph1d_p
     - 1 / 4
     - 6 / 2
     - 12 / 32
   * - ph1d_n
     - 1 / 3
     - 16 / 8
     -
   * - ph2d_n
     - 1 / 3
     - 10 / 5
     -
   * - ph2d_p
     - 1 / 4
     - 4 / 2
     - 6 / 16

The bench (``tests/test_clocks.py``, and ``python -m drover.clocks`` for the figures) drives the four pins with ideal phases of 0.1 ns edges, 23.5 ns wide, the delayed phases falling 0.5 ns after theirs and 1 ns of non-overlap. The lines are loaded with the switches themselves, as kit devices in 5 um fingers with their channels on 0.9 V and their bulks on the rails, and with 50 fF per line as an allowance for the run across the block. The loads are arguments of the bench, and the integrator's are given in the next table (gate width of both halves together).

.. list-table::
   :header-rows: 1

   * - Lines
     - Switch gates
   * - ph1_n, ph2_n
     - nfet_01v8_lvt, 160 um at L = 0.15 um (two top-plate gates)
   * - ph1_p, ph2_p
     - pfet_01v8_lvt, 160 um at L = 0.35 um
   * - ph1d_n / ph1d_p
     - nfet_01v8_lvt 30 um at L = 0.15 um / pfet_01v8_lvt 90 um at L = 0.35 um (thirty input gates)
   * - ph2d_n / ph2d_p
     - nfet_01v8 60 um / pfet_01v8 75 um at L = 0.15 um (the NAND and NOR inputs of the reference select)

A top-plate gate counts as off when its current, with 50 mV across the channel centred on 0.9 V, has fallen to 1 % of its fully-on value. That level is found by a DC sweep of the load device at each corner. Both halves of each top-plate switch must pass it before PH1D (or PH2D) falls at the pins, that is within 0.5 ns of the phase's own falling edge, and the test fails otherwise. The off levels, the delays from the falling edge at the pins to the off level, and the margin left to the delayed phase's edge are given in the next table. PH1 and PH2 have the same chains and loads and the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - N off level (V)
     - P off level (V)
     - N gate off (ps)
     - P gate off (ps)
     - Margin, PH1 and PH2 (ps)
   * - tt (1.8 V, 27 C)
     - 1.480
     - 0.516
     - 117
     - 133
     - 367
   * - ss (1.62 V, 85 C)
     - 1.382
     - 0.557
     - 144
     - 184
     - 316
   * - ff (1.98 V, -40 C)
     - 1.521
     - 0.453
     - 106
     - 106
     - 394

The delays from the pin to each line's 50 % point are given in the next table, for the falling and for the rising phase (fall / rise, in ps).

.. list-table::
   :header-rows: 1

   * - Line
     - tt
     - ss
     - ff
   * - ph1_n, ph2_n
     - 149 / 307
     - 193 / 401
     - 126 / 266
   * - ph1_p, ph2_p
     - 148 / 388
     - 199 / 528
     - 122 / 318
   * - ph1d_n
     - 132 / 215
     - 172 / 291
     - 111 / 174
   * - ph1d_p
     - 133 / 371
     - 177 / 505
     - 110 / 304
   * - ph2d_n
     - 121 / 242
     - 157 / 318
     - 102 / 207
   * - ph2d_p
     - 128 / 267
     - 168 / 362
     - 108 / 216

Every turn-on edge is slower than every turn-off edge at each corner, so the buffered lines keep more non-overlap than the 1 ns at the pins. The buffers draw 64.8 uA from VDDA at tt averaged over a period, with their loads, and 58.9 uA and 71.0 uA at ss and ff.

The test also runs the bench at ss with the last stage of ph1_p cut from 12 / 32 fingers. At 1 / 4 fingers the switch opens 22 ps before PH1D falls and the check passes, and at 1 / 3, one finger fewer, it opens 106 ps after and the check must fail. Doubling the ph1_p load moves its gate off from 184 to 225 ps and leaves 275 ps of margin. A measure that ngspice cannot take, a missing, repeated or unreadable measure, and an unreadable line of the off-level sweep each fail the test.

The test cell inverter_test holds the last stage of the _p chains (12 / 32 fingers of 1 / 0.15 um). Its results are given in the next table (``signoff run signoff/integrator.toml --only drc,lvs``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - DRC
     - LVS
   * - inverter_test
     - 196.4
     - clean
     - 2 devices, 4 ports

``make check-rings`` passes on inverter_test, with the n row in the VSSA ring and the p row in the VDDA ring. A 3 / 6 inverter, with an odd NMOS count, was also clean in DRC and LVS as the first version of the cell.

8 Clock-buffer cell
-------------------

``ClockBuffers.layout()`` (``drover/clock_layout.py``) draws the eight chains of section 7 as one flat cell, clock_buffers, of 44.525 by 47.545 um. Every stage is the inverter of section 7, mirrored so that IN lies on the right and OUT on the left, in its own p+ ring on VSSA and n+ ring on VDDA. The cell holds four bands, one per phase, which are PH2D, PH1D, PH2 and PH1 from the bottom up, 0.6 um apart ring to ring. In each band the _n chain lies on the left and the _p chain on the right, each with its stages side by side from the pin end on the right to the line end on the left, 0.3 um apart ring to ring. One n-well runs under all the n rings of a band, because a stage whose NMOS row is the wider one would leave its neighbours' wells closer than nwell.2a allows. A stage drives the next through its PMOS OUT track, which runs left in metal2 onto the next stage's IN strap.

The 12 / 32 stages are drawn as one inverter each. Every inverter is 11.54 um tall whatever its size, so splitting one into two 6 / 16 inverters side by side would take 20.2 um of band in place of 16.8 um.

The OUT tracks and strap of every last stage are widened to 0.6 um in metal2, and every output line runs in metal3, 0.6 um wide. The _n line starts from a pad over its last stage's PMOS OUT track, and the _p line rises 1 um above that pad and crosses over the _n chain. The delayed lines run straight to the left edge. The PH1 lines rise over their own last stages to the top edge, and the PH2 lines run left to a channel beside the PH1 _n line and rise there. Each phase enters from the right edge on a 0.42 um metal3 wire, with a via2 onto the IN strap of both first stages. The ring sides along the bottom and top of each band are joined in metal1 and carried to two 1 um metal2 trunks at the right, which end in metal3 pins on the bottom edge.

The pins are given in the next table, in um from the lower-left corner. Every pin is on metal3, and the outline holds every layer, the select implants that Magic writes around the taps included.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - x1
     - y1
     - x2
     - y2
   * - ph2d_n
     - left
     - 0
     - 7.355
     - 0.6
     - 7.955
   * - ph2d_p
     - left
     - 0
     - 8.955
     - 0.6
     - 9.555
   * - ph1d_n
     - left
     - 0
     - 19.315
     - 0.6
     - 19.915
   * - ph1d_p
     - left
     - 0
     - 20.915
     - 0.6
     - 21.515
   * - ph2_n
     - top
     - 1.825
     - 46.945
     - 2.425
     - 47.545
   * - ph2_p
     - top
     - 2.825
     - 46.945
     - 3.425
     - 47.545
   * - ph1_n
     - top
     - 3.825
     - 46.945
     - 4.425
     - 47.545
   * - ph1_p
     - top
     - 13.735
     - 46.945
     - 14.335
     - 47.545
   * - PH2D
     - right
     - 43.925
     - 5.595
     - 44.525
     - 6.015
   * - PH1D
     - right
     - 43.925
     - 17.555
     - 44.525
     - 17.975
   * - PH2
     - right
     - 43.925
     - 29.515
     - 44.525
     - 29.935
   * - PH1
     - right
     - 43.925
     - 41.475
     - 44.525
     - 41.895
   * - VSSA
     - bottom
     - 41.525
     - 0
     - 42.525
     - 0.6
   * - VDDA
     - bottom
     - 43.025
     - 0
     - 44.025
     - 0.6

The generator fails on a pin off its own edge, a missing or extra pin, a metal3 output line under 0.5 um wide, a shape outside the outline, and two shapes of different nets that touch. The cell's results are given in the next table (``signoff run`` with a configuration that lists clock_buffers alone, ``--only drc,lvs``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - DRC
     - LVS
   * - clock_buffers
     - 2116.9
     - clean
     - 40 devices, 14 ports

The ring check of ``drover/rings.py`` passes on the cell's 40 row groups, each in its own ring.

The bench of section 7 was also run with the cell as Magic extracts it (``signoff extract``, wiring capacitance only) in place of the schematic's buffers, with the same loads and the same 50 fF per line for the run outside the cell (``python -m drover.clocks --netlist``, and ``tests/test_clocks.py`` at ss). The results are given in the next table, with the schematic's figures of section 7 in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - N gate off (ps)
     - P gate off (ps)
     - Margin, PH1 and PH2 (ps)
     - VDDA (uA)
   * - tt
     - 128 (117)
     - 145 (133)
     - 355 (367)
     - 69.9 (64.8)
   * - ss
     - 161 (144)
     - 202 (184)
     - 298 (316)
     - 63.3 (58.9)
   * - ff
     - 112 (106)
     - 113 (106)
     - 387 (394)
     - 77.0 (71.0)

The figures are those of the PH1 lines, and the PH2 lines lie within 1 ps of them. The cell's own wiring costs 18 ps of the opening margin at ss, which leaves 298 ps before the delayed phase falls.

9 Reference-select gates and element column
-------------------------------------------

``Gate2.layout()`` draws the NAND2 and NOR2 of the reference select with 1 / 0.15 um fingers. The n devices lie in a p+ ring on VSSA, and the p devices in an n+ ring on VDDA above it, 0.6 um apart at their outer edges. The A bars run above the rows and the B bars below, so the two inputs never cross, and every gate, source and drain net has a metal2 track in each ring. The NOR's eight p fingers are drawn as two rows of four, mpa below and mpb above, with the series node on a track between them, which keeps the p ring as narrow as the NAND's. A, B and Y join the two rings through metal3 risers. The test cells nand_test and nor_test carry the ports A, B, Y, VDDA and VSSA, the first three labelled on their risers and the rails on their rings. Their results are given in the next table (``signoff run`` with a configuration that lists the four cells of this section, ``--only drc,lvs``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - DRC
     - LVS
   * - nand_test
     - 71.1
     - clean
     - 4 devices, 5 ports
   * - nor_test
     - 78.7
     - clean
     - 4 devices, 5 ports

``drover/switch_column.py`` holds ``ElementColumn``, the devices of one DAC element: the input switch of each side, the NAND and the NOR, the two select inverters and the four reference switches. ``add_element`` adds them to a module, and both ``Integrator.schematic()`` and ``ElementColumn.schematic()`` call it, so an element is described in one place. The integrator's netlist holds the same lines as before the change, in another order (``sort build/spice/integrator.spice``). The column's module is element_column, with the ports INP, INN, VREFP, VREFN, BP, BN, D, ph1d_n, ph1d_p, ph2d_n, ph2d_p, VDDA and VSSA.

The layout is one cell of 11.6 by 72.79 um, to be abutted fifteen times at ``COLUMN_PITCH``. Its rows are, from the bottom up: the input switches of BP and BN side by side, each with its n device below its p device; the NAND beside the inverter of lo; the inverter of hi_b beside the NOR; the reference switches of BP (ref_p_hi and ref_p_lo); and those of BN (ref_n_hi and ref_n_lo). Each of the 16 device groups lies in its own ring, named after the integrator's instance, and rings of one net side by side are joined in metal1. Rows lie 0.6 um apart ring to ring, or 1.7 um where two n rings face each other, so their wells keep nwell.2a. The local nets, the buses and the rings are joined by 24 metal3 risers. A ring reaches its supply bus through a via stack on its own bottom side, or on the metal1 that joins it to its neighbour, at least 0.45 um from a corner, and every metal3 piece is at least 0.6 um long. The cell uses no metal4 or metal5.

``COLUMN_PITCH`` is 11.6 um, the column pitch of the capacitor array, so the fifteen columns make a row of 174.0 um under the array's 172.7 um. The widest row, the NAND beside an inverter, needs 11.42 um with its n-wells 0.64 um from the edges. The NAND beside the NOR would need 12.02 um, which is why each gate shares its row with an inverter. A wider pitch would only lower the cell, and would move the pins away from the array's bottom-plate tracks.

The buses run across the whole width in metal3, so abutted columns join them. Their extents are given in the next table, in um from the bottom edge.

.. list-table::
   :header-rows: 1

   * - Bus
     - y1
     - y2
   * - ph2d_p
     - 0.3
     - 0.8
   * - ph2d_n
     - 1.1
     - 1.6
   * - ph1d_p
     - 1.9
     - 2.4
   * - ph1d_n
     - 2.7
     - 3.2
   * - VSSA
     - 3.5
     - 4.5
   * - VDDA
     - 4.8
     - 5.8
   * - INN
     - 6.1
     - 7.1
   * - INP
     - 7.4
     - 8.4
   * - VREFN
     - 70.19
     - 71.19
   * - VREFP
     - 71.49
     - 72.49

BP and BN leave the top edge, toward the array, and D leaves the bottom edge under the clock buses. The pins are metal2, and their boxes are given in the next table, in um from the lower-left corner. The layout returns the same figures in ``buses`` and ``pins``.

.. list-table::
   :header-rows: 1

   * - Pin
     - x1
     - y1
     - x2
     - y2
   * - D
     - 4.78
     - 0
     - 5.06
     - 9.45
   * - BP
     - 3.34
     - 69.64
     - 3.62
     - 72.79
   * - BN
     - 6.22
     - 69.64
     - 6.5
     - 72.79

No shape other than a bus comes within 0.2 um of the left or right edge, and no n-well within 0.64 um, so two columns at the pitch keep every spacing. The generator fails on a shape inside those margins and on two shapes of different nets that touch. The test cells select_column (one column, every port labelled) and select_row_test (two columns at the pitch, with BP0, BN0, D0, BP1, BN1 and D1) give the results in the next table (the same run as above).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - DRC
     - LVS
   * - select_column
     - 844.4
     - clean
     - 20 devices, 13 ports
   * - select_row_test
     - 1688.7
     - clean
     - 40 devices, 16 ports

The ring check of ``drover/rings.py`` passes on the groups of all four cells. ``tests/test_switch_column.py`` compares the column's devices and subcircuits with elements 0, 7 and 14 of the integrator and finds a changed gate connection and a missing inverter. It also holds the buses to both edges and their widths, the pins to their edges, the riser lanes to their limits and two abutted columns to their spacing.
