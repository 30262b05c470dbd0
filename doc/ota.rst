.. ============================================================================
.. ota.rst: datasheet of the first integrator's OTA
.. ============================================================================

ota: telescopic OTA with CMFB
=============================

The OTA of the first integrator is a fully differential telescopic cascode. An nfet_01v8_lvt input pair on a 600 uA tail drives nfet_01v8 cascodes, and pfet_01v8 cascodes and loads sit above them. A continuous-time CMFB with differential-difference sensing sets the output common mode to VCM through the load gates, and a bias block mirrors the 10 uA sunk at IBIAS to every current source. The thesis uses the same topology in its first integrators (Broadband Sigma-Delta A/D Converters, Section 4.3.5). The cell is written by ``drover.ota`` from the ``diff_pair``, ``cascode_mirror``, ``mos``, ``resistor`` and ``guard_ring`` primitives, schematic and layout from one description, with the main-path sizes chosen by ``drover.sizing`` from the project's gm/ID tables. The layout is signed off in DRC and LVS, and the gain rows are met on its extracted netlist (Section 7).

1 Pins
------

The pins are given in the next table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - SUMP, SUMN
     - analog in
     - Inputs. SUMP drives the pair device whose drain leads to OUTP, so SUMP rising lowers OUTP
   * - OUTP, OUTN
     - analog out
     - Outputs, common mode held at VCM
   * - VCM
     - analog in
     - 0.9 V, the CMFB target and the reference of the NMOS cascode bias
   * - IBIAS
     - analog in
     - 10 uA sunk into a diode-connected nfet_01v8
   * - VDDA, VSSA
     - supply
     - 1.8 V supply and ground

2 Design
--------

The input pair runs near gm/ID 15.5 at ss, in moderate inversion, so its tail node sits as high as the 0.9 V input common mode allows. The NMOS cascode gate comes from a diode stacked on a source-follower copy of the tail node (an lvt follower with its gate on VCM), so the pair's drain tracks VCM minus the pair's VGS. The PMOS cascode gate comes from a narrow pfet diode hung from VDDA. Both diodes were set by simulation at ss so that the pair and the NMOS cascode share the margin at VCM - 0.2 V, and the load and the PMOS cascode share it at VCM + 0.2 V.

Every NMOS current source is a finger of 5 um by 1 um mirrored from the IBIAS diode, which runs near gm/ID 15, so the tail and the CMFB tails keep their saturation at the edges and share one reference. The CMFB compares each output with VCM in its own pair. Each pair has split sources, a tail under each device and a 5.9 kOhm res_high_po_0p35 resistor between the sources. The devices on VCM feed a cascoded replica of the load (one sixth of it), whose gate is the load gate. A triode MOS in place of the resistor kept the slope but moved the common mode by 11 to 15 mV at the range edges, because its resistance follows the lower source.

The tail is 600 uA nominal and 568 uA as mirrored at ss, where it sits at a lower VDS than the IBIAS diode. The CMFB takes 96 uA and the bias branches about 40 uA, so the OTA draws 0.71 mA with IBIAS included. The load mirror is built as two equal halves, each with half of every branch and its own cascode nodes, because the layout draws it as two arrays (Section 6), and the schematic holds the same two.

3 Sizing
--------

``drover.sizing`` takes the targets of the next table and tries every combination of the table lengths (0.15, 0.25, 0.5, 1 and 2 um) for the pair, the NMOS cascode, the PMOS cascode and the load. For each it sets the widths from the role's gm/ID at ss, places the stack voltages from the tables (the pair's source with an estimated body effect), splits the margin at each range edge as the bias does, and predicts the gain of each half with every gds read at its own VDS. It keeps the combination with the least gate area over the whole stack that meets every target at every corner.

.. list-table::
   :header-rows: 1

   * - Target
     - Value
   * - Least gain over VCM +-0.2 V per side, worst corner
     - 61.5 dB (60 dB row and 1.5 dB of margin)
   * - Pair gm per side, least over corners
     - 4 mS
   * - VDS - VDSAT of every device in the stack
     - 50 mV at every corner and point
   * - Tail current
     - 600 uA (120 fingers mirrored from the 2-finger IBIAS diode)
   * - gm/ID at ss
     - pair 15.5, NMOS cascode 15, PMOS cascode 10, load 11.5

