.. ============================================================================
.. simnet.rst: datasheet of the simulation netlist generator
.. ============================================================================

simnet: simulation netlist of a laid-out block
==============================================

The integrator is simulated on a netlist that the project extracts itself, because signoff's own netlists of a block that size do not simulate within the CI budget. ``drover.simnet`` runs Magic on the GDS, flat and in the default extraction style (the one signoff uses), with every coupling capacitor kept and the parallel fingers of each device merged into one instance. Resistor networks are added on the listed nets only. signoff reads the result through ``extracted = "build/sim/integrator.spice"`` and holds it to the schematic in LVS and to at least half of its own capacitance. The networks are reduced before they are written (Section 3.4). The same run writes a variant without the networks, with ``_lumped`` before ``.spice``, and one with the networks as extresist wrote them, with ``_full`` before ``.spice``.

1 Use
-----

``make sim`` writes ``build/sim/integrator.spice`` from ``build/gds/integrator.gds`` and the Hdl21 schematic ``build/spice/integrator.spice``. The rule is::

    python -m drover.simnet integrator --gds build/gds/integrator.gds \
        --schematic build/spice/integrator.spice --out build/sim/integrator.spice \
        --networked ph1_n,ph1_p,ph1d_n,ph1d_p,ph2_n,ph2_p,ph2d_n,ph2d_p,VREFP,VREFN \
        --names topp,topn,bp0,...,bp14,bn0,...,bn14,ph1_n,...,ph2d_p \
        --merge-within 5

