.. ============================================================================
.. caparray.rst: datasheet of the DAC and feedback capacitor array
.. ============================================================================

caparray: DAC and feedback capacitor array
==========================================

caparray holds the 15 DAC units and the 30 integrating (Cf) units of each side of the first integrator, in one common-centroid array of cap_mim_m3_1 units inside a full ring of dummy units. Each DAC element is one unit that samples the input in PH1 and carries the reference charge in PH2, so its weight sets the DAC linearity that data weighted averaging has to shape (Broadband Sigma-Delta A/D Converters, Sections 2.4 and 5.3). The array is written by ``drover.caparray`` through the ``mim_array`` primitive.

1 Pins
------

The pins are given in the next table. Every pin is a label on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Description
   * - BP0 to BP14
     - met2, bottom edge
     - Bottom plate of P-side DAC element i
   * - BN0 to BN14
     - met2, bottom edge
     - Bottom plate of N-side DAC element i
   * - TOPP, TOPN
     - met4, lines in the gaps
     - Top plates of the DAC units of each side, joined to the summing node by the PH2 top-plate switch
   * - SUMP, SUMN
     - met5, left and right straps
     - Top plates of the Cf units of each side (the OTA summing nodes)
   * - OUTP, OUTN
     - met3, bottom buses
     - Bottom plates of the Cf units of each side (the OTA outputs)
   * - VSSA
     - met3, ground band
     - Both plates of every dummy unit, and every unused track

2 Placement
-----------

The active area is 13 columns by 7 rows. The DAC units fill the middle three rows, and the Cf units the rest in a checkerboard of P and N. The centre unit is an inner dummy, because fifteen units with integer positions can only share a centroid on a unit position. The placement is shown below with the top row first (Pn and Nn are DAC element n, p and n are Cf units, X is the inner dummy).

.. code-block:: text

   p   n   p   n   p   n   p   n   p   n   p   n   p
   n   p   n   p   n   p   n   p   n   p   n   p   n
   p   n   P11 N11 P12 N12 N8  N13 P13 N14 P14 n   p
   N5  P5  N6  P6  N7  P7  X   P8  N9  P9  P4  P10 N10
   p   n   P0  N0  P1  N1  P2  N2  P3  N3  N4  n   p
   n   p   n   p   n   p   n   p   n   p   n   p   n
   p   n   p   n   p   n   p   n   p   n   p   n   p

The P-side and N-side DAC units share one centroid on the centre unit, and so do the P-side and N-side Cf units. Element i of the P side touches element i of the N side. Thirteen pairs share an edge, element 4 is a vertical pair and element 8 a diagonal one. Note that fifteen pairs cannot share one centroid if every pair shares an edge, because the P-to-N offsets of such pairs never sum to zero.

3 Unit and routing
------------------