The finger counts are then rounded up for the layout: the pair and the NMOS cascode to fours (the pair's common-centroid row and the cascode's four islands), and the PMOS cascode and the load to twelves, so the one-sixth replicas of each load half are whole two-finger units. The cascodes work with gm + gmb, and gmb/gm is estimated as gamma / (2 sqrt(2 phiF + VSB)) with gamma 0.45 V^0.5 and 2 phiF 0.8 V for both device types. The tables hold no body effect, so this is the one term of the prediction that is not read from them. The chosen sizes are given in the next table (``python -m drover.sizing``).

.. list-table::
   :header-rows: 1

   * - Role
     - Device
     - L (um)
     - Fingers of 5 um
     - W (um)
   * - Input pair (each side)
     - nfet_01v8_lvt
     - 0.25
     - 16
     - 80
   * - NMOS cascode
     - nfet_01v8
     - 0.5
     - 36
     - 180
   * - PMOS cascode
     - pfet_01v8
     - 0.5
     - 48
     - 240
   * - Load
     - pfet_01v8
     - 0.5
     - 72
     - 360
   * - Tail
     - nfet_01v8
     - 1.0
     - 120
     - 600

The predicted figures per corner are given in the next table, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (mS)
     - Gain at balance (dB)
     - Gain at VCM +-0.2 V (dB)
     - Least margin (mV)
     - Tail node (V)
   * - tt
     - 5.25
     - 66.6
     - 65.2
     - 126
     - 0.220
   * - ss
     - 4.61
     - 64.4
     - 62.2
     - 107
     - 0.216
   * - ff
     - 6.12
     - 67.5
     - 66.5
     - 142
     - 0.216

The bias and CMFB devices are given in the next table. They are not sized by the tables.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W x fingers / L (um)
     - Current
   * - IBIAS diode
     - nfet_01v8
     - 5 x 2 / 1
     - 10 uA
   * - PMOS mirror diode, its two sources
     - pfet_01v8
     - 5 x 3 / 1
     - 10 uA each
   * - PMOS cascode-bias diode
     - pfet_01v8
     - 1.6 / 1
     - 10 uA
   * - NMOS cascode-bias diode
     - nfet_01v8
     - 1.2 / 1
     - 10 uA
   * - Follower, its sink
     - nfet_01v8_lvt, nfet_01v8
     - 5 / 0.5, 5 x 4 / 1
     - 10 uA, 20 uA
   * - CMFB sense devices (4)
     - nfet_01v8_lvt
     - 5 x 4 / 0.5
     - 24 uA each
   * - CMFB tails (4)
     - nfet_01v8
     - 5 x 5 / 1
     - 24 uA each
   * - CMFB resistors (2)
     - res_high_po_0p35
     - 0.35 / 5
     - 5.9 kOhm at tt, 6.7 at ss, 5.1 at ff
   * - Load replicas (one in each load half, and the dump)
     - pfet_01v8
     - load and PMOS cascode, 6 and 4 fingers a half, 12 and 8 in the dump
     - 24 uA a half, 49 uA in the dump

4 Operating point at ss
-----------------------

The main devices at balance at ss are given in the next table (``python -m drover.headroom --devices ss``).

.. list-table::
   :header-rows: 1

   * - Device
     - ID (uA)
     - gm/ID (1/V)
     - VDS (V)
     - VDS - VDSAT (mV)
   * - Tail
     - 568
     - 15.1
     - 0.230
     - 122
   * - Input pair
     - 284
     - 15.6
     - 0.232
     - 128
   * - NMOS cascode
     - 284
     - 15.8
     - 0.441
     - 337
   * - PMOS cascode (both halves)
     - 284
     - 11.1
     - 0.438
     - 285
   * - Load (both halves)
     - 284
     - 12.0
     - 0.275
     - 145
   * - CMFB sense
     - 24
     - 17.2
     - 0.342
     - 245
   * - CMFB tail
     - 24
     - 15.1
     - 0.306
     - 199

The least VDS - VDSAT of any device over the range held is given in the next table (``make check-headroom``, which fails under 50 mV). The range held is VCM +-0.2 V per side, and the check runs it at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance (mV)
     - Outputs at VCM +-0.2 V (mV)
     - Device at the edge
   * - tt
     - 117.6
     - 89.0
     - CMFB tail under the low output
   * - ss
     - 122.2
     - 74.1
     - CMFB tail under the low output
   * - ff
     - 103.8
     - 100.9
     - CMFB tail under the low output

