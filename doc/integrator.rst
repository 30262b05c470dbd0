.. ============================================================================
.. integrator.rst: datasheet of the first integrator
.. ============================================================================

integrator: first integrator of the modulator
=============================================

The first integrator is a fully differential switched-capacitor stage with one set of capacitors for the input and the DAC (Broadband Sigma-Delta A/D Converters, Section 5.3). On each side 15 unit capacitors sample the input in PH1 and are switched one by one to VREFP or VREFN in PH2 as the DWA bits D0 to D14 say. Cf (30 units a side) joins SUMP to OUTP and SUMN to OUTN, and SUMP drives the OTA input that lowers OUTP, so each PH2 moves the differential output by

    dVout = a1 (Vin - (2 y - 15) / 15 VREF),   a1 = 15 Cu / Cf = 0.5,

where y is the number of asserted D bits and VREF = VREFP - VREFN = 1 V. The cell is written by ``drover.integrator`` from the caparray, the OTA, the CMOS switches, the clock buffers and a reference select of the project's own gates, as a schematic and as one flat layout. Section 4 gives the schematic's figures and Section 5 the layout and its figures after extraction.

1 Pins
------

The pins are given in the next table, in the order of the subcircuit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDDA, VSSA
     - supply
     - 1.8 V supply and ground
   * - INP, INN
     - analog in
     - Differential input, common mode 0.9 V, full scale +-VREF
   * - VREFP, VREFN
     - analog in
     - DAC references, 1.4 V and 0.4 V
   * - VCM
     - analog in
     - 0.9 V, the top-plate reset level and the OTA's common mode
   * - IBIAS
     - analog in
     - 10 uA sunk by the OTA's bias
   * - PH1, PH1D, PH2, PH2D
     - digital in
     - Non-overlapping phases at VDDA levels, 20 MHz
   * - D0 to D14
     - digital in
     - DWA-selected bits, valid before PH2 rises
   * - OUTP, OUTN
     - analog out
     - Integrator outputs
   * - SUMP, SUMN
     - analog test
     - OTA summing nodes, open in the modulator

The block is specified at the three corners of the specification only, which the datasheets' tables give: tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C) and ff (1.98 V, -40 C, low R and C). Their supplies and temperatures are no operating range at every process. Two crossings inside that span fail, as the review found (the design review, row H2): at ss with 1.62 V and -40 C the input switches at mid-rail are slower than at 85 C and the input sampling fails the settling limit, and at ff with 1.98 V and 85 C the least OTA gain over the output range held falls below 60 dB. No bench of the project runs either case, so no figure is given for them.

2 Design
--------

The bottom plate of each unit takes the input through its own switch in PH1D and its reference through its own switch in PH2D. An asserted D puts the P-side unit on VREFP and the N-side unit on VREFN. The top plates of the DAC units of a side form one net (TOPP, TOPN), which a top-plate switch resets to VCM in PH1 and joins to the summing node in PH2. Cf's top plates sit on the summing node itself, so the charge that Cf holds is never reset. The top-plate switches open on PH1 and PH2, 0.5 ns before the bottom-plate switches on PH1D and PH2D, so the sampled charge does not depend on the signal.

The switches are those of the switch primitive (the primitives datasheet, Section 6), and their sizes and resistances are given in the next table at ss, the corner they are sized at.

.. list-table::
   :header-rows: 1

   * - Switch
     - Devices
     - Count
     - On-resistance at ss
   * - Top plate (PH1 to VCM, PH2 to the summing node)
     - lvt gate, 16 x 5 / 0.15 um n and 16 x 5 / 0.35 um p
     - 4
     - 139.6 Ohm at 0.9 V
   * - Input (PH1D)
     - lvt gate, 1 x 1 / 0.15 um n and 3 x 1 / 0.35 um p
     - 30
     - 5797 Ohm at 0.9 V, 2681 Ohm at 1.4 V
   * - Reference to VREFN
     - nfet_01v8, 3 x 2 / 0.15 um
     - 30
     - 363.6 Ohm at 0.4 V
   * - Reference to VREFP
     - pfet_01v8, 7 x 2.5 / 0.15 um
     - 30
     - 358.1 Ohm at 1.4 V

The whole PH1 path of a side, the 15 input switches in parallel and the top-plate switch as the sampling time constant with Cs sees them, reads 526.1 Ohm at ss at its worst input voltage (0.9 V), under the 650 Ohm rule. That rule is a one-pole estimate, and it keeps the sampling error of the settle_edges twin, driven from ideal sources, under 0.01 % with the extracted Cs at high C (Section 5.1). It leaves out the bottom plates' own capacitance and any resistance at INP and INN, which adds to the path; the error grows exponentially with the path, so a driver's resistance can take it past 0.01 %.

The clock buffers (the primitives datasheet, Section 7) make each phase in both senses from the project's own inverters: an even chain for the n gates and an odd one for the p gates, skewed so that the turn-off edge is the fast one. With the integrator's gate loads both halves of each top-plate switch are off 0.32 ns before the delayed phase falls at ss (``tests/test_clocks.py``). Each element's reference switches are driven by a NAND of PH2D and D, which turns on the asserted reference, and by a NOR of the inverted PH2D and D, which turns on the other one, each with an inverter for the switch of the other polarity (all of 1 um fingers at 0.15 um).

3 Benches
---------

The settle bench (``benches/settle.sp``) loads each output with 0.5 pF for the next stage, feeds VREFP and VREFN through 10 Ohm and holds SUMP and SUMN through 1 TOhm resistors across Cf, with the transient starting from the outputs and summing nodes at VCM. At 85 C the junction leakage of the off PH2 switches outweighs 1 TOhm, and an operating point on the resistors alone left SUMP at 0.17 V with both outputs at VDDA, so the start is set by initial conditions. Cycle 0 takes a half step (+VREF/2 with y = 7). Cycles 1 to 4 alternate -VREF with y = 8 and +VREF with y = 7, so every step is full scale (about 0.53 V differential) and the outputs stay within 0.14 V of VCM per side. They set supply_ma, the mean VDDA current over the four cycles (48 to 248 ns) plus the 10 uA of IBIAS, and vref_charge_pc, the charge drawn from VREFP per cycle. Cycle 4 (+VREF) and cycle 6 (-VREF) are the judged full-scale steps. The PH2 of each is held into the PH2 of the next cycle, whose PH1 is dropped, so it lasts 73.5 ns, more than three phase widths, and the transient ends with the second held phase at 399 ns. The supply window closes 0.5 ns before the first hold begins. Up to the normal end of the phase the held run is the same run that a normal phase would be, so each held phase is its own twin and error_pct = 100 |V(end) - V(held end)| / |V(held end) - V(start)| on the differential output, worst of the two.

