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

The active area is 15 columns by 7 rows. The P side fills the seven columns left of a seam column of ground dummies and the N side the seven columns right of it, each side the mirror image of the other, so no unit of one side stands beside a unit of the other. Each side's 15 DAC units fill the middle five columns of its middle three rows, and its 30 Cf units and four corner dummies the rest. The placement is shown below with the top row first (Pn and Nn are DAC element n, p and n are Cf units, X is a dummy and S the seam).

.. code-block:: text

   X   p   p   p   p   p   X   S   X   n   n   n   n   n   X
   p   p   p   p   p   p   p   S   n   n   n   n   n   n   n
   p   P10 P11 P12 P13 P14 p   S   n   N14 N13 N12 N11 N10 n
   p   P5  P6  P7  P8  P9  p   S   n   N9  N8  N7  N6  N5  n
   p   P0  P1  P2  P3  P4  p   S   n   N4  N3  N2  N1  N0  n
   p   p   p   p   p   p   p   S   n   n   n   n   n   n   n
   X   p   p   p   p   p   X   S   X   n   n   n   n   n   X

The DAC units and the Cf units of one side share the centre of that side's 7 by 7 block, and element i of the N side is the mirror of element i of the P side about the seam. Every DAC unit has a DAC or Cf unit of its own side on each of its four edges and no dummy, so in PH2, when TOPP joins SUMP, every element's plate sees the same neighbourhood of its own half. The seam keeps the other side's plates one dummy away from every unit, and only the seam's dummies face both sides.

The first layout interleaved the sides, with element i of the P side beside element i of the N side. Its extraction carried 223 fF between SUMP and SUMN, 133 fF between TOPP and TOPN and 186 fF between OUTP and OUTN, which loaded each half of the differential nets and took the settling error at ss past its limit (the integrator datasheet, Section 5).

3 Unit and routing
------------------