The options are given in the next table.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--networked NET,...``
     - Nets that get a resistor network. An unlabelled net is named as Magic names it (``a_n4380_6342#``).
   * - ``--names NAME,...``
     - Nets that must be in the netlist, such as the nets a bench probes
   * - ``--lumped NET,...``
     - Networked nets that may stay lumped when Magic writes no network for them. ``make sim SIM_LUMPED=...`` passes it.
   * - ``--merge-within OHMS``
     - Also merge fingers that differ only in their nodes on a network, within OHMS of each other in resistance from the network's root (Section 3.3)
   * - ``--reference FILE``
     - signoff's c netlist of the cell, for checks (a) and (b) of Section 4

The reference is written by ``signoff extract CONFIG CELL`` to ``build/extracted/CELL.spice``, a folder that every engineer shares, so it must be copied elsewhere at once. ``make sim SIM_REFERENCE=FILE`` passes it to the rule. Without it the generator and the rule print that checks (a) and (b) were skipped, and ``tests/test_integrator_layout.py`` runs them on signoff's extraction of the bare cell. The generator prints the device counts before and after merging, the resistor count, one row of check (f) for each networked net, every warning of Magic with the reason it is accepted, and every other check. When a check fails it exits with 1 and renames the netlists with ``.failed`` appended, so make runs it again. The rule runs the generator with one BLAS thread, because the reduction's small matrix inversions ran slower on several. Magic's script, log and intermediate netlists stay in ``OUT.magic/`` beside the output.

2 Extraction
------------

Magic runs in batch with the kit's ``sky130A.magicrc`` through ``drover.magic.run_magic``. A GDS whose top cell has subcells is flattened into a cell of the same name first. The commands are::

    extract path .
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice extresist off
    ext2spice -o CELL_fingers.spice
    ext2spice merge conservative
    ext2spice -o CELL_lumped.spice
    extresist tolerance 1
    extresist threshold 1
    extresist simplify on
    extresist include NET              (once for each networked net)
    extresist all
    ext2spice extresist on
    ext2spice -o CELL_networked.spice
    feedback save CELL_feedback.tcl

``ext2spice cthresh 0`` keeps every coupling, because Magic's default drops each capacitor of 2 fF or less and one track crossing is about 0.07 fF. ``merge conservative`` merges fingers whose terminals are equal, drain and source taken as interchangeable, and writes ``M=N`` on the merged device. The kit's mismatch term divides by the square root of l w mult, so the generator writes ``m=N mult=N``. Magic keeps the first finger's ad, as, pd and ps on the merged device, and SPICE multiplies them by m. An end finger with a wider drain then counts N times, which read bp3's drain area 47 % high and put 46.25 um2 on topp against 44.8 um2 on topn where the fingers give 50.6 um2 to each. The generator therefore gives every merged device the mean of its fingers on each net, taken from ``CELL_fingers.spice`` with the fingers matched by model, size and nets as the conservative merge matches them. Where one kind of finger ends on several devices of the networked netlist, the single fingers keep their own values and the merged devices share the rest. Every MOS gets ``nf=1``, because the kit's model bins fail in ngspice with nf above 1, and a device that Magic writes with another nf stops the run. The subcircuit's ports are put in the schematic's order. A label made with ``label(..., port=False)`` names its net but is no port, so the cell keeps exactly the schematic's pins.

3 Resistor networks
-------------------

3.1 Networked nets
~~~~~~~~~~~~~~~~~~

Without ``include`` Magic writes a network only where a net's lumped resistance exceeds that of the strongest device on it, so a net of a few ohms behind a 140 Ohm switch would stay lumped. ``extresist all`` with ``include`` forces a network on exactly the listed nets. In the integrator these are the eight buffered phase lines (ph1_n to ph2d_p), which carry name-only labels, and the VREFP and VREFN buses, which are ports. SUMP, SUMN, TOPP, TOPN, OUTP and OUTN stay lumped.

A listed net with no resistor in Magic's output is named by the generator and stops the run, unless it is given in ``--lumped``. Such a net must then be named in this datasheet together with the reason. On the first integrator layout every listed net got its network, so no net is allowed to stay lumped. The networks are given in the next table.

.. list-table::
   :header-rows: 1

   * - Net
     - Resistors
     - Capacitance
   * - ph1_n, ph1_p
     - 162, 214
     - 55.44 fF, 62.71 fF
   * - ph1d_n, ph1d_p
     - 112, 362
     - 112.63 fF, 160.02 fF
   * - ph2_n, ph2_p
     - 162, 214
     - 64.76 fF, 74.89 fF
   * - ph2d_n, ph2d_p
     - 154, 273
     - 178.35 fF, 230.02 fF
   * - VREFP, VREFN
     - 337, 157
     - 242.65 fF, 144.77 fF

Each capacitance equals that of signoff's c netlist to the last digit printed.

3.2 Capacitance on a networked net
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

extresist spreads the sum of a networked net's couplings over its subnodes as capacitors to the substrate. On an unlabelled net it removes the lumped node, and with it the couplings and the net's own capacitance to the substrate. On a labelled net it keeps the lumped node with all its capacitors, so the net comes out with about twice its capacitance. On the OTA, OUTP came out with 236.7 fF against 121.7 fF lumped, and the unlabelled tail net with 80.3 fF against 137.1 fF.

The generator therefore takes no capacitor from Magic's networked netlist. The node capacitance is read from ``CELL.res.ext``, and a missing file, an unreadable ``rnode`` line or a network node without one stops the run. Every capacitor of the lumped netlist that touches a networked net is placed on that net's subnodes instead, in proportion to the capacitance extresist gave each subnode, the largest free share first. A capacitor is split only where it is larger than the share left on a subnode. Each coupling thus stays a coupling to its own other net, and is counted once, and the net keeps its capacitance to the substrate. On the OTA the networked nets came out within 0.0001 % of signoff's c netlist.

3.3 Devices on a network
~~~~~~~~~~~~~~~~~~~~~~~~

A network gives each finger its own terminal node, so Magic merges no finger that touches a networked net. ``--merge-within OHMS`` merges such fingers when they have equal model, size and nets and each of their terminals on a network lies within OHMS of resistance from the network's root of the group's first finger. The fingers of one kind are taken in order of that resistance, nearest the root first, and a group closes at the first finger out of reach, so a group never spans more than the bound and the grouping depends on the network alone. Mirrored halves therefore merge alike, where a grouping around the first finger Magic wrote merged the PH1 switch gates as 9+5+1+1 fingers on topp and 7+8+1 on topn. The merged device sits on the nodes of the member nearest the group's mean resistance and carries its fingers' mean diffusion on each net. Every terminal on a network must lie on that network and have a place in ``CELL.res.ext``, or the run stops. Devices on no network, the MIM units among them, are left as Magic wrote them.

``make sim`` passes 50 Ohm. The PH switch gates lie 600 to 1400 Ohm from their drivers and about 23 Ohm apart along the lines, so a group holds two to four neighbouring gates, and a merged finger moves by under 5 % of its resistance from the driver. A merged device remembers the least and greatest resistance of the fingers it stands for, and neither the reduction of Section 3.4 nor a later merge may join groups whose fingers would then span more than the bound. Before this rule a second merge on the reduced networks judged a group by its seat alone, so groups chained past the bound and the halves, whose resistances from the root differ by about 1 Ohm, merged unequally (ph1_n as 1+3+3+4+5 on topp and 3+3+3+3+4 on topn in one build; every bound from 25 to 50 Ohm gave unequal halves). With it every PH1 and PH2 gate line merges as 1+2+3+3+3+4 fingers on each top plate, at 100 and 150 Ohm alike as well, and the integrator's netlist holds 594 devices (586 before, 771 at 5 Ohm, against a limit of 952; 612 on the separated caparray of 690815d, whose switch gates merge alike too). ``tests/test_integrator_layout.py::test_switch_halves_merge_alike`` checks the built netlist, and ``tests/test_simnet.py::test_merge_again_keeps_the_bound`` (both orders) and ``::test_reduction_keeps_merged_fingers_within_the_bound`` check the rule on small networks, the second failing when the reduction is given no spans.

The next table was measured with the earlier rule, which merged fingers whose subnodes lay within UM um in a straight line of the group's first finger, and was not run again with the resistance bound. It gives the OTA at tt with OUTP, OUTN and VCM networked, from ``signoff sim`` with the netlist given as ``extracted``.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - dc_gain_db
     - gain_balance_db
   * - Lumped, fingers merged
     - 41
     - 64.225
     - 65.816
   * - Networked, no further merging
     - 215
     - 64.085
     - 65.759
   * - ``--merge-within 2``
     - 97
     - 64.070
     - 65.752
   * - ``--merge-within 5``
     - 70
     - 64.042
     - 65.739
   * - ``--merge-within 10``
     - 58
     - 63.992
     - 65.720
   * - ``--merge-within 1000``
     - 41
     - 63.815
     - 65.638

Under that rule the integrator held 583 devices at 2 um. Two gates 1.72 um apart in a straight line but 2.13 kOhm apart along their network were merged.

3.4 Reduction
~~~~~~~~~~~~~

The networks as extresist writes them made a settle point at ss about twice as slow as the lumped netlist, so the generator reduces them before it writes ``build/sim/integrator.spice``. Each networked net is taken as a conductance graph with a capacitance on each node, its root being the node named after the net. Two steps are repeated until neither finds more.

- Quick nodes are eliminated by Gaussian elimination, as in TICER. Eliminating node n puts g_i g_j / G_n between each pair of its neighbours and moves its capacitors, to ground and couplings alike, onto the neighbours in proportion to g_i / G_n. A series node is the case of two neighbours. The nodes that change the net's capacitance-weighted resistance least go first.
- Neighbouring nodes are merged, the quickest first, where their resistance times their summed capacitance is under the same time constant. Device terminals are reduced this way only, and a node that takes in a terminal may span at most the merge bound of Section 3.3 in resistance from the root, measured on the full network. Fingers are then merged again by the rule of Section 3.3 on their resistance on the full network, so fingers whose terminals merge always merge, and no finger moves further than the bound. The reduction moves the resistance of nodes far down a line by tens of ohms within its 0.5 % limit, and merging on the reduced resistances made the two halves merge unequally.

The root of each network, every name given in ``--names`` and the ports are never eliminated or merged away, and device terminals are never eliminated. Both steps stop at the limits of the next table.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
     - Reason
   * - Time constant of a node or a merged pair
     - 4 ps
     - A hundredth of the settle bench's 400 ps step ceiling and a 25th of its 100 ps clock edges
   * - Change of a net's capacitance-weighted resistance
     - 0.5 %
     - Half of the 1 % that check (f) allows
   * - Neighbours of an eliminated node
     - 6
     - Eliminating every quick node put 3596 resistors among the 456 nodes left, and the factorization slowed down

The capacitance-weighted resistance is the sum over the net's nodes of C_i times the resistance from the root to node i, over the net's total capacitance, where the resistances come from the inverse of the conductance matrix with the root grounded. Elimination leaves each remaining node's resistance from the root unchanged, so the change of each elimination is known exactly. This figure, not the time constant, limits the reduction. Every node of the integrator's networks is quick (the slowest at 0.22 ps), but the leaves that hold a finger's poly and contact resistance carry much of it: eliminating every quick node moved it by +395 % on ph1d_n, and eliminating those of at most three neighbours moved it by -48 % on ph1_n. Terminals lie tens to hundreds of ohms apart, so few merge within the limit.

The lumped capacitors are then spread again over the nodes left, in proportion to the capacitance the reduction gave each node, as in Section 3.2, with one change. Each net's nodes are filled one after another, largest first, and the capacitors to the nets with the fewest capacitors are placed first. Spread thinly, the couplings to small signal nets (topp, bp0 to bn14, INP) tie many network nodes to them, and the sparse factorization fills in between. Packed onto the largest nodes, they touch few of them, and the supplies, which touch everything anyway, fill the rest. Each node keeps its capacitance, so check (f) is not changed by this.

4 Checks
--------

The checks are functions of ``drover.simnet``, run by the generator (checks (f), (h) and (i) whenever it writes networks, (a) and (b) only with ``--reference``) and by ``tests/test_simnet.py`` and ``tests/test_integrator_layout.py``. They are given in the next table.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - (a) Couplings
     - Every coupling under 2 fF in signoff's c netlist, between nets that map onto this netlist, is present in it. At least one coupling must be compared.
   * - (b) Networks
     - Each networked net's total capacitance (the net and its subnodes, each coupling once) is within 1 % of signoff's, and the net holds at least one resistor unless it is listed in ``--lumped``
   * - (c) Names
     - Every name given (probed and networked nets) is a net of the netlist, and the ports equal the schematic's in order
   * - (d) Age and sizes
     - The netlist is not older than the GDS. For each model, w and l the summed m equals the schematic's, with shorted dummies left out on both sides as signoff's LVS does. Every MOS has nf=1 and every merged device mult equal to m.
   * - (e) Count
     - The netlist holds at most twice the schematic's device instances
   * - (f) Reduction
     - Each networked net of the reduced netlist has its total capacitance (each coupling once) and its capacitance-weighted resistance from the root (Section 3.4) within 1 % of the ``_full`` netlist's. A net missing from either, or a node not joined to its root, fails.
   * - (g) Diffusion
     - For every net of the lumped, full and reduced netlists, the sum of m times ad and as (and of m times pd and ps) over the drains and sources on it is within 0.01 % of the finger netlist's. Drain and source are summed together, because they are interchangeable. A MOS without one of the four values fails.
   * - (h) Terminals
     - Every device terminal on a networked net is a node of that net's resistors, in the full and the reduced netlist
   * - (i) Node shares
     - Each node of a network holds its share of the net's capacitance (extresist's node capacitance on the full networks, the capacitance the reduction gave it on the reduced ones) within 0.1 % of that share plus a millionth of the net's total. A capacitor on a node without a share fails.
   * - (j) Warnings
     - Every entry of ``CELL_feedback.tcl`` and every "Couldn't find" line of Magic's log is accepted by name. A missing terminal is accepted as often as the finger netlist holds a shorted dummy on the net named, and a missing network only on a net listed in ``--lumped``. Any other warning stops the run, as does a missing or unreadable feedback file.