The settle_edges bench (``benches/settle_edges.sp``) walks the outputs to VCM +0.2 V per side and takes a full-scale step that starts there and one that ends there, and does the same at VCM -0.2 V, each held as above (edge_error_pct). It starts with a zero step (-VREF with y = 0), which leaves every P unit on VREFN, and then samples +VREF, so all 15 units of each side swing by 1 V. A twin holds that PH1 into the next one and takes the step one cycle later. The change it makes to the step, against the 0.5 V that the sampled charge gives at the output, is sample_error_pct. cm_error_mv is the largest output common-mode error at a PH2 end.

Both benches print 100 % when a step's size or sign differs from the equation by more than 10 %, when an output at a PH2 end lies outside VCM +-0.25 V, or when the output common mode at a PH2 end is more than 20 mV from VCM. A measure keeps seven digits, so the benches resolve 0.1 uV, 2e-5 % of a sampled volt.

3.1 Solver and tolerance
~~~~~~~~~~~~~~~~~~~~~~~~

Both benches run with KLU (``.options klu``), reltol 1e-4, a 400 ps ceiling on the step, and only the vectors that they measure saved. Each phase source is a B-source that sets its net through min() and max(), and KLU stopped on such a source at the first PH2 edge, so each drives its pin through 1 Ohm. The solver and the tolerance are held by one rule: halving the ceiling to 200 ps and tightening reltol tenfold to 1e-5 must each move every figure by less than a tenth of its target, at ss and at ff. The rule held for every figure, sample_error_pct included, so no run keeps reltol 1e-5. The next table gives the largest move of each figure over the two changes. The runs were plain ngspice runs of each bench behind the corner's own header, as ``signoff sim`` writes it, on the reduced simulation netlist of commit 425e6c5, one run per deck and corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - At ss
     - Largest move, ss
     - At ff
     - Largest move, ff
     - Tenth of the target
   * - error_pct (%)
     - 0.05243
     - 5.3e-4 (200 ps)
     - 0.00270
     - 1.9e-5 (200 ps)
     - 0.005
   * - supply_ma (mA)
     - 0.8330
     - 3.6e-5 (200 ps)
     - 0.8479
     - 3.3e-4 (1e-5)
     - 0.15
   * - vref_charge_pc (pC)
     - 2.7072
     - 7.1e-4 (1e-5)
     - 2.2689
     - 3.7e-4 (1e-5)
     - no row, 0.03 % of the figure
   * - Judged steps (V)
     - +0.532878, -0.532893
     - 1.3e-6 (200 ps)
     - +0.533071, -0.532906
     - 2.5e-6 (200 ps)
     - 2.7e-5 (0.005 % of a step)
   * - edge_error_pct (%)
     - 0.05345
     - 5.1e-4 (200 ps)
     - 0.00255
     - 1.9e-5 (both)
     - 0.005
   * - sample_error_pct (%)
     - under 2e-5
     - under 2e-5
     - 4e-5
     - 4e-5 (200 ps)
     - 0.001
   * - cm_error_mv (mV)
     - 12.24
     - 0.023 (200 ps)
     - 2.74
     - 2e-4 (200 ps)
     - 2

The earlier decks ran Sparse 1.3 with reltol 1e-5 and took 385 s (settle) and 515 s (settle_edges) a point at ss on the networked netlist. Point times are given in Section 8.


On the separated caparray KLU needed 6.3 Newton iterations a time point at tt and 11.8 at ff at the default abstol of 1 pA, and a settle point took 130 s at tt and 338 s at ff against 70 s at ss (``rusage all`` on the decks of the two-core ``.ci/run`` of 75346e4), which took that job to 4648 s. Both benches therefore run with abstol 0.1 nA, far under every current that a figure reads, which took the same points to 74 s and 76 s. The rule was applied again on the netlist of that commit, with abstol 0.1 nA in every run, and held for every figure. The largest moves are given in the next table, and the runs were plain ngspice runs of each bench's deck from that job with only the options or the ceiling changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - At ss
     - Largest move, ss
     - At ff
     - Largest move, ff
     - Tenth of the target
   * - error_pct (%)
     - 0.01905
     - 2.4e-4 (200 ps)
     - 0.00175
     - 1.9e-5 (200 ps)
     - 0.005
   * - supply_ma (mA)
     - 0.8355
     - 2.8e-5 (1e-5)
     - 0.8506
     - 7.9e-5 (1e-5)
     - 0.15
   * - vref_charge_pc (pC)
     - 2.6778
     - 4.8e-4 (1e-5)
     - 2.2406
     - 3.4e-4 (200 ps)
     - no row, 0.03 % of the figure
   * - Judged steps (V)
     - +0.534986, -0.534961
     - 7e-7 (1e-5)
     - +0.535638, -0.535511
     - 2.2e-6 (200 ps)
     - 2.7e-5 (0.005 % of a step)
   * - edge_error_pct (%)
     - 0.01907
     - 2.6e-4 (200 ps)
     - 0.00342
     - 1.9e-5 (1e-5)
     - 0.005
   * - sample_error_pct (%)
     - 2e-5
     - 2e-5 (both)
     - 8e-5
     - 4.0e-4 (200 ps)
     - 0.001
   * - cm_error_mv (mV)
     - 13.13
     - 0.012 (200 ps)
     - 2.739
     - 3e-4 (200 ps)
     - 2

Against the default abstol the change moved error_pct by 2e-5 % at ss (0.01907 % and 0.01903 % in two runs of the unchanged deck, 0.01905 % with 0.1 nA) and by under 1e-8 % at tt and ff, and supply_ma by 2.2e-4 mA at most.

4 Figures on the schematic
--------------------------