The unit is a 10 um square capm (206 fF at tt from the kit's MIM parameters), on a pitch of 11.6 um by 12.0 um. The pitch is set by the 1.34 um that Magic keeps between a capm and any foreign metal3, which is capm.2b measured from the plate plus capm.3. The bottom plate extends 0.6 um below the capm to carry a via2 down to its track, and the top plate lands on a metal4 square through a mimcc array.

Every column carries five metal2 tracks of one length, from the bottom edge of the cell to the top of the dummy ring, under the bottom plates of its own units. The DAC units use the three inner tracks (row 2 on track 1, row 3 on track 2 and row 4 on track 3 on the P side, mirrored on the N side), so each DAC track runs under its units' bottom plates, at least 3.8 um from the metal4 lines in the gaps. The Cf units use the outer track on the side of their strap (track 0 on the P side, track 4 on the N side), and a track that no unit uses is tied to VSSA, as are the seam's tracks. The bottom buses of the Cf units (OUTP, OUTN) run under their own side only.

Each row carries the side's summing bus (SUMP or SUMN) in metal5 over all seven columns of the side, and each of the three middle rows also carries the side's top-plate bus (TOPP or TOPN) over the same columns. A Cf unit lands on the summing bus and a DAC unit on the top-plate bus, each through a via4 at its centre. Neither bus crosses the seam, and the summing buses reach their straps in the outer dummy columns with no jumper. Every DAC track of a side therefore crosses seven summing buses and three top-plate buses of its own side with the same overlap, and none of the other side. The top-plate buses of the three middle rows are joined by a metal4 line in every gap beside a DAC unit of the side, so each DAC unit has a line of its own net on either hand. TOPP and TOPN leave the array upward in the two gaps beside the seam, on their own side of it.

4 Characteristics
-----------------

The weights come from the cap bench on the extracted layout with parasitic capacitance. The bench holds SUMP, SUMN, OUTP and OUTN at 0.9 V and joins TOPP to SUMP and TOPN to SUMN through 0 V sources, as the PH2 top-plate switches join them. It drives each element as the DAC does, with AC +0.5 V on its P plate and AC -0.5 V on its N plate in one analysis at 1 MHz, and reads the currents into SUMP and SUMN. The charge into each summing node per 0.5 V of drive is the element's weight on that side (with its sign turned on the N side), so a weight counts the charge that reaches the summing node through either top net, and it equals the unit capacitance less the coupling of the element's other plate into its own half.

The next table gives the figures of the sign-off run of commit 690815d (``signoff run signoff/integrator.toml``) at the three corners, with the first layout's figures on the same DAC drive beside them (``signoff sim signoff/integrator.toml cap --corner C --samples 0`` on commit 6a79e6c).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - First layout, tt / ss / ff
     - Limit
   * - Unit weight (fF)
     - 216.46
     - 244.48
     - 190.38
     - 214.60 / 242.61 / 188.51
     -
   * - P-side weight spread (%)
     - 0.0107
     - 0.0095
     - 0.0122
     - 0.0435 / 0.0384 / 0.0495
     - 0.1 (stretch 0.03)
   * - N-side weight spread (%)
     - 0.0107
     - 0.0095
     - 0.0122
     - 0.0541 / 0.0478 / 0.0615
     - 0.1 (stretch 0.03)
   * - P to N total weight (%)
     - 0
     - 0
     - 0
     - -0.0082 / -0.0073 / -0.0094
     -

The two sides read alike to the bench's printed digits, because each is the mirror of the other and no unit faces the other side. The weights fall into the three DAC rows: at ff the five elements of the lower row (0 to 4) read 0.046 fF, 0.024 %, below those of the other two rows, whose weights agree within 0.001 %. Within a row every unit carries its summing bus in the lower part and its top-plate bus in the upper part, so the array is not symmetric top to bottom, which is the likely source; it has not been traced shape by shape. The systematic spread thus meets the stretch row caparray_systematic (0.03 %) at every corner, where the first layout missed it at all three on the DAC drive. With the sides apart the drive no longer changes any weight: ``tests/test_cap_drive.py`` holds the one-plate and the DAC drive within 0.005 % of each other on every weight and spread, and holds the cross term that a planted 1 fF puts on element 0 of either side.

On the first layout the DAC drive took 1.11 to 1.14 fF off elements 0 to 3 and 0.86 to 0.97 fF off every other element, because the interleaved array did not give every element the same cross term, and the spread grew from 0.0283 % to 0.0541 % at tt (``tests/test_cap_drive.py`` on commit 6a79e6c, since replaced by the agreement test above).

Over 40 mismatch samples at tt the worse side reached 0.0706 % (sample 19), against the 0.1 % limit of caparray_spread_mc (the same sign-off run). The first layout reached 0.0761 % with the one-plate drive.

The extracted unit reads about 10 fF above the 206.0 fF of the kit's model at tt. Most of that is the area term that Magic extracts between the metal4 landing and the metal3 plate inside the capm footprint, which the capm plate shields in silicon. The term is the same for every unit, so it scales Cs and Cf together and leaves their ratio unchanged.

The array measures 21 966 um2 (the caparray.area_um2 figure of the same run), against 19 364 um2 for the first layout and about 25 000 um2 in the area budget.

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
     - Faults caparray_unit_shrunk_p and caparray_unit_shrunk_n (0.488 % each at ff against 0.49 % by hand, the sign-off run of 690815d)
   * - Centroids of each side, mirror about the seam, neighbourhoods, dummy ring, track length, overlap and crossings
     - ``tests/test_caparray.py``
   * - DAC drive against the one-plate drive, and a planted cross term of 1 fF on element 0
     - ``tests/test_cap_drive.py``
   * - Extracted unit against the kit's MIM parameters
     - ``tests/test_extracted_unit.py``
   * - Netlist models
     - ``tests/test_netlist.py``
