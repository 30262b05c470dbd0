integrator steps at the edges of the range held, and the PH1 sampling error
* ============================================================================
* settle_edges.sp: steps from and to VCM +-0.2 V per side, long-PH1 twin
* ============================================================================

.param vcm   = 0.9
.param vrefp = 1.4
.param vrefn = 0.4
.param ibias = 10u
.param T     = 50n
.param tr    = 0.1n

* Cycle k samples in PH1 from k T and integrates in PH2 from k T + 25 ns.
*   0   -VREF, y = 0: a zero step whose PH2 puts every P unit on VREFN
*   1   +VREF, y = 11: every unit's bottom plate swings by 1 V in PH1
*   2   Vin 0.2 V, y = 7: to VCM +0.2 V per side
*   3   -VREF, y = 8: judged, starts at the upper edge (held into 4)
*   5   +VREF, y = 7: judged, ends at the upper edge (held into 6)
*   7   Vin -0.6 V, y = 15: to VCM -0.2 V per side
*   8   +VREF, y = 7: judged, starts at the lower edge (held into 9)
*   10  -VREF, y = 8: judged, ends at the lower edge (held into 11)
* A held PH2 lasts into the next cycle's PH2, 73.5 ns, and up to its normal
* end it is the run that a normal phase would be. The twin (twin = 1) holds
* the PH1 of cycle 1 into that of cycle 2 instead, drops the PH2 between,
* keeps the inputs of cycle 1 and stops after the PH2 of cycle 2.
.param twin  = 0
.param later = {twin > 0 ? 1 : 0}

* device under test, SUMP lowers OUTP
xdut vdda vssa inp inn vrefp vrefn vcm ibias ph1 ph1d ph2 ph2d
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 outp outn sump sumn integrator

* supplies, references through 10 Ohm, bias from its own source
vdda  vdda  0  {vdd}
vssa  vssa  0  0
vcmr  vcm   0  {vcm}
vrp   vrp   0  {vrefp}
vrn   vrn   0  {vrefn}
rrp   vrp   vrefp  10
rrn   vrn   vrefn  10
vbias vbias 0  {vdd}
iref  vbias ibias  {ibias}

* defined start: the summing nodes see the outputs through 1 TOhm, and the
* starting point holds them and the outputs at VCM. At 85 C the junction
* leakage of the off PH2 switches outweighs 1 TOhm, and an operating point
* on the resistors alone put SUMP at 0.17 V and both outputs at VDDA.
rfp   sump  outp  1T  noisy=0
rfn   sumn  outn  1T  noisy=0
.ic v(outp)={vcm} v(outn)={vcm} v(sump)={vcm} v(sumn)={vcm}

* next stage
clp   outp  0  0.5p
cln   outn  0  0.5p

* clock: base phases, PH2 windows of the judged cycles, PH1 window of the twin
vb1   b1    0  pulse({vdd} 0 {23.5n} {tr} {tr} {T - 23.5n - tr} {T})
vb1d  b1d   0  pulse({vdd} 0 {24.0n} {tr} {tr} {T - 24.0n - tr} {T})
vb2   b2    0  pulse(0 {vdd} {25.0n} {tr} {tr} {23.5n} {T})
vb2d  b2d   0  pulse(0 {vdd} {25.5n} {tr} {tr} {23.5n} {T})
vhw   hw    0  pwl(0 0 {3 * T + 48.0n} 0 {3 * T + 48.0n + tr} {vdd} {4 * T + 26n} {vdd} {4 * T + 26n + tr} 0
+                  {5 * T + 48.0n} 0 {5 * T + 48.0n + tr} {vdd} {6 * T + 26n} {vdd} {6 * T + 26n + tr} 0
+                  {8 * T + 48.0n} 0 {8 * T + 48.0n + tr} {vdd} {9 * T + 26n} {vdd} {9 * T + 26n + tr} 0
+                  {10 * T + 48.0n} 0 {10 * T + 48.0n + tr} {vdd} {11 * T + 26n} {vdd} {11 * T + 26n + tr} 0)
vhwd  hwd   0  pwl(0 0 {3 * T + 48.5n} 0 {3 * T + 48.5n + tr} {vdd} {4 * T + 26.5n} {vdd} {4 * T + 26.5n + tr} 0
+                  {5 * T + 48.5n} 0 {5 * T + 48.5n + tr} {vdd} {6 * T + 26.5n} {vdd} {6 * T + 26.5n + tr} 0
+                  {8 * T + 48.5n} 0 {8 * T + 48.5n + tr} {vdd} {9 * T + 26.5n} {vdd} {9 * T + 26.5n + tr} 0
+                  {10 * T + 48.5n} 0 {10 * T + 48.5n + tr} {vdd} {11 * T + 26.5n} {vdd} {11 * T + 26.5n + tr} 0)
vtw   tw    0  pulse(0 {vdd} {twin > 0 ? T + 23.0n : 1} {tr} {tr} {T - 22n} 1)
vtwd  twd   0  pulse(0 {vdd} {twin > 0 ? T + 23.5n : 1} {tr} {tr} {T - 22n} 1)
bph1  ph1s  0  v = max(min(v(b1), {vdd} - v(hw)), v(tw))
bph1d ph1ds 0  v = max(min(v(b1d), {vdd} - v(hw)), v(twd))
bph2  ph2s  0  v = min(max(v(b2), v(hw)), {vdd} - v(tw))
bph2d ph2ds 0  v = min(max(v(b2d), v(hwd)), {vdd} - v(tw))

