.. ============================================================================
.. ota.rst: datasheet of the first integrator's OTA
.. ============================================================================

ota: telescopic OTA with CMFB
=============================

The OTA of the first integrator is a fully differential telescopic cascode. An nfet_01v8_lvt input pair on a 600 uA tail drives nfet_01v8 cascodes, and pfet_01v8 cascodes and loads sit above them. A continuous-time CMFB with differential-difference sensing sets the output common mode to VCM through the load gates, and a bias block mirrors the 10 uA sunk at IBIAS to every current source. The thesis uses the same topology in its first integrators (Broadband Sigma-Delta A/D Converters, Section 4.3.5). The cell is written by ``drover.ota`` from the ``diff_pair``, ``cascode_mirror``, ``mos`` and ``resistor`` primitives, with the main-path sizes chosen by ``drover.sizing`` from the project's gm/ID tables. Every figure below is a schematic figure, because the layout comes in the next issue.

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

The tail is 600 uA nominal and 568 uA as mirrored at ss, where it sits at a lower VDS than the IBIAS diode. The CMFB takes 96 uA and the bias branches about 40 uA, so the OTA draws 0.72 mA with IBIAS included.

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

The cascodes work with gm + gmb, and gmb/gm is estimated as gamma / (2 sqrt(2 phiF + VSB)) with gamma 0.45 V^0.5 and 2 phiF 0.8 V for both device types. The tables hold no body effect, so this is the one term of the prediction that is not read from them. The chosen sizes are given in the next table (``python -m drover.sizing``).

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
     - 34
     - 170
   * - PMOS cascode
     - pfet_01v8
     - 0.5
     - 42
     - 210
   * - Load
     - pfet_01v8
     - 0.5
     - 66
     - 330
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
     - 66.4
     - 65.0
     - 126
     - 0.220
   * - ss
     - 4.61
     - 64.1
     - 61.8
     - 107
     - 0.216
   * - ff
     - 6.12
     - 67.4
     - 66.4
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
   * - Load replicas (2)
     - pfet_01v8
     - load and PMOS cascode, 11 and 7 fingers
     - 47 uA each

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
     - 0.229
     - 122
   * - Input pair
     - 284
     - 15.5
     - 0.229
     - 125
   * - NMOS cascode
     - 284
     - 15.6
     - 0.444
     - 338
   * - PMOS cascode
     - 284
     - 10.6
     - 0.448
     - 286
   * - Load
     - 284
     - 11.8
     - 0.265
     - 131
   * - CMFB sense
     - 24
     - 17.2
     - 0.334
     - 238
   * - CMFB tail
     - 24
     - 15.1
     - 0.306
     - 198

The least VDS - VDSAT of any device over the range held is given in the next table (``make check-headroom``, which fails under 50 mV). The range held is VCM +-0.2 V per side, and the check runs it at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance (mV)
     - Outputs at VCM +-0.2 V (mV)
     - Device at the edge
   * - tt
     - 114.9
     - 89.0
     - CMFB tail under the low output
   * - ss
     - 122.0
     - 73.9
     - CMFB sense device on the high output
   * - ff
     - 101.3
     - 100.9
     - CMFB tail under the low output

5 Figures on the schematic
--------------------------

The ota bench (``benches/ota.sp``) closes a DC loop through 1 GH inductors, with DC sources in that loop that put the outputs at VCM +-0.2 V per side while the inputs stay at VCM, and drives the inputs through 1 F. Each output carries the integrator's PH2 load, Cf (Cs + Cp) / (Cf + Cs + Cp) + Cnext = 3.124 pF, with the extracted unit at tt (214.98 fF) giving Cs = 3.225 pF and Cf = 6.449 pF, Cp = 1.2 pF and Cnext = 0.5 pF. The phase margin is read where the loop gain at the feedback factor Cf / (Cf + Cs + Cp) = 0.593 crosses unity. The noise figures are input-referred: the in-band total from fs/32768 to 625 kHz, the density at 20 MHz and the flicker part of the in-band total. They bind nothing here.