5 Figures on the schematic
--------------------------

The ota bench (``benches/ota.sp``) closes a DC loop through 1 GH inductors, with DC sources in that loop that put the outputs at VCM +-0.2 V per side while the inputs stay at VCM, and drives the inputs through 1 F. Each output carries the integrator's PH2 load, Cf (Cs + Cp) / (Cf + Cs + Cp) + Cnext = 3.124 pF, with the extracted unit at tt (214.98 fF) giving Cs = 3.225 pF and Cf = 6.449 pF, Cp = 1.2 pF and Cnext = 0.5 pF. The phase margin is read where the loop gain at the feedback factor Cf / (Cf + Cs + Cp) = 0.593 crosses unity. The noise figures are input-referred: the in-band total from fs/32768 to 625 kHz, the density at 20 MHz and the flicker part of the in-band total. They bind nothing here.

The figures per corner are given in the next table (``signoff sim signoff/integrator.toml ota --schematic`` on the sizes of Section 3). The supply figures are those runs' less 10 uA: the bench then added the IBIAS current to a VDDA current that already held it, and now counts it once (0.711 mA at tt in a rerun with the mended bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - dc_gain_db, least of three points (dB)
     - 64.22
     - 62.01
     - 65.16
   * - gain_balance_db (dB)
     - 65.82
     - 64.95
     - 66.12
   * - ugb_mhz (MHz)
     - 223.0
     - 195.4
     - 261.4
   * - phase_margin_deg at beta 0.593 (deg)
     - 84.8
     - 84.8
     - 84.7
   * - cm_error_mv (mV)
     - 3.32
     - 4.42
     - 2.60
   * - supply_ma, IBIAS included (mA)
     - 0.711
     - 0.713
     - 0.705
   * - noise_inband_uv (uV)
     - 4.95
     - 5.72
     - 4.12
   * - noise_thermal_nv (nV/rtHz)
     - 3.92
     - 4.64
     - 3.12
   * - noise_flicker_uv (uV)
     - 3.85
     - 4.39
     - 3.30

The least gain falls at ss with the outputs at VCM +-0.2 V, where the NMOS side's pair and cascode both sit near 0.23 V of VDS. Over 40 mismatch samples at tt from the same run, dc_gain_db spans 63.67 dB (sample 15) to 64.46 dB, gain_balance_db 65.02 to 66.51 dB, ugb_mhz 215 to 230 MHz and supply_ma 0.677 to 0.740 mA. cm_error_mv spans 1.4 to 15.1 mV (sigma 3.5 mV).

The CMFB slope, dV(vcmfb)/dVcm with the outputs forced, is given in the next table (``tests/test_ota.py::test_cmfb_keeps_its_slope_at_the_edges``, which fails under half the balance slope).

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance (V/V)
     - Outputs at VCM +-0.2 V (V/V)
     - Kept
   * - tt
     - 0.275
     - 0.212
     - 77 %
   * - ss
     - 0.273
     - 0.224
     - 82 %
   * - ff
     - 0.269
     - 0.179
     - 67 %

6 Layout
--------

The layout is drawn by ``python -m drover.ota --layout`` (``make layout``) as one flat cell of 85.04 by 134.07 um, 11 406 um2 (the area figure of ``signoff run``). Every transistor comes from the project's row builders, so no kit cell or PCell is used. The cell is built of blocks stacked from VSSA at the bottom to VDDA at the top, each centred on the vertical axis with its own guard ring, and the blocks are given in the next table from the bottom up.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Arrangement
     - Ring
   * - sinks1 to sinks4
     - Tail, the four CMFB tails, IBIAS diode and the bias sinks, all nfet_01v8 5/1 on IBIAS
     - Four rows of 2-finger drains on VSSA, 15 tail drains in each. Each CMFB tail has five fingers, so it takes one row end (ta1 and tb1 the ends of the first row, ta2 and tb2 of the second)
     - p+ on VSSA, two rows to a ring
   * - sense
     - CMFB sense pairs and their resistors, VCM follower, NMOS cascode-bias diode
     - Each split-source pair in four 2-finger islands (ABBA), the P half's pair left of the axis and the N half's mirrored on the right, each resistor upright beyond the gate pads of its side. The follower sits between the pairs on their VCM bar, and beside it the diode, whose bar joins its drain in li
     - p+ on VSSA
   * - input_pair
     - Input pair
     - One common-centroid row (2-finger units, ABBA, dummies on the tail at both ends), alone in its ring
     - p+ on VSSA
   * - ncas
     - NMOS cascodes
     - Four islands of 18 fingers, P N N P, sources at the island ends
     - p+ on VSSA
   * - loads1, loads2
     - The two halves of the load mirror
     - Mirror row of 2-finger units about a common centroid, and above it 13 cascode islands of four fingers, each centred over a mirror drain so its sources fall on the mirror's rail regions. The second half has OUTN's track below OUTP's
     - n+ on VDDA, one well
   * - pbias
     - CMFB dump mirror, PMOS bias row, PMOS cascode-bias diode
     - The dump as one mirror array on the left; the bias row and the diode on the right, whose drain tracks share the dump's channel height
     - n+ on VDDA, one well