The unit is a 10 um square capm (206 fF at tt from the kit's MIM parameters), on a pitch of 11.6 um by 12.0 um. The pitch is set by the 1.34 um that Magic keeps between a capm and any foreign metal3, which is capm.2b measured from the plate plus capm.3. The bottom plate extends 0.6 um below the capm to carry a via2 down to its track, and the top plate lands on a metal4 square through a mimcc array.

Every column carries five metal2 tracks of one length, from the bottom edge of the cell to the top of the dummy ring, under the bottom plates of its own units. Tracks 0 to 2 carry the DAC units of the three middle rows, track 3 collects the P-side Cf units and track 4 the N-side ones. A track that no unit uses is tied to VSSA. Each row carries a P-side and an N-side bus in metal5 over the units. The DAC units' top plates (TOPP, TOPN) and the Cf units' top plates (SUMP, SUMN) are separate nets, because the top-plate switches sit between them, so each bus is cut in the gap before the first unit of another net, and every column still carries exactly one bus of each side in every row. Every DAC track therefore crosses seven P-side and seven N-side buses with the same overlap, and under the bottom plates it is shielded from them. SUMP and SUMN reach their straps in the dummy columns; the two Cf runs at the far end of rows 2 and 4 reach the full Cf row next to them through a metal4 jumper in the outer gap. The TOPP and TOPN buses of the three middle rows are joined by metal4 lines, one in every gap beside a DAC unit, TOPN in the even gaps and TOPP in the odd ones. Each DAC unit then has one line of each side beside it, so its bottom plate couples to its own side's top net as every other unit's does, and the track of a row-2 unit (track 0, nearest its left gap) runs beside a line of the other side.

4 Characteristics
-----------------

The weights come from the cap bench on the extracted layout with parasitic capacitance. The bench holds SUMP, SUMN, OUTP and OUTN at 0.9 V and joins TOPP to SUMP and TOPN to SUMN through 0 V sources, as the PH2 top-plate switches join them. It drives each element as the DAC does, with AC +0.5 V on its P plate and AC -0.5 V on its N plate in one analysis at 1 MHz, and reads the currents into SUMP and SUMN. The charge into each summing node per 0.5 V of drive is the element's weight on that side (with its sign turned on the N side), so a weight counts the charge that reaches the summing node through either top net, and it equals the unit capacitance less the coupling of the element's other plate into its own half.

The next table gives the figures of ``signoff sim signoff/integrator.toml cap --corner tt --samples 0`` and the same command at ss and ff, run on commit 6a79e6c.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Unit weight (fF)
     - 214.60
     - 242.61
     - 188.51
     -
   * - P-side weight spread (%)
     - 0.0435
     - 0.0384
     - 0.0495
     - 0.1 (stretch 0.03)
   * - N-side weight spread (%)
     - 0.0541
     - 0.0478
     - 0.0615
     - 0.1 (stretch 0.03)
   * - P to N total weight (%)
     - -0.0082
     - -0.0073
     - -0.0094
     -

Before the bench drove both plates, it drove one bottom plate at a time with AC 1 V and read the current into the summing node of the same side, so the cross term read as zero. The same three commands on that bench (at commit b6fc3b8) gave a unit weight of 215.57 fF at tt and a worse-side spread of 0.0283 %, 0.0250 % and 0.0322 % at tt, ss and ff. The DAC drive takes 1.11 to 1.14 fF off elements 0 to 3 and 0.86 to 0.97 fF off every other element, so even the interleaved array does not give every element the same cross term, and the spread grows. ``tests/test_cap_drive.py`` runs both drives on one extraction at tt and holds these differences, and it checks the change of element 0 on each side against the coupling capacitors of its other plate in the extraction.

Over 40 mismatch samples at tt with the one-plate drive the worse side reached 0.0761 % (sample 31). The P side ranged from 0.0227 % to 0.0630 % and the N side from 0.0350 % to 0.0761 %, against the 0.1 % limit of caparray_spread_mc. The mismatch run has not been repeated with the DAC drive, whose larger systematic spread leaves less room under that limit.

With the one-plate drive the extracted unit read 9.5 fF above the 206.0 fF of the kit's model at tt, 0.6 fF of it the metal4 lines beside the DAC units. Most of that (8.7 fF) is the area term that Magic extracts between the metal4 landing and the metal3 plate inside the capm footprint, which the capm plate shields in silicon. The term is the same for every unit, so it scales Cs and Cf together and leaves their ratio unchanged. The DAC drive also takes the cross term of about 1 fF off, so the unit reads 8.6 fF above the model.

The systematic spread comes from the unequal cross term and from one element. Elements 0 to 3 fill row 2 with pairs that share an edge, and the track of a row-2 unit runs beside a line of the other side (Section 3), which is the likely source of their larger cross term. It has not been traced shape by shape. At tt these four elements read 0.064 % to 0.074 % below their side's mean on both sides. N4 sits at column 10 of row 2, where the row breaks its P-N alternation (N3 and N4 stand side by side), so the line in its left gap is TOPN and its track 0 runs 1.8 um from a line of its own side. It reads 0.133 % above the N-side mean at tt (0.101 % with the one-plate drive). The stretch row caparray_systematic (0.03 %) is therefore missed at every corner, by 0.0315 % at ff, while caparray_spread keeps a margin of 1.6 at ff. Before the top plates were split (one SUMP and one SUMN net over both the DAC and the Cf units) the N side read 0.0210 % at ff with the one-plate drive.

The array measures 19 364 um2 (the caparray.area_um2 figure of the sign-off run), against about 25 000 um2 in the area budget.

5 Checks
--------

The checks of the array are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Check
     - Where
   * - DRC (KLayout deck and Magic), LVS, extraction
     - ``signoff run``, cell caparray
   * - Weight spread at the three corners and over 40 samples
     - Rows caparray_spread, caparray_spread_mc and caparray_systematic
   * - One P-side or N-side DAC unit 2 % small must fail caparray_spread
     - Faults caparray_unit_shrunk_p and caparray_unit_shrunk_n (0.485 % and 0.482 % at ff against 0.49 % by hand)
   * - Centroids, adjacency, dummy ring, track length, overlap and crossings
     - ``tests/test_caparray.py``
   * - DAC drive against the one-plate drive, and the cross term of element 0 by hand
     - ``tests/test_cap_drive.py``
   * - Extracted unit against the kit's MIM parameters
     - ``tests/test_extracted_unit.py``
   * - Netlist models
     - ``tests/test_netlist.py``