The figures per corner are given in the next table (``signoff run signoff/integrator.toml``, whose benches ran on the integrator's schematic before it had a layout). That run's settle deck judged cycles 5 and 7 with Sparse 1.3 and reltol 1e-5. The deck of Section 3 reads 0.00071 % and 0.789 mA at tt on the schematic (``signoff sim signoff/integrator.toml settle --corner tt --schematic --samples 0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - error_pct, judged full-scale steps (%)
     - 0.00066
     - 0.0022
     - 0.00004
     - 0.05
   * - supply_ma, IBIAS included (mA)
     - 0.789
     - 0.784
     - 0.790
     - 1.5
   * - vref_charge_pc, from VREFP a cycle (pC)
     - 1.88
     - 2.11
     - 1.65
     -
   * - Judged steps, -VREF and +VREF (V)
     - -0.5329, +0.5329
     - -0.5329, +0.5329
     - -0.5329, +0.5329
     - +-0.5333 by the equation
   * - edge_error_pct, steps from and to VCM +-0.2 V (%)
     - 0.0017
     - 0.0026
     - 0.0006
     - 0.05
   * - sample_error_pct (%)
     - under 2e-5
     - under 2e-5
     - under 2e-5
     - 0.01
   * - cm_error_mv, at the PH2 ends of settle_edges (mV)
     - 3.3
     - 8.0
     - 3.3
     - 20

The steps read 0.07 % under the equation at every corner, the loss of the finite OTA gain and of the parasitic capacitance at the summing node. Over 40 mismatch samples at tt from the same run, error_pct spans 0.00039 % (sample 31) to 0.0012 % (sample 3), supply_ma 0.761 to 0.817 mA and vref_charge_pc 1.867 to 1.885 pC, and no sample tripped the common-mode, range or step checks. The steps spread from 0.5304 to 0.5356 V over the samples, the unit mismatch of Cs against Cf.

The sampling error lies under the benches' resolution at every corner. The PH1 path at 1.4 V, where the swing ends, reads 318 Ohm at ss, so 23 ns of tracking with the 3.65 pF of Cs is about 20 time constants. The weak-input case of Section 6 shows that the reading moves when the path is too slow.

One settle point took 39 to 42 s and one settle_edges point 52 to 67 s on the schematic (Section 8).

5 Layout
--------

The integrator is drawn in one flat cell of 294.22 x 260.53 um, 76 653 um2 (the sign-off run of 66943fb, ``signoff run signoff/integrator.toml``, figure integrator.area_um2), under the 80 000 um2 of the area row. The first layout, with its sides interleaved, measured 271.68 x 260.53 um. It is clean in DRC (the kit's KLayout deck and Magic) and matches its schematic in LVS, and ``make check-rings`` finds every one of its 298 transistor groups inside a ring of its own net.

.. image:: integrator_layout.png
   :width: 560

The caparray keeps its own frame at the origin, with the OTA to its right and the switch row below it. The blocks and their sizes are given in the next table.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Place
   * - caparray
     - 195.88 x 112.14
     - Lower left corner at (0.36, 0)
   * - OTA
     - 85.04 x 134.07
     - 7 um right of the array, bottom at -0.76 um
   * - Top-plate switches
     - 22.98 x 40.55, four stacked
     - Over the array's seam, n gates on the left and p gates on the right
   * - Switch row
     - 174.0 x 72.79, fifteen element columns of 11.6 um
     - 26.2 um under the array, centred on it
   * - Clock buffers
     - 44.53 x 47.55
     - Right of the row's end, under the OTA

Each element column holds both input switches, the four reference switches and the element's NAND, NOR and two inverters, every group in its own ring (the primitives datasheet, Section 9). The columns abut, so their buses of INP, INN, VREFP, VREFN, the four delayed phases, VDDA and VSSA run through the row. Each bottom-plate track leaves the array in metal2, turns on a metal3 track of its own in a 25 um channel and drops in metal4 onto its column, so no track crosses another on the same metal.

The array keeps the P side left of its seam and the N side right of it (the caparray datasheet, Sections 2 and 3). TOPP and TOPN leave it upward in metal4 in the two gaps beside the seam, TOPP on the P side and TOPN on the N side, each starting on its own top-plate bus of the upper DAC row and passing only Cf units of its own side, and rise in metal5 onto the top-plate switches, which sit over the seam. SUMN runs across in metal5 from the array's right strap to the OTA's input pad and up its strap to its PH2 switch. SUMP rises from the array's left strap and runs in metal5 over the switches to its switch and down onto the OTA. OUTP and OUTN leave the right ends of their own sides' bottom buses in metal5 for the OTA's output trunks, OUTP over the dummy ring of the N side, and VCM runs in metal4 from the OTA to the two PH1 switches.

The four top-plate phase lines rise from the clock buffers in a metal3 channel beside the array and run along a band over it to the switches. A metal4 ribbon on VSSA, tied to the array's dummy ring, covers the band where the TOPP and TOPN risers and the SUMN strap pass over it, and a second one covers the p-gate lines where SUMN crosses them and the channel where SUMN crosses it, so no phase line runs under a summing or top-plate net without a grounded plate between. The delayed phases reach the row's clock buses down metal4 lanes between the row and the buffers.

Every pin reaches an edge of the cell on its own metal and is labelled there, in the order of the subcircuit, as given in the next table. Short stubs bring the pins out; none moves an edge of the cell. The inner nets that the benches probe or that carry resistor networks (topp, topn, bp0 to bp14, bn0 to bn14 and the eight buffered phase lines) carry labels that name the net and are no ports.

.. list-table::
   :header-rows: 1

   * - Pins
     - Metal
     - Edge
     - Route to the edge
   * - VDDA
     - metal4
     - Right
     - The VDDA run from the buffers round the OTA to the switches, which forms the right edge from y = -56.5 to 159.3 um
   * - VSSA
     - metal3
     - Bottom
     - Down from the OTA's VSSA trunk past the buffers, at x = 283.3 um
   * - INP, INN, VREFP, VREFN
     - metal3
     - Left
     - The row's buses carried on to the edge
   * - VCM
     - metal4
     - Top
     - Up from its run to the PH1 switches, 2 um left of its drop onto the OTA, at x = 203.1 um
   * - IBIAS
     - metal3
     - Right
     - Along the foot of the OTA's IBIAS trunk, at y = 0.2 um
   * - PH1, PH1D, PH2, PH2D
     - metal2
     - Right
     - From the buffers' inputs through a via2 1.2 um outside them, under the VSSA and VDDA runs
   * - D0 to D14
     - metal2
     - Bottom
     - Each element column's own input
   * - OUTP, OUTN
     - metal3
     - Top
     - The OTA's output trunks carried up, at x = 209.1 and 280.1 um
   * - SUMP
     - metal5
     - Top
     - The array's left strap, which rises to the top edge
   * - SUMN
     - metal5
     - Right
     - From the OTA's SUMN pad across the OTA's right trunks, at y = 57.1 um

OUTP and VCM pass under the SUMP run over the top, and SUMN's run to the right edge passes over the OTA's right trunks, OUTN among them. They added 0.29 fF to SUMP and TOPP's capacitance to the rest of the cell and 4.0 fF to SUMN and TOPN's, and moved no twin coupling of Section 5.2 at the printed digit (``python -m drover.twins build/sim/integrator.spice`` on the netlists that ``make layout sim`` wrote at 66943fb and at c98b2b2, before the stubs).

The LEF abstract ``views/integrator.lef`` is written from the GDS by ``make lef`` with Magic's ``lef write -hide``, which gives each pin the metal joined to its label up to the first via and covers the rest of every metal layer with an obstruction, so the abstract holds 298 lines instead of about 12 500. It passes signoff's lef check, and the rebuilt check compares it with the one just built. ``make lef`` refuses an abstract in which a pin can't be reached (``python -m drover.lef --reach``): a pin passes when the centre line of a wire of the layer's least width, kept the layer's spacing from every obstruction and every other pin, runs from the pin to the cell's edge, or when a via lands on the pin under an opening of the layer above from which such a wire runs out. A way that changes layer twice is not sought, so the check can refuse a pin that a router would reach; it judges width and spacing alone, not a via's enclosure or a wire's least area. Every pin of the abstract reaches the edge on its own layer (``tests/test_lef.py``).

5.1 Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section are at the three corners of the specification only (Section 1). signoff simulates the integrator on its own simulation netlist ``build/sim/integrator.spice`` (``make sim``, the simulation-netlist datasheet), which holds 612 devices against the schematic's 476 instances and 1191 resistors on the eight buffered phase lines and the two reference buses. The figures are given in the next table beside the schematic's of Section 4 and the first layout's (the sign-off run of 66943fb, ``signoff run signoff/integrator.toml``, on eight cores, with both benches at abstol 0.1 nA as in Section 3.1; the first layout's from ``.ci/run`` on a clean clone of c9079b0).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - First layout, tt / ss / ff
     - Limit
   * - error_pct, extracted (%)
     - 0.0032
     - 0.0189
     - 0.0016
     - 0.0040 / 0.0524 / 0.0026
     - 0.05
   * - error_pct, schematic (%)
     - 0.00066
     - 0.0022
     - 0.00004
     -
     - 0.05
   * - supply_ma, extracted (mA)
     - 0.845
     - 0.835
     - 0.851
     - 0.842 / 0.833 / 0.848
     - 1.5
   * - vref_charge_pc, extracted (pC)
     - 2.46
     - 2.68
     - 2.24
     - 2.49 / 2.71 / 2.27
     -
   * - Judged steps, extracted (V)
     - +0.5353, -0.5352
     - +0.5350, -0.5349
     - +0.5356, -0.5355
     - +0.5331, -0.5329 at tt
     - +-0.5333 by the equation
   * - edge_error_pct, extracted (%)
     - 0.0061
     - 0.0188
     - 0.0034
     - 0.0068 / 0.0534 / 0.0026
     - 0.05
   * - sample_error_pct, extracted (%)
     - 1e-4
     - 2e-5
     - 1.6e-4
     - 1.2e-4 / 8e-5 / 2e-5
     - 0.01
   * - cm_error_mv, extracted (mV)
     - 7.3
     - 13.1
     - 2.7
     - 6.1 / 12.1 / 2.7
     - 20

Over the 40 mismatch samples at tt error_pct spans 0.0021 % (sample 33) to 0.0054 % (sample 27) and supply_ma 0.820 to 0.868 mA (sample 39). Every row is met after extraction, the worst settling figure being error_pct at ss, 0.0189 %, under the 0.025 % that the layout had to reach before the tail current would have been raised (the OTA datasheet gives the current, which is unchanged). The steps are 0.4 % larger than on the first layout and lie within 0.4 % of the equation. The ratio of Cs to Cf, with the parasitic share of each, sets them, and the change has not been traced.

The first layout missed the settling and settling_edges rows at ss, 0.0524 % and 0.0534 %. Its extraction added the caparray's own couplings between SUMP and SUMN (223 fF), TOPP and TOPN (133 fF) and OUTP and OUTN (186 fF), which a differential step sees twice; Sections 5.2 and 5.3 give the couplings of both layouts and their share of the error. On the schematic the remaining error falls with a time constant of about 1.5 ns in the last 5 ns of the phase, and on the first layout's extraction with about 2.3 ns.

Point times and the CI stages are given in Section 8.

5.2 Twin couplings
~~~~~~~~~~~~~~~~~~

In PH2 the top-plate switch joins TOPP to SUMP and TOPN to SUMN, so the integrator's two halves are {SUMP, TOPP} and {SUMN, TOPN}. A capacitance between the halves loads each summing node by twice its value, and SUMP-OUTN with SUMN-OUTP acts as a negative Cf. The twin-coupling check (``python -m drover.twins NETLIST``) sums every capacitor between the nets of each row, subnodes included and in either order of its terminals, and fails when a row exceeds its limit or when a twin net is missing, a capacitor line cannot be read or a twin net carries no capacitor. It also prints the capacitance of each half to every net outside both halves.

The figures are given in the next table. Those of the separated array were read on the simulation netlist of commit 690815d and on signoff's own c netlist of the same GDS (``signoff extract`` of the bare cell), with ``python -m drover.twins build/sim/integrator.spice --reference REFERENCE``, and the two agree to the printed digit on every row. The first layout's were read the same way on the interleaved array of commit b6fc3b8, where the two netlists agreed within 0.00001 fF.

.. list-table::
   :header-rows: 1

   * - Row
     - Nets
     - Separated array (fF)
     - First layout (fF)
     - Limit (fF)
   * - halves
     - SUMP-SUMN, TOPP-TOPN, SUMP-TOPN, TOPP-SUMN
     - 2.52
     - 392.24
     - 40
   * - SUMP-SUMN
     - SUMP-SUMN
     - 1.29
     - 223.42
     - 20
   * - TOPP-TOPN
     - TOPP-TOPN
     - 0.42
     - 132.64
     - 20
   * - OUTP-OUTN
     - OUTP-OUTN
     - 25.49
     - 185.95
     - 40
   * - SUM-OUT
     - SUMP-OUTN, SUMN-OUTP
     - 0.48
     - 19.16
     - 20
   * - ground P
     - SUMP and TOPP to the rest
     - 660.99
     - 643.48
     -
   * - ground N
     - SUMN and TOPN to the rest
     - 639.84
     - 613.96
     -

Of the first layout's halves row, SUMP-TOPN held 10.75 fF and TOPP-SUMN 25.43 fF. The separated array meets every row, and ``tests/test_twins.py`` runs the check on the built netlist and compares it with signoff's c netlist within 5 % or 2 fF. About 24 fF of what is left of OUTP-OUTN lay inside the OTA on the first layout too, and the OTA is unchanged. Each half's capacitance to the rest grew by 17.5 fF (P) and 25.9 fF (N), which has not been traced net by net.

5.3 Attribution of the settling error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array of commit 690815d keeps the P and N sides apart on either hand of a seam of ground dummies (the caparray datasheet, Sections 2 and 3). Its couplings between the differential nets are given in the next table beside the first layout's. The new figures were read with ``python -m drover.couplings build/sim/integrator.spice --pair FIRST:SECOND`` on the simulation netlist of that commit, and the lumped netlist reads the same. Each figure counts every capacitor between the two nets, subnodes included.

.. list-table::
   :header-rows: 1

   * - Coupling
     - New layout (fF)
     - First layout (fF)
   * - SUMP-SUMN
     - 1.29
     - 223
   * - TOPP-TOPN
     - 0.42
     - 133
   * - OUTP-OUTN
     - 25.49
     - 186
   * - SUMP-TOPN
     - 0.66
     - 11
   * - TOPP-SUMN
     - 0.15
     - 25
   * - SUMP-OUTN and SUMN-OUTP
     - 0.26 and 0.22 (0.48 together)
     - 19 together
   * - SUMP and TOPP to every other net (ground P)
     - 660.99
     - 643.48
   * - SUMN and TOPN to every other net (ground N)
     - 639.84
     - 613.96

The settling error was attributed as in the plan's study, by editing copies of the lumped simulation netlist ``build/sim/integrator_lumped.spice`` of commit 690815d and running the settle bench at ss on each, one run per row. Each copy was written by ``python -m drover.couplings build/sim/integrator_lumped.spice OUT --pair FIRST:SECOND ...`` (with ``--move`` for the shield row) at commit 57bea06. The deck is the ``run.sp`` that ``signoff sim signoff/integrator.toml settle --corner ss --samples 0`` wrote, with the edited copy in place of its ``cells.spice``, run by ngspice in batch mode with signoff's own start-up file on one thread, so every run differs from signoff's in the netlist alone. The networked row is that ``signoff sim`` run itself. The results are given in the next table.

.. list-table::
   :header-rows: 1

   * - Netlist change
     - Pairs edited
     - error_pct, new (%)
     - supply_ma, new (mA)
     - error_pct, first (%)
     - supply_ma, first (mA)
   * - none
     - none
     - 0.01740
     - 0.8357
     - 0.0494
     - 0.833
   * - SUMP-SUMN removed
     - SUMP:SUMN
     - 0.01738
     - 0.8357
     - 0.0369
     - 0.833
   * - TOPP-TOPN removed
     - TOPP:TOPN
     - 0.01738
     - 0.8357
     - 0.0359
     - 0.833
   * - OUTP-OUTN removed
     - OUTP:OUTN
     - 0.01621
     - 0.8357
     - 0.0298
     - 0.833
   * - all three removed
     - the three above
     - 0.01615
     - 0.8357
     - 0.0154
     - 0.833
   * - all three and the cross pairs removed
     - the three above, SUMP:TOPN, TOPP:SUMN, SUMP:OUTN, SUMN:OUTP
     - no result (see below)
     - no result
     - 0.0134
     - 0.833
   * - all three moved to VSSA, each half keeping its value
     - the three above with ``--move``
     - 0.01675
     - 0.8357
     - 0.0279
     - 0.833
   * - networked netlist, as signoff simulates it
     - none, ``build/sim/integrator.spice``
     - 0.01905
     - 0.8355
     - 0.0533
     - 0.833

The bench's measures hold each voltage to seven significant digits, so error_pct moves in steps of about 0.00002 % and the first three rows differ by one step. The first layout's column is the plan's study on the netlists of the interleaved array, made with the earlier settle bench of 449 ns. On the same layout the present bench reads 0.0487 % on the lumped netlist, 0.0007 % under the plan's 0.0494 %, and 0.0524 % on the networked netlist after its networks were reduced (Section 5.1).

The cross-pair row stopped at the first time point of the transient in 8 s ("Timestep too small; initial timepoint: trouble with node bph2#branch"), and a second run stopped in the same way, so that row has no figure on signoff's deck. As a diagnostic outside the table, the same deck with ``klu`` taken off its ``.options`` line (ngspice's default sparse solver) ran both the cross-pair copy and the all-three copy. It read 0.01611 % and 0.8357 mA with the cross pairs removed against 0.01615 % and 0.8357 mA without, so the cross pairs (1.29 fF together) move the error by about two such steps. The all-three copy read the same error on both solvers to four digits.

With the couplings gone the new layout still settles to about 0.016 %, close to the 0.0154 % that the first layout reached with its three couplings removed, so the remaining error is set by something other than the couplings between the halves. The couplings that the new layout keeps account for 0.0013 % of its 0.0174 %, most of it OUTP-OUTN (25 fF), and moving them to VSSA costs 0.0006 % more than removing them. The networked netlist reads 0.0190 % at ss, under the 0.05 % row but short of the plan's 0.01 % target, so the current rows of the plan's study are the next step on this layout.

6 Cross-checks
--------------

The cross-checks are tests in ``tests/test_integrator.py``, each a run of its own. Their figures are given in the next table, all at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Compared with
     - Allowed
   * - Time constant of the linear settling, from two points 8 and 12 ns into the held PH2 of cycle 4
     - 1.10 ns
     - 1 / (2 pi beta UGB) = 1.20 ns, with beta = 0.593 and 223 MHz from the ota bench
     - 30 %
   * - supply_ma
     - 0.789 mA
     - 0.838 mA: 0.701 mA from VDDA at the bench's operating point, 0.127 mA of C V f and the 10 uA of IBIAS
     - 10 %

The C of C V f is the gate capacitance that switches once a cycle, at 8.3 fF/um2 of gate and 0.5 fF/um of gate edge: every gate on a clock line, and of the reference select the gates on PH2D and one of each element's two select paths. The full-swing gate capacitance overstates the charge of a gate that spends part of the swing in cutoff, and the estimate reads 6 % high. supply_ma exceeds the static current and IBIAS by 78 uA, of which the buffers with their gate loads drew 65 uA at tt in their own bench (the primitives datasheet, Section 7).

6.1 Opening of the top-plate switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both halves of each top-plate switch must be off before the bottom-plate switches move. The clock-buffer bench judges this on the buffers alone with estimated loads (the primitives datasheet, Sections 7 and 8). On the integrator it is read by ``python -m drover.clocks --integrator NETLIST``, a clocked transient of the simulation netlist over the first PH1 and PH2. The phases are those of the clock-buffer bench, the inputs sit at VCM, D0 to D6 are asserted, and the summing nodes and loads are those of the settle bench. The deck takes the corner's model files, ``ngbehavior=hsa`` and one thread as signoff's run.sp does, with reltol 1e-4, KLU and a 20 ps largest step.

The gates are found in the netlist. A half is the set of merged devices with topp or topn as drain or source and their gates on one of ph1_n, ph1_p, ph2_n and ph2_p (16 fingers each, merged into six devices on the networked netlist). It is off when the last of its gate nodes passes the off level of the clock-buffer bench, 1 % of the on current with the channel at 0.9 V. The delayed phase falls when the first gate on its two lines in the element columns (the input switches on ph1d_n and ph1d_p, the reference select on ph2d_n and ph2d_p) passes mid-supply. The margin is the second time less the first, and a negative margin fails as in ``drover.clocks.check_opening``. ``tests/test_opening.py`` runs it at ss on ``build/sim/integrator.spice``, which took 62 s pinned to one core of a busy machine.

The margins are given in the next table, from commit 17646ef on the netlists that ``make sim`` wrote from the layout of 690815d (``--corners ss tt``, one run per netlist with one thread, beside other jobs). The halves on topp and topn agree within 1.3 ps, so the lesser of the two is given.

.. list-table::
   :header-rows: 1

   * - Half
     - ss, networked (ps)
     - ss, lumped (ps)
     - tt, networked (ps)
     - tt, lumped (ps)
   * - PH1, n device
     - 542.4
     - 557.4
     - 519.1
     - 534.9
   * - PH1, p device
     - 478.2
     - 515.4
     - 483.9
     - 518.0
   * - PH2, n device
     - 542.7
     - 559.5
     - 518.1
     - 534.5
   * - PH2, p device
     - 469.2
     - 512.9
     - 475.8
     - 516.2

The least margin is 469.2 ps at ss, on the p device of the PH2 switch on topn (gate node ph2_p.t55), against PH2D at ph2d_n.t16. The resistor networks take 44 ps of it at ss. Measured instead against the delayed phase's fall at its pin, as the clock-buffer bench does, the least margin is 242.4 ps networked and 289.8 ps lumped at ss. ``tests/test_opening.py`` holds that stricter margin at or above zero as well. At ss on the networked netlist, a largest step of 5 ps moved no margin by more than 0.7 ps, and reltol 1e-5 none by more than 0.6 ps.

6.2 Simulation netlist against signoff's extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three netlists that ``make sim`` writes (reduced networks, lumped and full networks) are compared with signoff's own c netlist of the same GDS, which ``signoff extract`` writes for a configuration of the bare cell, by ``tests/test_cross_check.py`` and by ``python -m drover.crosscheck NETLIST --reference REFERENCE [--step LUMPED]``. ``tests/test_integrator_layout.py`` keeps the totals of the ten networked nets and the couplings under 2 fF on the reduced netlist, and the new file adds every port and label of all three netlists, the merged devices against the fingers, one full-scale step and two cases that must fail. The limits are given in the next table.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Netlists
     - Limit
   * - Capacitance of every port and labelled net, subnodes and couplings inside the net counted once
     - reduced, lumped, full
     - 1 %
   * - Summed m of each model, w and l against signoff's count of fingers
     - reduced, lumped, full
     - equal
   * - error_pct of one full-scale step (``benches/step.sp``)
     - lumped
     - 5 %
   * - Mean VDDA current over the step's cycle, plus IBIAS
     - lumped
     - 0.5 %
   * - Size of the step
     - lumped
     - 0.05 %

The capacitance and finger figures were read with ``python -m drover.crosscheck`` on each netlist that ``make sim`` built from the sources of commit 690815d, whose layout and generators the cross-check's commits leave unchanged. All 71 names of the netlist (the 31 ports, topp, topn, the 30 bottom plates and the eight buffered phase lines) agree within 0.0001 % on every netlist. The networked nets differ only in the last digit that the reduced and full networks write. Some of the nets are given in the next table, in fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Simulation netlist
     - signoff's c netlist
   * - SUMP, SUMN
     - 554.575, 532.596
     - 554.575, 532.596
   * - topp, topn
     - 346.676, 345.603
     - 346.676, 345.603
   * - OUTP, OUTN
     - 756.399, 731.829
     - 756.399, 731.829
   * - VREFP, VREFN
     - 243.128, 144.747
     - 243.128, 144.747
   * - VDDA, VSSA
     - 2303.166, 3592.247
     - 2303.166, 3592.247
   * - bp0 to bp14
     - 62.116 to 79.872
     - the same to the last digit
   * - bn0 to bn14
     - 63.741 to 85.528
     - the same to the last digit
   * - ph1_n to ph2d_p
     - 68.027 to 230.761
     - within 0.0001 fF

The 2019 fingers of signoff's netlist fall into 18 sizes, and the summed m of every size equals its count of fingers on all three netlists (542 devices in the lumped netlist, 612 with the networks). The sizes are given in the next table.

.. list-table::
   :header-rows: 1

   * - Model
     - w x l (um)
     - Fingers
   * - nfet_01v8
     - 1 x 0.15, 1.2 x 1, 2 x 0.15, 5 x 0.5, 5 x 1
     - 272, 1, 90, 72, 154
   * - nfet_01v8_lvt
     - 1 x 0.15, 5 x 0.15, 5 x 0.25, 5 x 0.5
     - 30, 64, 34, 17
   * - pfet_01v8
     - 1 x 0.15, 1.6 x 1, 2.5 x 0.15, 5 x 0.5, 5 x 1
     - 473, 1, 210, 286, 6
   * - pfet_01v8_lvt
     - 1 x 0.35, 5 x 0.35
     - 90, 64
   * - cap_mim_m3_1
     - 10 x 10
     - 153
   * - res_high_po_0p35
     - l = 5
     - 2

A copy of the reduced netlist with the largest merged device one finger short fails the finger count, and a copy without the capacitors of SUMP fails SUMP at -100 %, while no net that SUMP does not touch fails.

The step deck keeps the settle bench's drive, load and reltol. Cycle 0 takes the half step and cycle 1 the full step (-VREF, y = 8), whose PH2 is held into the next cycle's so that the held end is its twin, and the transient stops at 149 ns. The deck takes the same model lines as the tt header that ``signoff sim`` writes. It uses Sparse 1.3 in place of KLU, because KLU took about 20 Newton iterations a time point on signoff's finger netlist against 3 on the lumped netlist (the first 0.2 ns of the deck on each), and with Sparse the finger netlist took about 2. With KLU signoff's netlist had not finished after 29 minutes. The figures are given in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lumped netlist
     - signoff's c netlist
     - Difference
     - Limit
   * - error_pct
     - 0.0032527 %
     - 0.0032536 %
     - -0.026 %
     - 5 %
   * - Supply over cycle 1
     - 0.847089 mA
     - 0.846844 mA
     - +0.029 %
     - 0.5 %
   * - Step
     - -0.5352332 V
     - -0.5352332 V
     - +0.000004 %, under the 0.00002 % to which the start is measured
     - 0.05 %

The figures come from ``pytest tests/test_cross_check.py -k one_step`` on commit 72dfd22 at tt, with both decks run side by side on a machine loaded with other jobs. The lumped netlist took 28.2 s and signoff's netlist 164.0 s, so the pair took 164 s. ngspice keeps a measured value to seven digits, which is 0.1 uV of the output and 0.5 % of the error at tt, so the deck measures both ends of the step against the held end.

6.3 Schematic against the extracted netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settle bench and the opening margin are given in the next table on the schematic, on the simulation netlist without resistor networks (``build/sim/integrator_lumped.spice``) and on the one with them (``build/sim/integrator.spice``, which signoff simulates). Both netlists were written by ``make sim`` at commit 1a23aff. The schematic and networked settle figures come from ``signoff sim signoff/integrator.toml settle --corner C --samples 0``, with ``--schematic`` for the schematic. The lumped figures come from the ``run.sp`` of the networked run at the same corner, with its ``.include cells.spice`` line alone changed to the lumped netlist, run by ngspice in batch mode with signoff's own start-up file on one thread. Each figure is one run. The lumped error_pct at ss lies one measure step (0.00002 %) under the 0.01740 % of Section 5.3. The judged step of each column (step4 or step6, whichever sets error_pct) is named beside its time constant.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Schematic, ss
     - Without networks, tt
     - Without networks, ss
     - With networks, tt
     - With networks, ss
   * - error_pct (%)
     - 0.00071
     - 0.00214
     - 0.00318
     - 0.01738
     - 0.00329
     - 0.01905
   * - supply_ma (mA)
     - 0.7895
     - 0.7846
     - 0.8456
     - 0.8357
     - 0.8454
     - 0.8355
   * - step4 (V)
     - +0.53293
     - +0.53289
     - +0.53534
     - +0.53499
     - +0.53534
     - +0.53499
   * - step6 (V)
     - -0.53294
     - -0.53291
     - -0.53524
     - -0.53496
     - -0.53523
     - -0.53496
   * - Time constant of the judged step (ns)
     - 1.099 (step6)
     - 1.753 (step4)
     - 1.286 (step6)
     - 1.917 (step6)
     - 1.307 (step6)
     - 1.939 (step6)
   * - Least opening margin (ps)
     - 367
     - 316
     - 516.2
     - 512.9
     - 475.8
     - 469.2

The time constant is read by ``python -m drover.settling WAVEFORM`` from a copy of each deck above with a ``wrdata`` of v(outp) and v(outn) added after its ``print`` line. Each copy read the same error_pct, supply_ma and steps as the deck it copies, to every printed digit. The tool takes the differential output through the judged PH2, takes the value at the end of the held phase as the final value, as error_pct does, and fits a straight line to ln|V - V_final| against time from 9 to 13 ns after the PH2 rise. The local time constant over each 1 ns is within 5 % of its later value from 8 ns on in every column, so slewing has ended before the window opens. The window closes at 13 ns because the schematic at tt leaves its line after that (an rms residual of 0.054 from 9 to 15 ns, over the tool's limit of 0.05). Every fit of the table holds 10 time points with an rms residual of 0.011 or less, and moving the window by 1 ns either way moves no figure by more than 2.3 %. At ss both extracted netlists hold the line nearly to the end of the phase, and 15 to 21 ns reads 2.00 ns without networks and 2.02 ns with them.

The schematic at ss is compared with the hand figure C_L / (beta gm) of the plan's settling budget (drover-cells architecture, Section 3.7). The kit's unit reads 234.1 fF at ss (high C), so Cs = 3.51 pF and Cf = 7.02 pF, and with Cp = 1.2 pF the feedback factor is 0.599. With the output node's own 0.285 pF (read at tt, the OTA datasheet, Section 9) and Cnext = 0.5 pF the load is 3.60 pF, and with gm = 4.43 mS (the pair's 284 uA at gm/ID 15.6, the OTA datasheet, Section 4) the hand figure is 1.36 ns. The bench reads 1.753 ns, 1.29 times that, inside the factor of 1.5 allowed. The hand figure leaves out the top-plate switch, whose 139.6 Ohm with Cs is a time constant of 0.49 ns in series with the feedback network. Cp over the plan's 1.05 to 1.5 pF moves the hand figure from 1.32 to 1.43 ns, and the sizing's 4.61 mS would give 1.31 ns. A factor of 1.5 holds those and still fails a load or gm off by a factor of 2. The plan gives about 1.5 ns on the schematic and 2.3 ns after the first layout's extraction. The tt column agrees with the cross-check of Section 6 (1.10 ns from two points of step4).

The time constant sets error_pct only at ss. There the line fitted from 9 to 13 ns reaches 75 uV (step4) and 78 uV (step6) at the end of the phase on the networked netlist, and the bench reads 50 uV and 102 uV, so a further 25 uV of one sign shortens the rising step's distance and lengthens the falling one's. At tt the lines reach under 1 uV and the bench reads 4.5 uV and 17.7 uV, of the same sign, and step4 crosses its final value about 18 ns into the phase, so the tt figures are set by a slow movement of the output between the normal end and the held end and not by the time constant. That movement has not been traced. On the schematic the ends sit at 4 to 11 uV, where Section 3.1 found error_pct to move by up to 5.3e-4 % (about 3 uV) between solver settings.

The opening margins with and without networks are those of Section 6.1 (commit 17646ef, ``python -m drover.clocks --integrator NETLIST --corners ss tt`` on the 690815d layout), each the least of the four halves against the first gate of the delayed phase. The schematic's figures are the clock-buffer bench with estimated gate loads (the primitives datasheet, Section 7), whose ss figure is the plan's 0.32 ns. That bench measures against the delayed phase's fall at its pin, and measured that way Section 6.1 gives 242.4 ps networked and 289.8 ps lumped at ss, so the lumped netlist keeps 26 ps less than the schematic's 316 ps and the networks take a further 47 ps.

The networks add 0.0017 % to error_pct at ss and 0.0001 % at tt, take 0.0002 mA off supply_ma, move no step by more than 7 uV and lengthen the time constant by 1.1 % at ss and 1.6 % at tt. Against the schematic, the extraction makes each step 0.0021 to 0.0024 V larger and supply_ma about 0.05 mA higher, and the time constant of the judged step 11 % longer at ss.

7 Planted cases
---------------

Each planted case is a patch under ``tests/cases/integrator`` that ``tests/test_integrator.py`` applies to a copy of the project before it builds the integrator's netlist and runs a bench on it at tt (ss for the weak input). The cases are given in the next table.

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Must
   * - cf_halved.patch
     - Every Cf unit at half its area
     - fail the settling row (error_pct 100 %, the outputs leave VCM +-0.25 V)
   * - ota_inputs_swapped.patch
     - SUMP and SUMN swapped at the OTA
     - fail the settling row through the sign check
   * - sump_offset.patch
     - 1 mV in series with the OTA input on SUMP
     - ramp the output by a1 x 1 mV a cycle, within 20 %, over five zero steps
   * - input_switch_weak.patch
     - The input switches' p devices cut from 3 fingers to 1
     - fail the sampling-error row at ss

The halved Cf and the swapped inputs read 100 %. The weak input switches read 0.0128 % of sampling error at ss, just past the 0.01 % row, which shows that the reading moves where the drawn switches leave it under the benches' resolution. With the 1 mV offset the output moved by -0.572 mV a cycle over five zero steps, and by -0.021 mV a cycle without it, so the offset accounts for 0.551 mV a cycle against the 0.5 mV of a1 x 1 mV. The excess is about the top plates' own capacitance: the charge lost each cycle is (Cs + Cp) times the offset, and 10 % means Cp of about 0.32 pF on each top-plate net.

8 Run times
-----------

The time of one point of each bench, alone on one core at ss, is given in the next table. Each is the median wall time of three runs pinned to one core after one run not counted, with other jobs on the other cores, of the deck that ``signoff sim`` writes (ngspice alone, without signoff's own start). The settle benches ran on the reduced simulation netlist of commit c9079b0, the ota bench on the OTA's merged netlist and the cap bench on signoff's c netlist of the caparray.

.. list-table::
   :header-rows: 1

   * - Bench
     - Ceiling
     - Median
     - Verdict
   * - settle
     - 45 s
     - 58.8 s (37.0 s on the netlist without networks)
     - over
   * - settle_edges
     - 120 s
     - 99.1 s
     - under
   * - ota
     - 7.5 s
     - 1.08 s (14.2 s on signoff's finger netlist)
     - under
   * - cap
     - 3 s
     - 0.49 s
     - under

On the separated caparray (the netlist of 690815d, 612 devices against 594) the settle point at ss took 71.9 s at the default abstol, as the median of three runs pinned to one core with other jobs and a two-core CI run on the other cores (68.6 to 74.3 s). With abstol 0.1 nA (Section 3.1) the same point took 58.0 s and the point at tt 55.1 s, medians of three runs taken in turn on one core beside a two-core CI run (decks of the two-core ``.ci/run`` of 75346e4 with the options changed). The other benches were not timed again. The settle point stays over its ceiling. The levers of Section 3.1 and the shorter deck (399 ns against 449 ns) took a networked point from 385 s to 89.3 s, and the reduction of the resistor networks to 58.8 s (the simulation-netlist datasheet, Section 5.1). The reduction stops where the capacitance-weighted resistance of a net would move by more than 1 %, and with the networks the solver still spends about 1.5 times the time of the netlist without them.

The CI budget is given in the next table, stage by stage as the plan draws it, in core-minutes, where 120 fill the 60 minutes on two cores. The measured column comes from ``.ci/run`` on a clean clone of 5ba95ea (the separated caparray, benches at abstol 0.1 nA) with an empty HOME, pinned to two cores (``taskset -c 0,1``). A stage's wall time on two cores is at most half its core time, so twice the wall time bounds it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Runs
     - Plan
     - Measured
   * - Install and build
     - venv, layouts, netlists, simulation netlists
     - 4
     - 189 s of wall time (install 76 s, build 113 s), mostly on one core
   * - pytest
     - two workers, each bench once at one corner
     - 8
     - 393 s on two workers (863 tests), so at most 13.1; the cross-check's step on signoff's finger netlist alone takes about 155 s of one worker
   * - DRC, LVS, extraction
     - library cells and the integrator
     - 8
     - 79 s of wall time, at most 2.6
   * - cap bench
     - 43 points
     - 2
     - 43 x 0.49 s, 0.4
   * - ota bench
     - 43 points
     - 6
     - 43 x 1.08 s, 0.8
   * - settle
     - 43 points
     - 32
     - 43 x 58.0 s alone at ss, 41.6 (the spec check read 68 to 79 s a point at tt over the samples)
   * - settle_edges
     - 3 points
     - 6
     - 3 x 99.1 s, 5.0
   * - loop
     - 43 points
     - 11
     - not built yet
   * - dwa_disabled
     - 40 loop points
     - 10
     - not built yet
   * - Other faults
     - rebuilds with ``make layout sim`` or ``make layout`` and their rows
     - 16
     - 413 s of wall time, at most 13.8
   * - Total
     -
     - 103
     - 2939 s of wall time, 98 of the two cores' 120

The spec check took 1930 s and the faults 413 s of the sign-off's 2344 s, and the job ended 61 s under the 50-minute target. The same job on 75346e4, the separated caparray at the default abstol, took 4648 s with a sign-off of 3949 s, because KLU needed up to 12 Newton iterations a time point (Section 3.1), so a settle point read 90 to 143 s at tt over the samples and 262 s at ff. Before the separation, the job on c9079b0 took 3006 s with a spec check of 1949 s and faults of 510 s. The same job on 425e6c5, before the simulation-netlist repairs, took 2461 s with a spec check of 1478 s. One mismatch sample of the settle bench at tt took 72.9 s on the netlist of c9079b0 and 70.7 s on that of 425e6c5, run side by side on one core each, so most of the difference between the two spec checks is the machine's own speed from run to run. The loop and dwa_disabled lines are not built yet, and at their planned 21 core-minutes the job would come to about 60 minutes. The settle line and pytest are the stages over their lines.