signoff names a net by the schematic where its match finds one, so nets are mapped before (a) and (b). A net of the same name maps to itself. A net Magic names by position (``a_n6112_21471#``) maps to signoff's name for that position (``net_n30_56_107_355``, in um). The rest are found through merged devices of equal model, size and count whose other nets are already mapped. On the OTA every one of the 28 nets was mapped this way.

5 Results
---------

5.1 Integrator
~~~~~~~~~~~~~~

On the first integrator layout (build/gds/integrator.gds of 9.9 MB) the generator ran in 11.6 s and 130 MB. Magic merged the 2001 fingers into 524 devices, and the networked netlist held 583 devices and 2147 resistors against 476 schematic instances under the distance rule of Section 3.3. All 193 nets of signoff's c netlist were mapped, and the 1531 couplings under 2 fF among them are all present. signoff's lvs and pex passed with this netlist as ``extracted``.

The next table gives the settle bench at tt on both variants, before the networks were reduced (``signoff sim``, ``--samples 0``, two cores shared with other jobs). That deck judged cycles 5 and 7 and ran Sparse 1.3 at reltol 1e-5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Networked
     - Lumped
   * - error_pct
     - 0.0040158
     - 0.0038282
   * - step5, step7
     - -0.5329, 0.5331
     - -0.53288, 0.53311
   * - supply_ma
     - 0.84228
     - 0.84261
   * - vref_charge_pc
     - 2.4837
     - 2.4753
   * - Run time
     - 379 s
     - 109 s

The reduction of Section 3.4 gives the counts of the next table (``make sim``, 15.5 s for the whole generator).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Resistors
     - Nodes
     - Capacitors
     - Devices
   * - ``integrator_full.spice``
     - 2147
     - 2152
     - 4775
     - 583
   * - ``integrator.spice``, reduced
     - 1216
     - 911
     - 3534
     - 577
   * - ``integrator_lumped.spice``
     - 0
     - 193
     - 2816
     - 524

Check (f) read the capacitance of every net within 0.0002 % of the full network's, and its capacitance-weighted resistance between -0.48 % (VREFP) and +0.01 % (VREFN). The next table gives the settle bench at ss on the three netlists of commit 425e6c5. Each deck was built as signoff's run.sp is (the corner's model files, ``ngbehavior=hsa``, one thread). Each time is the median wall time of three runs pinned to one core after one run not counted, with other jobs on the other cores. The reduced and lumped runs alternated, and their ratio is the median of the ratios of each pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - Full networks
     - Reduced
     - Lumped
   * - error_pct
     - 0.052488
     - 0.052431
     - 0.048734
   * - supply_ma
     - 0.83298
     - 0.83303
     - 0.83327
   * - vref_charge_pc
     - 2.7061
     - 2.7072
     - 2.6964
   * - step4
     - 0.5328895
     - 0.5328780
     - 0.5328963
   * - step6
     - -0.5328821
     - -0.5328930
     - -0.5328881
   * - Time a point
     - 89.3 s
     - 62.1 s
     - 40.5 s

A reduced point therefore costs 1.53 times a lumped one, not the 1.2 times that the CI budget asks for. On the settle deck of commit 63d7f5d, which ran 449 ns, the ratio was 1.86. One run of each on that deck with ngspice's ``rusage`` at a quiet moment shows where the time goes: the reduced netlist took 12251 iterations against 13073, 35.5 s of device and element loading against 22.4 s, and 14.5 s of factorization against 5.2 s. Loading costs 2.9 ms an iteration against 1.7 ms, more than the 53 extra devices explain, so the network's 1216 resistors and 718 extra capacitors count too. The 1 % limit on the capacitance-weighted resistance is what keeps those 911 nodes (Section 3.4).

The packed fill of Section 3.4 came from single ``rusage`` runs on the full networks, beside other jobs. With every coupling to a net other than VSSA moved onto its network's root, factorization took 12.4 s against 40.2 s. With only the couplings to networked nets moved it took 29.0 s, and with only those to the other signal nets 17.3 s.

``tests/test_integrator_layout.py`` runs the settle bench at ss on the reduced and the full networks in parallel, and holds error_pct within 0.005 (absolute), supply_ma within 0.15 mA and step4 and step6 within 0.05 % of each other.

The mean diffusion and the resistance bound of Section 3.3 change the netlist as the next table gives. Both columns come from ``make sim`` in one clone on the same GDS, the first at commit c936416 and the second with the changes. The figures are from ``signoff sim signoff/integrator.toml settle --corner ss --samples 0`` pinned to two cores, each netlist run twice with equal figures. The settling row missed its 0.05 % limit in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Merge within 2 um
     - Merge within 5 Ohm
   * - Devices (full networks)
     - 583
     - 771
   * - Devices, resistors (reduced)
     - 578, 1224
     - 771, 1299
   * - Capacitors, nodes (reduced)
     - 3536, 913
     - 3620, 997
   * - Generator run time
     - 15.0 s
     - 17.5 s
   * - error_pct
     - 0.052506
     - 0.052300
   * - supply_ma
     - 0.83299
     - 0.83300
   * - vref_charge_pc
     - 2.7075
     - 2.7087
   * - step4
     - 0.5328782
     - 0.5328842
   * - step6
     - -0.5328933
     - -0.5328882
   * - ``signoff sim`` wall time
     - 60.3 s, 88.1 s
     - 95.4 s, 109.5 s

The wall times are of two runs of each netlist beside other engineers' jobs on the same two cores, and one of the 95.4 s run's neighbours was a pytest run of this clone, so only their order holds. The reduced netlist keeps every merged device of the full one, because no terminal node may take in more than the merge bound, and the 193 extra devices make a point slower. ``make sim`` now passes 50 Ohm (Section 3.3).

5.2 OTA
~~~~~~~

The next table compares the OTA bench (``signoff sim``, ``--samples 0``) on signoff's finger netlist and on this netlist without networks. Times are wall times of the whole ``signoff sim`` run on two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - signoff, tt
     - simnet, tt
     - signoff, ss
     - simnet, ss
   * - Devices
     - 573
     - 41
     - 573
     - 41
   * - dc_gain_db
     - 64.225
     - 64.225
     - 62.367
     - 62.367
   * - gain_balance_db
     - 65.816
     - 65.816
     - 65.361
     - 65.361
   * - ugb_mhz
     - 220.41
     - 220.43
     - 194.62
     - 194.64
   * - phase_margin_deg
     - 84.721
     - 84.751
     - 84.796
     - 84.831
   * - supply_ma
     - 0.71112
     - 0.71112
     - 0.71356
     - 0.71356
   * - Run time
     - 13.6 s
     - 5.2 s
     - 9.4 s
     - 4.6 s

The generator takes 2 to 3 s on the OTA without networks and 3 to 4 s with five networked nets. signoff's lvs and pex passed on the OTA with this netlist as ``extracted``, both without networks and with OUTP, OUTN and VCM networked.

6 Hazards
---------

- A flattened cell must be selected again (``select top cell``) before ``extresist all``, or Magic prints "Couldn't find def corresponding to box" and writes no network.
- A port inside a subcell is lost when the GDS is flattened. The integrator is drawn as one flat cell, so its ports are in the top cell.
- With Magic 8.3.629, extresist networked every listed net and printed no "Couldn't find wire", on the OTA (OUTP, OUTN, VCM, IBIAS and VDDA, all port labels) and on the integrator (eight name-only labels and two ports). That message is still judged by check (j), and a net without a network is still refused as in Section 3.1.
- Magic reports 12 extraction warnings on the OTA and the same 12 on the integrator, each "device missing 1 terminal" on a shorted dummy whose drain and source are one diffusion (4 on VSSA, 6 on VDDA, 2 on the OTA's tail net). The count is printed in the log only as a number, so the generator saves the feedback and reads the texts from it.
- Magic numbers the subnodes and orders the capacitors differently from run to run, so two builds of the same GDS give netlists that differ in names and in where each coupling lands. On the full networks error_pct read 0.053289 in one build and 0.053310 in another.
- A networked net loses the geometry of its couplings. Each coupling lands on the subnodes with the most free capacitance, which need not be the subnodes nearest the other net.