Inside a block, every source and drain region carries a met1 stripe to a met2 track of its net, and every gate bar a pad at the block's side. Each track that leaves its block runs out in met2 to a 0.42 um met3 trunk in a channel beside the cell, the P half's nets (OUTP, d1p, sa1, sa2) on the left and the N half's on the right at the same distance from the axis, and each ring is tied to the VSSA or VDDA trunk by a via on its bottom side. Pins are labelled on the met3 trunks, and SUMP and SUMN on their met1 gate pads on either side of the pair. The generator fails on any two shapes of different nets that touch on one layer before Magic runs.

.. image:: ota_layout.png
   :width: 60 %

The picture is made by ``make plots`` (``drover.plot`` in KLayout Python) with the kit's KLayout layer properties.

The sign-off results on the layout are given in the next table (``signoff run signoff/integrator.toml``, Section 10 names the run).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Wall time
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
     - 25 s for the seven cells
   * - LVS, Magic extraction and netgen, sizes compared
     - match
     - 6 s for the seven cells
   * - Extraction, parasitics "c"
     - 573 devices (one per finger) and 177 capacitors
     - 6 s for the seven cells
   * - ``make check-rings``
     - all ten blocks inside a closed ring of their well's net
     - under 2 s

The halves differ in their pad columns and in the order of the shared tracks. The estimated wiring (``drover.primitives.wiring``) of each net of the P half against its twin is given in the next table (``tests/test_ota_layout.py::test_halves_carry_equal_wiring``, which fails beyond 5 %).

.. list-table::
   :header-rows: 1

   * - Nets
     - Estimate (fF)
     - Magic extraction (fF)
   * - OUTP, OUTN
     - 114.3, 116.6
     - 121.7, 123.6
   * - SUMP, SUMN
     - 11.7, 12.2
     - 9.5, 9.6
   * - d1p, d1n
     - 57.6, 55.6
     - 55.6, 54.0
   * - sa1, sb1
     - 20.8, 20.4
     - 21.9, 21.3
   * - sa2, sb2
     - 19.8, 20.5
     - 21.2, 21.7

The estimate is compared with Magic's extraction of the same layout on twelve nets of the top level in ``tests/test_ota_layout.py::test_estimate_follows_magic``. It lies within 7 % of Magic on the outputs, the cascode nodes, the tail, the CMFB sources and the bias nets, 23 to 28 % high on SUMP and SUMN, whose short gate bars are mostly fringe, and 17 % low on IBIAS.

7 Figures after extraction
--------------------------