The figures per corner are given in the next table (``signoff sim signoff/integrator.toml ota --schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - dc_gain_db, least of three points (dB)
     - 63.93
     - 61.68
     - 64.88
   * - gain_balance_db (dB)
     - 65.51
     - 64.60
     - 65.83
   * - ugb_mhz (MHz)
     - 224.1
     - 196.5
     - 262.5
   * - phase_margin_deg at beta 0.593 (deg)
     - 84.9
     - 84.9
     - 84.8
   * - cm_error_mv (mV)
     - 3.32
     - 4.41
     - 2.60
   * - supply_ma, IBIAS included (mA)
     - 0.721
     - 0.723
     - 0.715
   * - noise_inband_uv (uV)
     - 4.95
     - 5.73
     - 4.13
   * - noise_thermal_nv (nV/rtHz)
     - 3.91
     - 4.63
     - 3.11
   * - noise_flicker_uv (uV)
     - 3.87
     - 4.40
     - 3.31

The least gain falls at ss with the outputs at VCM +-0.2 V, where the NMOS side's pair and cascode both sit near 0.23 V of VDS. Over 40 mismatch samples at tt from the same run, dc_gain_db spans 63.25 dB (sample 5) to 64.18 dB, gain_balance_db 64.58 to 66.05 dB, ugb_mhz 217 to 232 MHz and supply_ma 0.698 to 0.749 mA. cm_error_mv spans 0.9 to 15.7 mV (sigma 3.6 mV); the own row ota_cm_error holds it to 20 mV at the three corners only, and the settle benches will hold the common mode at every PH2 end in every sample.

The CMFB slope, dV(vcmfb)/dVcm with the outputs forced, is given in the next table (``tests/test_ota.py::test_cmfb_keeps_its_slope_at_the_edges``, which fails under half the balance slope).

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance (V/V)
     - Outputs at VCM +-0.2 V (V/V)
     - Kept
   * - tt
     - 0.282
     - 0.217
     - 77 %
   * - ss
     - 0.279
     - 0.229
     - 82 %
   * - ff
     - 0.277
     - 0.184
     - 66 %

6 Planted fault: input pair halved
----------------------------------

``tests/faults/input_pair_halved.patch`` halves the pair to 8 fingers per side at the same tail current. From the tables (``python -m drover.sizing --halved-pair``) the pair's gm falls by 18 % at every corner (4.61 to 3.77 mS at ss), but the least gain falls only from 61.8 to 61.0 dB at ss. The gain of this OTA is set by the NMOS side, (gm3 + gmb3) ro3 ro1, and the pair's intrinsic gain hardly moves with its width at a fixed current, so the loss is far less than the 1.7 dB that gm alone would give. On the schematic the patch gave the figures of the next table (``signoff sim signoff/integrator.toml ota --schematic`` on a patched copy).

.. list-table::
   :header-rows: 1

   * - Figure
     - Without the patch
     - With the patch
   * - dc_gain_db at ss (dB)
     - 61.68
     - 60.87
   * - dc_gain_db, worst of 40 samples at tt (dB)
     - 63.25 (sample 5)
     - 62.73 (sample 5)
   * - noise_inband_uv at tt (uV)
     - 4.95
     - 6.99
   * - noise_flicker_uv at tt (uV)
     - 3.87
     - 5.99
   * - noise_thermal_nv at tt (nV/rtHz)
     - 3.91
     - 4.56

The gain stays over the 60 dB row, so the entry input_pair_halved_gain does not catch the patch and stays on the pending list with this analysis. The design is not weakened to catch it. The flicker power about doubles with the halved gate area, as expected. The noise row will be set by the sampled thermal noise of Cs, about 23 uV at ss, so the patch is expected to raise it by well under 1 uV, and input_pair_halved_noise is expected to miss too. The headroom check does not catch the patch either (least margin 69.2 mV at ss).

7 Cross-checks
--------------

The cross-checks are tests in ``tests/test_ota.py``. The gain at balance at tt is recomputed by hand from table values at the simulated operating point of each device (its current density and VDS), as gm1 / (gds1 gds3 / gm3 + gds5 gds7 / gm5) with gm3 and gm5 taken as gm + gmb. It gives 64.83 dB against the bench's 65.51 dB, within the 1.5 dB allowed. Without the gmb term the hand value is 63.20 dB, 2.3 dB under. The UGB is compared with gm1 / (2 pi CL), where CL is the bench's 3.124 pF plus the output node's own 0.264 pF (drain overlap and junction of both cascodes and the CMFB sense gate, read from the operating point). It gives 236 MHz against the bench's 224 MHz, within the 25 % allowed, and 256 MHz with the bench load alone.

8 Open items
------------

The layout of the OTA, its guard rings and the extracted figures come in the next issues, so the rows ota_gain and ota_gain_mc stay pending with their schematic figures met. The own row ota_cm_error is pending under a 'tool:' reason, because the sign-off tool fails an own row of a cell without a layout and the locked pending list takes no plain row for it; ``tests/test_ota.py::test_common_mode_held_on_the_schematic`` holds the schematic to 20 mV until then. The PMOS body-effect term uses the NMOS estimate, and the common-mode spread over mismatch (15.7 mV at worst) leaves little room under the settle benches' 20 mV.