* each phase through 1 Ohm, for KLU, as in settle.sp
rph1  ph1s  ph1   1
rph1d ph1ds ph1d  1
rph2  ph2s  ph2   1
rph2d ph2ds ph2d  1

* inputs, changed in the PH2 before their cycle; the twin keeps cycle 1's
vinp  inp   0  pwl(0 {vrefn} {T - 20n} {vrefn} {T - 20n + tr} {vrefp}
+                  {later + 2 * T - 20n} {vrefp} {later + 2 * T - 20n + tr} {vcm + 0.1}
+                  {later + 3 * T - 20n} {vcm + 0.1} {later + 3 * T - 20n + tr} {vrefn}
+                  {later + 5 * T - 20n} {vrefn} {later + 5 * T - 20n + tr} {vrefp}
+                  {later + 7 * T - 20n} {vrefp} {later + 7 * T - 20n + tr} {vcm - 0.3}
+                  {later + 8 * T - 20n} {vcm - 0.3} {later + 8 * T - 20n + tr} {vrefp}
+                  {later + 10 * T - 20n} {vrefp} {later + 10 * T - 20n + tr} {vrefn})
vinn  inn   0  pwl(0 {vrefp} {T - 20n} {vrefp} {T - 20n + tr} {vrefn}
+                  {later + 2 * T - 20n} {vrefn} {later + 2 * T - 20n + tr} {vcm - 0.1}
+                  {later + 3 * T - 20n} {vcm - 0.1} {later + 3 * T - 20n + tr} {vrefp}
+                  {later + 5 * T - 20n} {vrefp} {later + 5 * T - 20n + tr} {vrefn}
+                  {later + 7 * T - 20n} {vrefn} {later + 7 * T - 20n + tr} {vcm + 0.3}
+                  {later + 8 * T - 20n} {vcm + 0.3} {later + 8 * T - 20n + tr} {vrefn}
+                  {later + 10 * T - 20n} {vrefn} {later + 10 * T - 20n + tr} {vrefp})

* DWA bits, changed in the PH1 of their cycle: y = 0, 11, 7, 8, 7, 15, 7, 8
vd0   d0    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd})
vd1   d1    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd})
vd2   d2    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd})
vd3   d3    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd})
vd4   d4    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd})
vd5   d5    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd})
vd6   d6    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd})
vd7   d7    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd}
+                  {later + 2 * T + 10n} {vdd} {later + 2 * T + 10n + tr} 0
+                  {later + 3 * T + 10n} 0 {later + 3 * T + 10n + tr} {vdd}
+                  {later + 5 * T + 10n} {vdd} {later + 5 * T + 10n + tr} 0
+                  {later + 7 * T + 10n} 0 {later + 7 * T + 10n + tr} {vdd}
+                  {later + 8 * T + 10n} {vdd} {later + 8 * T + 10n + tr} 0
+                  {later + 10 * T + 10n} 0 {later + 10 * T + 10n + tr} {vdd})
vd8   d8    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd} {later + 2 * T + 10n} {vdd} {later + 2 * T + 10n + tr} 0
+                  {later + 7 * T + 10n} 0 {later + 7 * T + 10n + tr} {vdd} {later + 8 * T + 10n} {vdd}
+                  {later + 8 * T + 10n + tr} 0)
vd9   d9    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd} {later + 2 * T + 10n} {vdd} {later + 2 * T + 10n + tr} 0
+                  {later + 7 * T + 10n} 0 {later + 7 * T + 10n + tr} {vdd} {later + 8 * T + 10n} {vdd}
+                  {later + 8 * T + 10n + tr} 0)
vd10  d10   0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd} {later + 2 * T + 10n} {vdd} {later + 2 * T + 10n + tr} 0
+                  {later + 7 * T + 10n} 0 {later + 7 * T + 10n + tr} {vdd} {later + 8 * T + 10n} {vdd}
+                  {later + 8 * T + 10n + tr} 0)
vd11  d11   0  pwl(0 0 {later + 7 * T + 10n} 0 {later + 7 * T + 10n + tr} {vdd} {later + 8 * T + 10n} {vdd}
+                  {later + 8 * T + 10n + tr} 0)
vd12  d12   0  pwl(0 0 {later + 7 * T + 10n} 0 {later + 7 * T + 10n + tr} {vdd} {later + 8 * T + 10n} {vdd}
+                  {later + 8 * T + 10n + tr} 0)
vd13  d13   0  pwl(0 0 {later + 7 * T + 10n} 0 {later + 7 * T + 10n + tr} {vdd} {later + 8 * T + 10n} {vdd}
+                  {later + 8 * T + 10n + tr} 0)
vd14  d14   0  pwl(0 0 {later + 7 * T + 10n} 0 {later + 7 * T + 10n + tr} {vdd} {later + 8 * T + 10n} {vdd}
+                  {later + 8 * T + 10n + tr} 0)