The figures of the extracted OTA per corner are given in the next table (the ota bench runs of ``signoff run signoff/integrator.toml`` on the layout of Section 6, supply figures corrected by 10 uA as in Section 5). They hold at the three corners of the table only, tt (1.8 V, 27 C), ss (1.62 V, 85 C) and ff (1.98 V, -40 C), not over every supply and temperature at each process: at ff with 1.98 V and 85 C, a case that no bench of the project runs, the least gain over the range held falls below 60 dB (the integrator datasheet, Section 1). The netlist is a C-only extraction without wiring resistance (Section 11), so the noise rows leave out the resistance from SUMP and SUMN to the input pair's gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - dc_gain_db, least of three points (dB)
     - 64.23
     - 62.37
     - 64.39
   * - gain_balance_db (dB)
     - 65.82
     - 65.36
     - 65.30
   * - ugb_mhz (MHz)
     - 220.4
     - 194.6
     - 254.4
   * - phase_margin_deg at beta 0.593 (deg)
     - 84.7
     - 84.8
     - 84.6
   * - cm_error_mv (mV)
     - 3.31
     - 4.12
     - 2.75
   * - supply_ma, IBIAS included (mA)
     - 0.711
     - 0.714
     - 0.704
   * - noise_inband_uv, C-only extraction without wiring resistance (uV)
     - 4.94
     - 5.71
     - 4.14
   * - noise_thermal_nv, C-only extraction without wiring resistance (nV/rtHz)
     - 3.92
     - 4.65
     - 3.12
   * - noise_flicker_uv, C-only extraction without wiring resistance (uV)
     - 3.85
     - 4.37
     - 3.32

The rows ota_gain (60 dB or more at every corner) and ota_gain_mc (in every one of 40 samples) are met, with the least gain 62.37 dB at ss with the outputs at VCM +-0.2 V per side. Over 40 mismatch samples at tt, dc_gain_db spans 63.75 dB (sample 1) to 64.38 dB, gain_balance_db 65.15 to 66.28 dB, ugb_mhz 213 to 227 MHz and supply_ma 0.678 to 0.737 mA. cm_error_mv spans 1.1 to 18.8 mV (sample 7); the own row ota_cm_error holds it to 20 mV at the three corners (4.12 mV at worst), and the settle benches must hold the common mode at every PH2 end in every sample.

