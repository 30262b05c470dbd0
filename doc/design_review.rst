.. ============================================================================
.. design_review.rst: review findings, fixes and their tests
.. ============================================================================

Design review of the first integrator
=====================================

The plan of the first integrator was examined in a review that gave ten findings, a second review of the plan added three failing cases, a review of the OTA revision added four more and a review of the integrator layout plan five. This document holds them all, each with its failing case, severity, fix and the test or run that covers it. A row whose test does not exist yet names the step of the order of work (the plan, Section 11) that adds it.

1 Review table
--------------

The ten findings of the first review are given in the next table, in the order of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Top-plate switches at 0.9 V barely conduct at ss.
     - An nfet_01v8 of 10/0.15 um with its source at 0.9 V reads about 13.8 kOhm at ss, 85 C and 1.62 V (790 Ohm at tt), because its threshold with body effect (0.84 V) is above its 0.72 V of gate drive. NMOS switches would need about 700 um per side for 200 Ohm, and the settling budget held no switch term.
     - High
     - Both top-plate switches are lvt transmission gates sized at ss (about 70 + 70 um for 150 Ohm), and each switch is sized at its worst voltage at ss. Switch resistance enters the settling budget and switch capacitance enters Cp.
     - ``tests/test_switch.py`` reads every switch at 0.4, 0.9 and 1.4 V at the three corners; the top-plate gate of lvt devices (16 x 5 um a side) reads 139.6 Ohm at ss at 0.9 V against 150 Ohm, and one finger fewer a side fails. The settle bench on the integrator's schematic gave 0.0022 % at ss (the integrator datasheet, Section 4), and on the extracted integrator 0.0533 % at ss, which misses the row and stays open (the integrator datasheet, Section 5.1).
   * - 2
     - A PMOS input pair cannot be biased at 0.9 V.
     - A pfet_01v8 input device of 100/0.5 um at 225 uA needs its source at 1.97 V at ss, 2.04 V at tt and 2.13 V at ff, above VDDA at each corner. The flicker rule of the plan would still have picked PMOS (4.8 uV against 13.3 uV in band), while the tail node of an NMOS pair sits at only 0.16 to 0.19 V.
     - Medium
     - The input pair is NMOS (lvt if needed), and the gm/ID code keeps VDS - VDSAT of the tail device at 50 mV or more at ff and -40 C. The pair area is set by flicker, and its Cgs is carried into Cp and the feedback factor.
     - ``tests/test_headroom.py::test_ota_keeps_headroom_everywhere`` (.op of every OTA device at the three corners, at balance and with the outputs at VCM +-0.2 V, failing under 50 mV; least 74.1 mV at ss and 100.9 mV at ff), with ``::test_bias_past_the_limit_fails`` and ``::test_bias_just_inside_the_limit_passes`` on the cases under tests/cases/ota. The ota bench's .noise of the chosen pair (lvt, 80/0.25 um a side) on the extracted OTA: 3.85 uV of in-band flicker at tt and 4.37 uV at ss (the OTA datasheet, Section 7).
   * - 3
     - The settling budget left out the kick through Cf.
     - When PH2D moves the bottom plates, the summing node jumps by about 0.6 of the 1.07 V step and the output first moves about 0.55 V the wrong way. The OTA then slews about 0.8 V at 0.45 mA into 2.6 pF (4.6 ns against the 2 ns budgeted), which cuts the slack from 9.5 ns to 7 ns before any switch term.
     - High
     - The budget counts the kick, slewing at 0.6 mA, the switch time constant and the switch capacitance. It closes at about 16 ns of the 23.5 ns phase at ss.
     - The settle bench on the integrator's schematic: 0.0022 % at ss and 0.0012 % in the worst of 40 samples against 0.05 %, ``signoff run signoff/integrator.toml`` (the integrator datasheet, Section 4). On the extracted integrator the same bench reads 0.0533 % at ss and 0.0062 % in the worst of 40 samples (``.ci/run`` on a clean clone of 548754f, the integrator datasheet, Section 5.1), so the settling row is open at ss. Not built yet: the run with the schematic switches in the extracted integrator, which would split the switches' share from the array's.
   * - 4
     - The settle bench drove the integrator out of its swing.
     - With +VREF held and y = 7, each cycle adds 0.53 V, and the outputs clip by the third cycle. The short and long runs then end at the same clipped level and error_pct reads about 0, a pass. The first PH2 also started from floating summing nodes, and the default reltol of ngspice allows about 1 mV against the 0.27 mV that 0.05 % of a step is.
     - High
     - The bench starts from a defined state through 1 TOhm resistors on SUMP and SUMN, takes a half first step and then alternates full-scale steps (-VREF with y = 8, +VREF with y = 7), each judged PH2 with a long twin from the same start. It prints 100 % when a PH2 end leaves VCM ± 0.3 V and runs with reltol 1e-5 and a maximum step whose halving moves error_pct by less than a tenth of the limit.
     - benches/settle.sp starts from VCM through 1 TOhm and initial conditions, takes the half step and the alternating full-scale steps, and holds each judged PH2 into the next one, which makes it its own long twin. ``tests/test_integrator.py::test_cf_halved_fails_the_settling_row``, ``::test_ota_inputs_swapped_fail_the_sign_check`` and ``::test_offset_at_sump_ramps_the_output_by_a1_per_cycle`` run the patched copies, and halving the 400 ps step ceiling moved error_pct by 7.5e-5 % at most (the integrator datasheet, Section 3).
   * - 5
     - The halved-input-pair faults would not fail a row.
     - With the first budget (flicker 20 uV of 33 uV, gain target 63 dB), halving the pair gives about 39 uV of noise and lowers the gain by about 1.8 dB to 61 dB, so neither row fails. A fault left in the pending list blocks each release.
     - High
     - The OTA is sized for minimum current and input capacitance, with about 1.5 dB and 10 % margin at the worst point, and the sizing step predicts the faulted figures and runs the patch on the schematic before layout. A miss that a sound design still leaves is listed with that analysis, and the design is not weakened to catch it.
     - ``python -m drover.sizing --halved-pair`` predicts 62.2 to 61.4 dB at ss. The patch now halves the pair in the schematic and the layout alike; on the extracted OTA it gave 61.56 dB at ss (62.37 dB without it) and 63.08 dB in the worst sample, over the 60 dB row, because the NMOS side sets the gain. The [[fault]] input_pair_halved_gain runs in the sign-off faults check on the rebuilt and re-extracted layout, misses, and is listed pending with that analysis (the OTA datasheet, Section 8). Not built yet: step 4 of the order of work (input_pair_halved_noise with the loop bench, expected to miss by the same kind of analysis).
   * - 6
     - N-side weights were read as sums of fourteen elements.
     - With AC 1 on VREFP and D one-hot at i, N-side unit i sits on VREFN and the other 14 N units on VREFP. The SUMN current is then the sum of the other 14 weights and its spread reads 14 times too small, so an N-side unit 2 % small reads 0.037 % instead of 0.52 %.
     - Medium
     - Each side is measured element by element, and the N-side weights are read with AC 1 on VREFN only.
     - The cap bench behind the caparray_spread, caparray_spread_mc and caparray_systematic rows drives each bottom plate alone with AC 1 and reads the current into the held summing bus of the same side. ``tests/test_weights.py::test_unequal_sides_both_orders`` reads the P and N weights side by side and reports the larger. The fault caparray_unit_shrunk_n (one N-side unit 2 % small) must fail caparray_spread, and read 0.482 % in the first fault run. Not built yet: step 4 of the order of work (the weight part of the loop bench, which inherits the fix, and the dac_unit_shrunk_n fault).
   * - 7
     - The noise figure referred the OTA noise through the wrong gain.
     - The charge kept at the end of PH2 is Cs times the voltage across the units, which refers the OTA noise to the input at unit gain. Reading it across Cf and dividing by Cs/Cf overstates it by (Cs + Cp)/Cs = 1.33, across Cs by 2 and at the outputs by 3.3, enough to fail a sound design. The kT/C hand check covers only PH1 and did not catch it.
     - Medium
     - s1 and s2 are the noise of the differential voltage across the 15 units at the end of each phase, and f is the input-referred flicker of the OTA at the summing node, all at unit gain (the plan, Section 6.3).
     - Not built yet: step 4 of the order of work (a clocked ideal integrator with a known trnoise density that must match the frozen-phase procedure within 1 dB, a case scaled by 2 that must fail, and the held-input trnoise run of the real integrator).
   * - 8
     - The in-situ gain was taken with the OTA open at DC.
     - With SUMP and SUMN held by ideal sources, a mismatch offset of about 0.7 mV times a gain of 1400 puts about 0.9 V on the outputs, and roughly half of the 40 samples saturate. The loop model would then read a large leak and fail sndr_mc on a sound design.
     - Medium
     - The gain is read with the 1 TOhm DC loop closed, and the loop bench fails when the operating point of either output leaves VCM ± 0.3 V.
     - Not built yet: step 4 of the order of work (in-situ gain within 1 dB of the ota bench at the same corner, and a sample with a 1 mV offset).
   * - 9
     - The DAC-spread budget used the wrong statistic.
     - The figure takes the larger side in each of 40 samples, which is the worst of 80 sample standard deviations with 14 degrees of freedom, and its 99th percentile is 1.74 sigma rather than 1.37. With 150 fF units that is 0.093 %, which leaves about 0.06 fF for systematic spread, less than one extra metal3 crossing under a metal4 strap (about 0.067 fF).
     - Medium
     - Units are 10 um square (206 fF from the kit's MIM parameters at tt, about 215 fF extracted), giving 0.081 % random spread at the 99th percentile and a systematic target of 0.03 %. Each element track has the same overlap and crossing count against SUMP and SUMN.
     - ``tests/test_caparray.py::test_tracks_equal_overlap_and_crossings``, ``::test_centroids_coincide``, ``::test_pairs_adjacent`` and ``::test_dummy_ring_complete``. ``tests/test_weights.py::test_shrunk_unit_hand_calculation`` and ``tests/test_extracted_unit.py::test_unit_capacitance_against_kit_parameters``. The faults caparray_unit_shrunk_p and caparray_unit_shrunk_n. The caparray_spread, caparray_spread_mc and caparray_systematic rows, for which the sign-off run of the first caparray gave 0.018 % (tt), 0.016 % (ss) and 0.021 % (ff), and 0.067 % as the worst of 40 mismatch samples. Not built yet: step 4 of the order of work (the dac_spread row on the integrator).
   * - 10
     - The CI budget did not close.
     - 129 bench runs at 30 s are 64.5 core-minutes, dwa_disabled reruns 40 loop samples (20 core-minutes), four faults rebuild and re-extract, and a 200-sample ladder Monte Carlo at 10 s of model loading each is 33 core-minutes. The total came to about 70 to 90 minutes against 60 minutes on 2 cores.
     - Medium
     - Each point has a ceiling (loop 15 s, ota 12 s, settle 40 s) and each bench runs one ngspice session. The ladder deck loads only the resistor models of the kit, the trnoise check uses per-cycle variance over a short run, and dwa_disabled is budgeted on a separate line.
     - CI prints the wall time of each stage. ``.ci/run`` on a clean clone of c9079b0 pinned to two cores took 3006 s, under 55 minutes (install 74, build 108, test 363, sign-off 2461 s, of which spec 1949 and faults 510), and 2461 s on 425e6c5. The budget table is redrawn from it in the integrator datasheet, Section 8. One settle point still takes 58.8 s at ss against its 45 s ceiling (finding L1), and the loop bench and dwa_disabled are not built yet.

2 Second review
---------------

The three cases of the second review are given in the next table. They apply to the plan as first drawn, and their fixes come in with steps 2 and 3 of the order of work.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The feedback wiring of the plan integrates with the wrong sign.
     - With Cf between SUMP and OUTN as the plan draws it, a behavioural clocked integrator (ideal switches and amplifier, Cs 3 pF, Cf 6 pF) gave dV(OUTP - OUTN) = -0.1333 V where the integrator equation (the plan, Section 3.1) gives +0.1333 V. With Cf from SUMP to OUTP and from SUMN to OUTN and the amplifier inputs swapped, it gave +0.1333 V (0.015 % low, the finite-gain error).
     - High
     - Cf and the 1 TOhm bench resistors join SUMP to OUTP and SUMN to OUTN, and the OTA inputs are swapped to keep the feedback negative. The settle bench fails unless each step has the sign and size of the integrator equation.
     - ``tests/test_review_cases.py::test_plan_wiring_integrates_with_the_wrong_sign`` and ``::test_fixed_wiring_follows_the_integrator_equation`` (behavioural ngspice decks). The integrator's schematic has Cf from SUMP to OUTP with SUMP on the OTA input that lowers OUTP (``tests/test_integrator.py::test_cf_joins_each_summing_node_to_its_own_output``), its judged steps read -0.5329 and +0.5329 V against +-0.5333 V from the equation, and the settle bench's sign check fails the patched copy with the OTA inputs swapped (``::test_ota_inputs_swapped_fail_the_sign_check``).
   * - S2
     - No bench took the outputs to the range that the OTA must hold.
     - The settle bench stays within 0.14 V of VCM per side and the gain and noise benches sit at balance, so an OTA whose PMOS cascode or CMFB gives out near the edges of its range at ss passes every row. The first reading of this case took VCM +-0.3 V per side, which a telescopic OTA on 1.62 V cannot hold.
     - High
     - The range held is VCM +-0.2 V per side at ss, three times the loop's first state. The ota bench takes dc_gain_db as the least gain at balance and at VCM +-0.2 V per side, and the settle benches add steps that start and end there and fail when the output common mode at a PH2 end is more than 20 mV from VCM or a PH2 end leaves VCM +-0.25 V.
     - The ota bench's dc_gain_db over the range at every corner and sample on the extracted OTA (62.37 dB at ss, 63.75 dB in the worst sample, ``signoff run signoff/integrator.toml``, the ota_gain and ota_gain_mc rows of ``signoff run``), ``tests/test_ota.py::test_least_gain_is_the_least_of_three`` and ``tests/test_headroom.py::test_ota_keeps_headroom_everywhere``. benches/settle_edges.sp on the integrator's schematic: steps that start and end at VCM +-0.2 V per side read 0.0026 % at worst (ss) against 0.05 % (the integrator datasheet, Section 4). Not built yet: settle_edges on the extracted integrator.
   * - S3
     - A 1 kOhm input path does not sample to 0.01 % in PH1.
     - A 1 kOhm PH1 path into Cs of 3.35 pF leaves 0.090 % after 23.5 ns (RC deck), and 740 Ohm leaves 0.0076 %. With the kit's MIM at ss and high C, Cs is 3.51 pF (234 fF per 10 um unit), and then 1 kOhm leaves 0.124 % and 740 Ohm leaves 0.0118 %. The limit is about 727 Ohm per side at ss, at the worst input voltage.
     - Medium
     - The input transmission gates are sized for 720 Ohm or less over the whole PH1 path at ss, in place of the 1 kOhm of the plan (Section 3.2), tightened to 650 Ohm by R4 below. A settle twin with a longer PH1 is judged against 0.01 %.
     - ``tests/test_review_cases.py::test_one_kilohm_input_path_misses_ph1_sampling`` (RC deck at ss, ideal Cs at 1000, 760 and 740 Ohm against the closed form, and the kit's MIM at 1 kOhm). The input gates are sized at ss for a PH1 path of 526 Ohm at its worst voltage (``tests/test_switch.py``), and settle_edges' long-PH1 twin reads the sampling error under its 2e-5 % resolution at the three corners, while a copy with the input switches' p devices cut to one finger reads 0.0128 % and fails (``tests/test_integrator.py::test_weak_input_switch_fails_the_sampling_row``).

3 Review of the OTA revision
----------------------------

The four findings of the review of the revised OTA plan (telescopic OTA at VCM, range held of VCM +-0.2 V per side, gain taken over that range) are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The in-situ gain cross-check would fail a sound design.
     - The loop bench reads the in-situ gain at balance, while the ota bench printed only the least gain over the range. With the feasibility sizes at ss (77.3 dB at balance, 61.5 dB at the edges) the two differ by 8 to 16 dB, so the 1 dB cross-check fails or gets loosened.
     - Medium
     - The ota bench also prints gain_balance_db, and the cross-check uses it.
     - benches/ota.sp prints gain_balance_db (65.82 dB at tt against 64.23 dB least on the extracted OTA, ``signoff sim signoff/integrator.toml ota``), and ``tests/test_ota.py::test_least_gain_is_the_least_of_three`` checks that dc_gain_db is the least of the three points. Not built yet: step 4 of the order of work (the loop bench's in-situ gain within 1 dB of gain_balance_db at the same corner).
   * - R2
     - The settle bench outgrew its ceiling and the CI budget.
     - Five judged steps with twins of ten phase widths and a long-PH1 twin come to about 2.5 to 3.3 us of simulated time a point. A stand-in with 216 switch transistors and a behavioural OTA took 1.3 s per 100 ns at ss with reltol 1e-5, so 33 to 125 s a point against a 40 s ceiling.
     - Medium
     - The edge sequences and the PH1 twin move to a settle_edges bench run at the three corners only, under own rows, and the twins last three phase widths. The budget counts 3 x 120 s for it.
     - The settle bench holds each judged PH2 into the next phase in one run, and settle_edges runs one twin. One settle point took 38.6 to 42.3 s of ngspice against its 40 s ceiling and one settle_edges point about 55 s against 120 s (the integrator datasheet, Section 7). Not built yet: CI's budget table redrawn on the extracted integrator. The ota bench on the extracted OTA takes 14.6 to 16.7 s a point against its 12 s ceiling; its 573 kit-model instances make each operating point take about 0.9 s, and the bench changes its offsets with alter so the netlist is expanded once a point (the OTA datasheet, Section 7).
   * - R3
     - The differential-difference CMFB loses its gain at the edges.
     - An nfet_01v8_lvt sense pair at ss with a 25 uA tail keeps 15 % of its balance slope at 0.2 V of offset at gm/ID 15, 52 % at gm/ID 10 and 79 % at gm/ID 7, and under 1 % at the 0.44 to 0.5 V that a kick reaches, so the common-mode loop opens while the OTA slews.
     - Medium
     - The sense pairs have split sources, a tail under each device and a 5.9 kOhm poly resistor between the sources, so they run near gm/ID 17 for headroom and keep most of their slope. The own row ota_cm_error holds the common mode to 20 mV at the three corners, and the headroom test runs at the edge points.
     - ``tests/test_ota.py::test_cmfb_keeps_its_slope_at_the_edges`` (77 %, 82 % and 67 % of the balance slope kept at tt, ss and ff, failing under 50 %), ``::test_common_mode_held_on_the_schematic`` and the ota_cm_error row on the extracted OTA (4.12 mV at worst, at ss), and ``tests/test_headroom.py::test_ota_keeps_headroom_everywhere``. The settle benches fail any PH2 end whose output common mode lies more than 20 mV from VCM; on the integrator's schematic the worst was 8.0 mV at ss in settle_edges, and no sample of the settle bench tripped it.
   * - R4
     - The 720 Ohm PH1 path misses 0.01 %, and the PH1 twin could not see it.
     - With delayed edges the input tracks for 23.0 ns, and the extracted unit at ss is about 243 fF, so Cs is about 3.65 pF and 720 Ohm leaves 0.016 %. The twin's step followed a PH2 with y = 7 or 8, so only about half the units swung and it read about 7/16 of the worst case.
     - Medium
     - The PH1 path is at most 650 Ohm per side at ss, and the PH1 twin follows a zero step (-VREF with y = 0) and samples +VREF, so all 15 units swing by 1 V.
     - ``tests/test_switch.py`` holds the PH1 path to 650 Ohm at ss at the worst of 0.4, 0.9 and 1.4 V (526.1 Ohm at 0.9 V; 1 + 2 fingers reads 690.3 Ohm and fails). settle_edges' twin follows a zero step and samples +VREF, and reads under 2e-5 % at the three corners (the own row sampling_error).

4 Findings while building the integrator
----------------------------------------

The findings made while the integrator was being assembled are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The caparray joined the DAC units' top plates and Cf's top plates in one net per side.
     - The top-plate switches (to VCM in PH1, to the summing node in PH2) need the DAC top plates on a node of their own. With the top plates on the summing node, as the caparray drew them, the PH1 switch resets the summing node and the integrator keeps no state: a behavioural clocked integrator with ideal switches and amplifier gave the same output after two cycles as after one (ratio 1.000), where switched top plates gave 2.000.
     - High
     - The caparray has separate top nets, TOPP and TOPN for the DAC units and SUMP and SUMN for the Cf units. Each metal5 row bus is cut where its net changes, and every column keeps one bus of each side a row, so the tracks' crossings stay equal. The TOPP and TOPN buses are joined by metal4 lines in the gaps, one of each side beside every DAC unit, and the cap bench joins each top net to its summing node as PH2 does.
     - ``tests/test_review_cases.py::test_top_plates_on_the_summing_node_lose_the_state`` and ``::test_switched_top_plates_integrate`` (behavioural decks). ``tests/test_caparray.py::test_tracks_equal_overlap_and_crossings``, ``::test_every_column_has_one_bus_of_each_side_a_row``, ``::test_every_dac_unit_has_one_line_of_each_side_beside_it`` and ``::test_met4_links_short_nothing``. The caparray passes DRC and LVS with the new ports, and ``signoff sim signoff/integrator.toml cap`` gave a worse-side spread of 0.032 % at ff and 0.076 % over 40 samples (the caparray datasheet, Section 4). The integrator's layout wires the four top-plate switches between TOPP, TOPN, VCM and the summing nodes, and matches its schematic in LVS (``signoff run signoff/integrator.toml``).
   * - I2
     - The ota bench counted the IBIAS current twice.
     - The bench hangs its 10 uA IBIAS source on VDDA and then added 10 uA to the VDDA current, so supply_ma read 0.721 mA at tt where the OTA draws 0.711 mA with IBIAS once. No row judges it, but the datasheet's supply figures and the integrator's supply cross-check lean on it.
     - Low
     - supply_ma is the VDDA current alone, which holds IBIAS once. The settle benches feed IBIAS from a source of their own and add it.
     - ``tests/test_ota.py::test_supply_counts_ibias_once`` (an operating point with IBIAS on its own source, plus 10 uA, against supply_ma within 0.5 %; the double count was 1.4 % over).

5 Review of the integrator layout plan
--------------------------------------

The review of the revised plan (the simulation netlist, the floorplan rules and the redrawn CI budget) gave five failing cases, L1 to L5. They are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The CI budget did not close on the plan's own figures.
     - The table priced settle at 40 s a point while the merged netlist read 72 s beside other jobs, priced pytest at 3 minutes while it ran 333 s, and left the netlist cross-check's settle runs out. Re-totalled, the job came to about 130 core-minutes, 65 minutes on two cores.
     - High
     - Per-point ceilings measured alone on one core on the merged integrator at ss, a settle bench of about 300 ns, pytest on two workers, the netlist cross-check on a short deck of one step, and the table redrawn from those runs.
     - Partly met. The settle benches run on KLU at reltol 1e-4 with only the probed vectors saved, the settle deck stops at 399 ns, the resistor networks are reduced and the OTA has a merged netlist of its own. Alone on one core at ss a settle point takes 58.8 s against its 45 s ceiling, settle_edges 99.1 s (120 s), ota 1.08 s (7.5 s) and cap 0.49 s (3 s), and pytest 353 s on two workers. ``.ci/run`` on a clean clone of c9079b0 pinned to two cores took 3006 s, and on 5ba95ea, the separated caparray with the benches at abstol 0.1 nA, 2939 s (install 76 s, build 113 s, test 406 s, sign-off 2344 s with spec 1930 s and faults 413 s; the integrator datasheet, Section 8). The same job at the default abstol took 4648 s on 75346e4. The short-deck cross-check is ``tests/test_cross_check.py`` (about 155 s of one pytest worker).
   * - L2
     - Magic's default capacitance threshold hides the systematic weight spread.
     - ext2spice drops every capacitor of 2 fF or less unless told otherwise, and one track crossing is about 0.07 fF, so a track that picks up 1.9 fF beside SUMP would make a true spread of about 0.25 % while the netlist reads only the equal units.
     - High
     - ``ext2spice cthresh 0`` in ``drover.simnet``, and every coupling under 2 fF of signoff's c netlist present in the simulation netlist.
     - ``tests/test_simnet.py::test_small_couplings_all_present`` and ``::test_dropped_coupling_fails`` on the fixture, ``::test_ota_every_net_mapped_and_coupling_kept`` on the OTA, and ``tests/test_integrator_layout.py::test_small_couplings_kept`` on the integrator. ``tests/test_cross_check.py`` holds the capacitance of all 71 ports and labelled nets of the reduced, lumped and full netlists within 1 % of signoff's c netlist (all within 0.0001 % on the separated array), the merged devices' m against the fingers of each model and size, and one full-scale step of ``benches/step.sp`` on the lumped netlist against signoff's netlist (error within 5 %, supply within 0.5 %, step within 0.05 %), with a group cut by one finger and SUMP's capacitors dropped as cases that must fail (the integrator datasheet, Section 6.2). Not built yet: the 30 element weights on the two netlists within 0.005 % (the loop bench), and dac_unit_shrunk.
   * - L3
     - extresist doubles a labelled net's capacitance, or writes no network.
     - Magic adds every coupling of a networked net to its ground capacitance and keeps the lumped capacitance of a labelled net, and without ``extresist all`` a net of a few ohms behind a 140 Ohm switch gets no network.
     - Medium
     - Networks forced on the eight buffered phase lines and the two reference buses only. The generator takes none of Magic's networked capacitors: it spreads the lumped ones over each net's subnodes, so every coupling is counted once, and it refuses a listed net that comes out with no resistor.
     - ``tests/test_simnet.py::test_networked_capacitance_matches_signoff``, ``::test_duplicated_capacitance_fails``, ``::test_networked_net_without_resistor_fails`` and ``::test_capacitance_limit_both_sides`` on the fixture, ``::test_ota_networks_keep_their_capacitance`` on the OTA, and ``tests/test_integrator_layout.py::test_networked_capacitance_within_one_percent`` and ``::test_every_networked_net_has_resistors`` on the integrator. ``tests/test_cross_check.py`` extends the 1 % check to every port and labelled net of all three netlists, with a dropped-capacitance case that must fail.
   * - L4
     - The nets that benches probe had no names in the simulation netlist.
     - The phase lines, topp, topn and the bottom plates are inner nets, named only by labels, and the layout writer made every label a port, which would have given about 70 pins against the schematic's 31.
     - Medium
     - Name-only labels (no port) on topp, topn, bp0 to bp14, bn0 to bn14 and the eight phase lines, and a check that every such name is in the simulation netlist and the ports are the schematic's.
     - ``tests/test_simnet.py::test_name_only_label_is_no_port``, ``::test_missing_name_fails`` and ``::test_extra_port_fails``, and ``tests/test_integrator_layout.py::test_ports_are_the_schematics_in_order``, ``::test_probed_and_networked_names_are_labels_not_ports`` and ``::test_simulation_netlist_keeps_names_and_ports``. ``make sim`` fails on a missing name.
   * - L5
     - Faults on the integrator would be judged on the clean simulation netlist.
     - signoff builds nothing and copies the clean build folder, so a fault that builds with ``make layout`` alone would be judged on the clean netlist.
     - Medium
     - Every fault entry that touches the caparray, the OTA or the integrator builds with ``make layout sim``, ``make sim`` depends on the GDS, and the netlist fails when it is older than the GDS or a device size differs from the schematic.
     - ``tests/test_simnet.py::test_stale_netlist_fails``, ``::test_changed_device_size_fails`` and ``::test_changed_finger_count_fails``, ``tests/test_integrator_layout.py::test_a_netlist_older_than_its_gds_fails``, and the faults check of ``signoff run``: plate_short fails the integrator's and the caparray's LVS, and with the same patch ``make sim`` refuses the netlist (plate_short_simnet), because the shorted unit takes topp into bp7. That fault builds with ``make layout`` alone for that reason.

6 Review of the settling revision
---------------------------------

The review of the revision that followed the first extraction of the whole integrator (the two sides kept apart, the settling study, the settle bench's solver and the redrawn budget) gave five failing cases, S1 to S5 of that review. They are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Raising the tail current either does not raise it or pulls the common mode off VCM.
     - The sizing code keeps the tail at 120 fingers and widens only the other devices, so a higher tail_ua target changes nothing but capacitance. With the tail fingers raised alone, the CMFB replica no longer balances the tail and the output common mode sits about 44 mV low.
     - High
     - Tail and CMFB tail fingers derived from the target current, a test that the tail equals REPLICA times the CMFB tails, and the current rows run again on the resized netlist before a current is chosen.
     - Not needed on this design. With the sides of the caparray apart the worst settling figure after extraction is 0.0191 % at ss (settling_edges; settling 0.0191 %, settling_mc 0.0055 % at worst) in the sign-off run of 690815d, under the 0.025 % above which the current was to be raised, so the tail current was left at 600 uA and no sizing change was made (the OTA datasheet, Section 10). The fix stays the rule for any later change of the current.
   * - S2
     - The settle ceiling could not be reached, so CI ran past 60 minutes.
     - Two levers bring a networked settle point to about 78 s alone at the bench's 449 ns, and at 61 to 70 s a point the settle line alone is 44 to 50 core-minutes.
     - High
     - The budget redrawn from measured points, the resistor networks reduced with a test that the reduction moves no settle figure by a tenth of its target, and the OTA on a merged netlist of its own.
     - The integrator datasheet, Section 8, gives the point times and the CI stages. ``tests/test_integrator_layout.py::test_reduced_networks_settle_as_the_full_ones`` and ``::test_reduced_networks_keep_every_net``, ``tests/test_ota_simnet.py``. The reduced settle point still costs about 1.9 times a lumped one (the simulation-netlist datasheet, Section 5.1). The opening margin was compared once, not in a test: on the separated array at ss the reduced networks give a least margin of 469.1 ps against 468.5 ps on the full networks (242.3 against 241.6 ps to the delayed phase's pin), from ``python -m drover.clocks --integrator build/sim/integrator.spice --corners ss`` and the same on ``integrator_full.spice`` at commit 8257d31.
   * - S3
     - The twin-coupling check counted only same-name pairs.
     - TOPP-SUMN (25 fF) and TOPN-SUMP (11 fF) load the summing nodes in PH2 as SUMP-SUMN does, and SUMP-OUTN with SUMN-OUTP (19 fF) act as a negative Cf, so a check of same-name pairs alone could pass a layout that does not settle faster.
     - Medium to high
     - The check sums the four couplings between {SUMP, TOPP} and {SUMN, TOPN}, OUTP-OUTN and the two cross pairs, and prints each half's ground capacitance.
     - ``drover/twins.py`` with ``tests/test_twins.py``: every row at, just under and just over its limit, both orders of every pair, subnodes, a missing net, a half without capacitors and garbled lines, and the check on the built netlist against signoff's c netlist of the same GDS. The separated array reads 2.52 fF between the halves, 25.49 fF OUTP-OUTN and 0.48 fF SUM-OUT, and the first layout 392.24, 185.95 and 19.16 fF (the integrator datasheet, Section 5.2). The attribution study, with the cross-pair row, is in the integrator datasheet, Section 5.3; that row stopped at its first time point and has no figure (see there).
   * - S4
     - Separating the sides moves a cross term onto the seam, where the cap bench cannot see it.
     - After a split, only the seam units face the other side, and 0.5 fF on three seam elements moves their weights by 0.25 %.
     - Medium
     - A row or column of VSSA dummies on the seam, and the cap bench driving each element as the DAC does.
     - The caparray keeps each side in a 7 by 7 block on either hand of a seam column of VSSA dummies, every DAC unit with units of its own side on all four edges (``tests/test_caparray.py``: centroids of each side, mirror about the seam, own-side neighbours, alike neighbourhoods of each element's two units, no bus across the seam). The cap bench drives each element's P plate up and N plate down by 0.5 V (``benches/cap.sp``); ``tests/test_cap_drive.py`` holds the two drives within 0.005 % on the separated array and reads a planted 1 fF cross term at its size. caparray_spread reads 0.0122 % at worst (ff) and caparray_spread_mc 0.0706 % on that drive (sign-off run of 690815d); on the first, interleaved array the same drive read 0.0615 % at ff, against 0.0322 % with the one-plate drive (the caparray datasheet, Section 4).
   * - S5
     - The looser tolerance was shown only on a twin inside one transient.
     - sample_error_pct compares two separate runs and must resolve 0.001 %, where a node tolerance at reltol 1e-4 is about 90 uV.
     - Medium
     - The tolerance rule (a 200 ps ceiling and reltol 1e-5) applied to every figure of both benches at ss and ff, with reltol 1e-5 kept for any figure where it fails.
     - The integrator datasheet, Section 3.1: every figure of both benches, sample_error_pct included, moved by less than a tenth of its target at ss and ff, so both benches run at reltol 1e-4. The rule was applied again on the separated caparray with abstol 0.1 nA, which the benches took to keep KLU from up to 12 Newton iterations a time point at ff, and held for every figure (same section; decks of the two-core ``.ci/run`` of 75346e4).

7 Review of the simulation-netlist code
---------------------------------------

The review of ``drover/simnet.py`` against the netlists that it wrote for the integrator gave five faults, C1 to C5. They are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A coupling between two networked nets piles up on one node.
     - The share of such a coupling on the second net went to the node with the most room, whose room then grew instead of shrinking, so all of ph2_n's capacitance sat on its root node, where extresist puts 37 %.
     - High
     - A coupling between two networked nets takes its share from both nets' budgets, spread over the nodes of each.
     - ``tests/test_simnet.py::test_coupled_networks_keep_each_nodes_share`` (both orders of the two nets; it fails on the code before the fix). On the networked netlist at ss the fix moved error_pct from 0.053228 % to 0.053291 % (the settle deck of commit 63d7f5d, plain ngspice runs) and the opening margin of PH1 and PH2 from 271.8 and 262.6 ps to 270.8 and 261.0 ps (a clocked transient of the simulation netlist at ss, from the last top-plate switch gate to turn off to the delayed phase's fall at the buffers' pin; measured against the gates in the element columns the margin is longer by the delayed line's own delay, 469.2 against 242.4 ps on the separated array at ss, the integrator datasheet, Section 6.1).
   * - C2
     - A merged device carries its first finger's diffusion areas times m.
     - Summed per net against the finger netlist, bp3's drain area reads 47 % high, and topp and topn differ by about 2 fF of junction capacitance.
     - Medium
     - The merged device takes the mean areas and perimeters of its fingers per terminal net, with a check of the sums per net.
     - ``tests/test_simnet.py::test_magic_merge_takes_the_mean_of_its_fingers``, ``::test_merge_across_networks_sums_unequal_fingers`` (both orders), ``::test_diffusion_limit`` (just inside and past 0.01 %) and ``::test_diffusion_check_cannot_run_on_garbled_devices``, and ``tests/test_integrator_layout.py`` on the lumped, full and reduced netlists. On the build before the fix the check found 138 nets off (bp3 7.04 against 4.793 um2, topp 46.25 and topn 44.8 against 50.6), and none after.
   * - C3
     - The merge across networks depends on the order of the fingers and on straight-line distance.
     - The PH1 switches' gates merge as 9+5+1+1 fingers on topp but 7+8+1 on topn, a skew of 23.7 against 2.6 Ohm that the layout does not have.
     - Medium
     - Merge only fingers whose resistance from the root differs by a stated bound, in position order.
     - Mended. Fingers merge only within a bound in resistance from the root, in order of that resistance, so gates 2.13 kOhm apart along a network no longer merge (``tests/test_simnet.py::test_mirrored_halves_merge_alike``, ``::test_merge_bound_is_no_chain`` and ``::test_reduction_moves_no_terminal_past_the_bound``). A merged device carries the resistance span of its fingers, so neither the reduction nor a second merge chains groups past the bound (``::test_merge_again_keeps_the_bound`` in both orders, ``::test_reduction_keeps_merged_fingers_within_the_bound``). At the 50 Ohm of ``make sim`` every PH1 and PH2 gate line then merges as 1+2+3+3+3+4 fingers on topp and on topn, 594 devices against 586 (``tests/test_integrator_layout.py::test_switch_halves_merge_alike``, no longer a listed miss; the simulation-netlist datasheet, Section 3.3). settle_edges at ss on that netlist read 0.05332 % against 0.0534 % before (``signoff sim ... settle_edges --corner ss``).
   * - C4
     - Failures that pass silently.
     - A missing .res.ext file, or a device subnode missing from the places, merges without a distance limit and spreads the capacitance evenly without a word, and Magic's extraction warnings are never read.
     - Medium
     - A missing file or place fails, every terminal on a networked net lies on its resistor graph, and each extraction warning is accepted by name or fails.
     - ``tests/test_simnet.py::test_extresist_node_file_missing_or_garbled_fails``, ``::test_generator_fails_without_the_res_ext_file``, ``::test_terminal_off_its_network_fails``, ``::test_feedback_read_and_garbled_feedback_fails`` and ``::test_warnings_accepted_by_name_or_refused``, and ``tests/test_integrator_layout.py::test_every_terminal_on_its_network`` and ``::test_magic_warnings_all_accepted``. The one warning accepted by name is a device missing a terminal where the fingers hold a shorted dummy.
   * - C5
     - The capacitance checks against signoff's netlist do not run in make sim.
     - Without SIM_REFERENCE the sim rule skips checks (a) and (b) without saying so.
     - Low
     - The rule says that the checks were skipped and where they run, and a check holds each networked node's capacitance to extresist's share.
     - ``make sim`` prints that checks (a) and (b) were skipped without SIM_REFERENCE and that ``tests/test_integrator_layout.py`` runs them; those tests compared the simulation netlist with itself until this change, because ``signoff extract`` hands back the netlist that ``extracted`` names, and now extract the bare cell. ``tests/test_simnet.py::test_node_share_limit_both_sides``, ``::test_pile_up_on_one_node_fails``, ``::test_node_shares_missing_or_stray_fail`` and ``::test_reduced_netlist_holds_the_reductions_shares``, and ``tests/test_integrator_layout.py::test_full_network_nodes_hold_extresists_share``.

8 Review of the hand-over views and datasheet statements
--------------------------------------------------------

Two findings about the hand-over views and what the datasheets claim, H1 and H2, are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The LEF abstract walled in 15 of 31 pins.
     - Each was a small rectangle inside its layer's obstruction, covered by the layer above.
     - High
     - Pins brought to the cell's edge; ``make lef`` refuses unreachable pins.
     - ``tests/test_lef.py``
   * - H2
     - Datasheets claimed more than was run.
     - ss at -40 C fails sampling and ff at 85 C gain; OTA noise is C-only; the 650 Ohm rule is one-pole.
     - Low
     - Sentences narrowed to what was run.
     - Datasheets: integrator 1, 2, 5.1; OTA 7, 11.