* the ceiling on the step, the tolerances and solver are settle.sp's
.options reltol=1e-4 klu abstol=1e-10

.control
set num_threads=1
save v(outp) v(outn)
tran 10p 599n 0 400p
let vout = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2

* every PH2 end: range and common mode
let bad = 0
let cm_worst = 0
foreach tend 48.5n 98.5n 148.5n 198.5n 248.5n 298.5n 348.5n 398.5n 448.5n 498.5n 548.5n 598.5n
  meas tran pend find v(outp) at=$tend
  meas tran nend find v(outn) at=$tend
  meas tran cend find vcmo at=$tend
  if abs(pend - 0.9) > 0.25 or abs(nend - 0.9) > 0.25
    let bad = 1
  end
  if abs(cend - 0.9) > cm_worst
    let cm_worst = abs(cend - 0.9)
  end
end
if cm_worst > 0.02
  let bad = 1
end

* judged steps: start, normal end, held end, and the expected step
meas tran v0     find vout at=48.5n
meas tran v1     find vout at=98.5n
meas tran v2     find vout at=148.5n
meas tran end3   find vout at=198.5n
meas tran long3  find vout at=248.5n
meas tran end5   find vout at=298.5n
meas tran long5  find vout at=348.5n
meas tran v7     find vout at=398.5n
meas tran end8   find vout at=448.5n
meas tran long8  find vout at=498.5n
meas tran end10  find vout at=548.5n
meas tran long10 find vout at=598.5n
let starts = vector(4)
let ends   = vector(4)
let longs  = vector(4)
let expect = vector(4)
let starts[0] = v2
let ends[0]   = end3
let longs[0]  = long3
let expect[0] = 0.5 * (-1 - 1 / 15)
let starts[1] = long3
let ends[1]   = end5
let longs[1]  = long5
let expect[1] = 0.5 * (1 + 1 / 15)
let starts[2] = v7
let ends[2]   = end8
let longs[2]  = long8
let expect[2] = 0.5 * (1 + 1 / 15)
let starts[3] = long8
let ends[3]   = end10
let longs[3]  = long10
let expect[3] = 0.5 * (-1 - 1 / 15)
let edge_error = vector(4)
let k = 0
while k < 4
  let step = longs[k] - starts[k]
  let edge_error[k] = 100 * abs(ends[k] - longs[k]) / abs(step)
  if step / expect[k] < 0.9 or step / expect[k] > 1.1
    let edge_error[k] = 100
  end
  let k = k + 1
end
let edge_error_pct = vecmax(edge_error)
if bad > 0
  let edge_error_pct = 100
end
* Values cross to the next plot as text of six digits, so v1 is carried as
* that text and the remainder it leaves: a measure keeps seven digits,
* 0.1 uV here, a five-hundredth of the sampling limit.
set edge_error_pct = "$&edge_error_pct"
set cm_error_mv = "$&cm_worst"
let sample_step = v1 - v0
set step1 = "$&v1"
let rest = v1 - $step1
set step1_rest = "$&rest"
set sample_step = "$&sample_step"

* ---------------------------------------------------------------------------
* twin with the long PH1 of cycle 1, whose step lands in the PH2 of cycle 2
* ---------------------------------------------------------------------------
alterparam twin = 1
reset
save v(outp) v(outn)
tran 10p 149n 0 400p
let vout = v(outp) - v(outn)
meas tran vtwin find vout at=148.5n
let change = ($step1 - vtwin) + $step1_rest
set change = "$&change"

setplot const
let edge_error_pct = $edge_error_pct
let cm_error_mv = 1000 * $cm_error_mv
let sample_step = $sample_step

* the charge of the 1 V swing, sampled onto Cs, is a1 x 1 V at the output
let sample_error_pct = 100 * abs($change) / 0.5
if sample_step / (0.5 * (1 - 7 / 15)) < 0.9 or sample_step / (0.5 * (1 - 7 / 15)) > 1.1
  let sample_error_pct = 100
end
print edge_error_pct sample_error_pct cm_error_mv sample_step
.endc
.end