The ota bench was run on three netlists with one runner, ``python -m drover.prelayout``: the schematic, the schematic with the estimated wiring of every top-level net as a capacitor to VSSA (the load mirrors' cascode nodes and the supplies left out), and Magic's extraction. The figures are given in the next table.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - dc_gain_db (dB)
     - gain_balance_db (dB)
     - ugb_mhz (MHz)
     - phase_margin_deg (deg)
   * - Schematic
     - tt
     - 64.22
     - 65.82
     - 223.0
     - 84.75
   * - Estimated wiring
     - tt
     - 64.22
     - 65.82
     - 215.7
     - 84.49
   * - Extracted
     - tt
     - 64.23
     - 65.82
     - 220.4
     - 84.70
   * - Schematic
     - ss
     - 62.01
     - 64.95
     - 195.4
     - 84.81
   * - Estimated wiring
     - ss
     - 62.01
     - 64.95
     - 188.9
     - 84.56
   * - Extracted
     - ss
     - 62.37
     - 65.36
     - 194.6
     - 84.78

The wiring adds about 0.11 pF to each output against the 3.12 pF load, so the estimate lowers the UGB by 3.3 % at both corners and leaves the gain as it was. The extracted UGB lies between the two, 1.2 % and 0.4 % under the schematic at tt and ss, and the phase margin moves by less than 0.3 degree. The gain of the extracted OTA equals the schematic's at tt but reads 0.36 dB higher at ss and 0.77 dB lower at ff (65.16 dB on the schematic). In the extracted netlist at balance the tail node sits 3.9 mV higher at ss and 2.7 mV lower at ff than on the schematic (an .op of both netlists), and the least gain, taken at the range edges where the pair's VDS is least, follows that node. The two netlists describe the same devices differently: the schematic's carry sky130-hdl21's estimates of source and drain areas, perimeters and diffusion squares (nrd, nrs) for a lone finger, and the extracted ones the drawn, shared areas and perimeters with no diffusion squares. The difference was not traced further.

One point of the ota bench takes 14.6 to 16.7 s of wall time on the extracted netlist (``signoff sim signoff/integrator.toml ota --corner CORNER --samples 0`` at each corner, the tool's start-up included), against 3.4 s on the schematic, and ngspice alone took 10.7 to 14.1 s of it at ss. The extraction holds 573 kit-model instances, one per finger, and each of the bench's four operating points (three for DC and common mode, and the one that each AC sweep repeats) takes about 0.9 s. The bench changes its offsets with ``alter`` instead of ``alterparam``, because a reset expands the netlist again, which took 8 s a time on the first layout. The spec check of ``signoff run``, with the cap bench, took 98 s on eight cores.

8 Planted faults
----------------

``tests/faults/input_pair_halved.patch`` halves the pair to 8 fingers per side at the same tail current, in the schematic and in the layout, which both take the pair from ``Ota``. From the tables (``python -m drover.sizing --halved-pair``) the pair's gm falls by 18 % at every corner (4.61 to 3.77 mS at ss), but the least gain falls only from 62.2 to 61.4 dB at ss. The gain of this OTA is set by the NMOS side, (gm3 + gmb3) ro3 ro1, and the pair's intrinsic gain hardly moves with its width at a fixed current, so the loss is far less than the 1.7 dB that gm alone would give. The patch gave the figures of the next table (``signoff sim signoff/integrator.toml ota`` and ``--schematic`` on a patched copy, after ``make layout`` and ``signoff extract``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Extracted, patched
     - Schematic, patched
   * - dc_gain_db at ss (dB)
     - 62.37
     - 61.56
     - 61.22
   * - dc_gain_db, worst of 40 samples at tt (dB)
     - 63.75 (sample 1)
     - 63.08 (sample 17)
     - 63.15 (sample 15)
   * - ugb_mhz at tt (MHz)
     - 220.4
     - 180.0
     - 181.6
   * - noise_inband_uv at tt (uV)
     - 4.94
     - 6.97
     - 6.98
   * - noise_flicker_uv at tt (uV)
     - 3.85
     - 5.97
     - 5.98

The gain stays over the 60 dB row, so the [[fault]] entry input_pair_halved_gain runs in the faults check of ``signoff run``, does not catch the patch, and stays on the pending list with this analysis. The design is not weakened to catch it. The flicker power about doubles with the halved gate area, as expected. The noise row will be set by the sampled thermal noise of Cs, about 23 uV at ss, so the patch is expected to raise it by well under 1 uV, and input_pair_halved_noise is expected to miss too.

``tests/faults/guard_ring_deleted.patch`` leaves out the input pair's ring in the generator, which still places it so the blocks above keep their positions. ``make check-rings`` then fails with "input_pair VSSA FAIL no closed tap ring encloses it", and the [[fault]] entry guard_ring_deleted passes in the faults check. ``tests/test_faults.py`` applies every patch to the tree without fuzz, so a patch whose context has drifted fails there.

9 Cross-checks
--------------

The cross-checks are tests in ``tests/test_ota.py``. The gain at balance at tt is recomputed by hand from table values at the simulated operating point of each device (its current density and VDS, with the two load halves in parallel), as gm1 / (gds1 gds3 / gm3 + gds5 gds7 / gm5) with gm3 and gm5 taken as gm + gmb. It gives 65.18 dB against the bench's 65.82 dB, within the 1.5 dB allowed. The UGB is compared with gm1 / (2 pi CL), where CL is the bench's 3.124 pF plus the output node's own 0.285 pF (drain overlap and junction of both cascodes and the CMFB sense gate, read from the operating point). It gives 235 MHz against the bench's 223 MHz, within the 25 % allowed. The wiring estimate is compared with Magic's extraction in Section 6.

10 Runs and open items
----------------------

The layout figures of Sections 6 to 8 come from the tree of the commit that finished the OTA's layout (4363a40 and later draw the same cell): ``make layout``, ``signoff run signoff/integrator.toml`` (SIGNOFF OPEN in 158 s on eight cores, with drc, lvs, pex and lock passing and faults open only on input_pair_halved_gain), ``signoff sim`` as named in each section, and ``python -m drover.prelayout``. The same gains came out of ``.ci/run`` on a clean clone of 4363a40.

The OTA was left as it was when the caparray's sides were separated. With the separated array the integrator's worst settling figure after extraction is 0.0191 % at ss (the integrator datasheet, Section 5.1, sign-off run of 690815d), under the 0.025 % above which the tail current was to be raised through the sizing targets with the CMFB tails derived from it, so the tail stays at 600 uA (60 times IBIAS) and the CMFB replica at a sixth of the load on four 25 uA tails. The same run read the least gain at 62.37 dB at ss, 63.83 dB at worst over 40 samples at tt (sample 27), and ota_cm_error at 4.12 mV, the figures of Section 7, and input_pair_halved_gain read 61.56 dB at ss again (Section 8).

The common-mode spread over mismatch (18.8 mV at worst on the extracted OTA) leaves little room under the settle benches' 20 mV. The PMOS body-effect term of the sizing code uses the NMOS estimate. The ota bench took 14.6 to 16.7 s a point on signoff's finger netlist, which Section 11 replaces with a merged netlist of about 1.1 s a point.

11 Simulation netlist
---------------------

The OTA is simulated on its own merged netlist, ``build/sim/ota.spice``, which ``make sim`` writes with ``python -m drover.simnet ota`` from ``build/gds/ota.gds`` and ``build/spice/ota.spice``. It carries no resistor network. Its noise figures are therefore those of a C-only extraction: the resistance from each input pin (SUMP, SUMN) to the pair's gates, which it leaves out, adds thermal noise in series with the input and raises the input-referred thermal noise above the figures given here. Magic merges the 573 devices of the extraction (571 MOS fingers and two resistors) into 41, each merged device with mult equal to m and every MOS with nf=1, and the ports follow the schematic's order. ``signoff/integrator.toml`` names it as the OTA's ``extracted``, so signoff holds it to the schematic in LVS and simulates it in place of its own finger netlist. Any rebuild of the GDS, the input_pair_halved_gain fault's ``make layout sim`` among them, writes it again. On a copy with that patch, ``make layout sim`` wrote it from 557 devices, and the ota bench read a least gain of 61.56 dB at ss on it, as Section 8 gives for the finger netlist.

``tests/test_ota_simnet.py`` compares it with signoff's finger netlist of the same GDS. The total capacitance of each of the 28 nets of that netlist must be within 1 % after the nets are mapped (``simnet.net_map``), and for each model and size the summed m must equal the reference's count of fingers. On the current layout every net agrees to the last digit printed and every size to the finger. The same test fails a copy with one merged device short of one finger and a copy with the capacitors of OUTP removed.

The ota bench gave the figures of the next table on both netlists (``signoff sim signoff/integrator.toml ota --corner CORNER --samples 0``, and the same command on a copy of the configuration without the ``extracted`` line). Figures that agree to every printed digit are given once. Both netlists are C-only extractions without wiring resistance (the configuration's ``parasitics = "c"``), so their noise rows leave out the resistance from SUMP and SUMN to the pair's gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - dc_gain_db, gain_plus_db, gain_minus_db (dB)
     - 64.2251
     - 62.3672
     - 64.3920
   * - gain_balance_db (dB)
     - 65.8156
     - 65.3607
     - 65.3043
   * - ugb_mhz, merged (MHz)
     - 220.432
     - 194.638
     - 254.402
   * - ugb_mhz, fingers (MHz)
     - 220.410
     - 194.616
     - 254.379
   * - phase_margin_deg, merged (deg)
     - 84.751
     - 84.831
     - 84.657
   * - phase_margin_deg, fingers (deg)
     - 84.721
     - 84.796
     - 84.632
   * - cm_error_mv, merged (mV)
     - 3.3141
     - 4.1200
     - 2.7535
   * - cm_error_mv, fingers (mV)
     - 3.3141
     - 4.1201
     - 2.7535
   * - supply_ma (mA)
     - 0.711121
     - 0.713558
     - 0.704048
   * - noise_inband_uv (uV)
     - 4.94185
     - 5.71384
     - 4.13730
   * - noise_thermal_nv, merged (nV/rtHz)
     - 3.91723
     - 4.65122
     - 3.11970
   * - noise_thermal_nv, fingers (nV/rtHz)
     - 3.91723
     - 4.65122
     - 3.11971
   * - noise_flicker_uv (uV)
     - 3.85238
     - 4.37493
     - 3.32270

The merged netlist reads the UGB 0.02 MHz higher and the phase margin 0.03 degree higher at every corner. Every other figure agrees within one unit of its last printed digit.

One bench point at ss was timed with ngspice alone on one core, five runs after one warm-up, on the deck and cell netlist that ``signoff sim`` wrote, with the other cores busy. The medians are given in the next table, beside the cap bench for comparison.

.. list-table::
   :header-rows: 1

   * - Deck
     - Wall time
     - Ceiling
   * - ota, merged netlist
     - 1.08 s
     - 7.5 s
   * - ota, finger netlist
     - 14.1 s
     - 7.5 s
   * - cap, on the caparray
     - 0.49 s
     - 3 s

The ota bench was left as it was, because the merged point is far below its ceiling.
