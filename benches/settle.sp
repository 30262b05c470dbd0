integrator settling of full-scale steps, supply and reference charge
* ============================================================================
* settle.sp: full-scale steps of the integrator against their held twins
* ============================================================================

.param vcm   = 0.9
.param vrefp = 1.4
.param vrefn = 0.4
.param ibias = 10u
.param T     = 50n
.param tr    = 0.1n

* Cycle k samples in PH1 from k T and integrates in PH2 from k T + 25 ns.
* Cycles 1 to 4 are full-scale steps in turn and set the supply figures.
* Cycles 4 and 6 are the judged steps: each PH2 is held into the PH2 of
* the next cycle, whose PH1 is dropped, so it lasts 73.5 ns, more than
* three phase widths. Up to the normal end of the phase the held run is
* the run that a normal phase would be, so each held phase is its own twin.
* The supply window ends 0.5 ns before the first hold begins.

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

* clock: base phases, and the windows that hold PH2 of cycles 4 and 6
vb1   b1    0  pulse({vdd} 0 {23.5n} {tr} {tr} {T - 23.5n - tr} {T})
vb1d  b1d   0  pulse({vdd} 0 {24.0n} {tr} {tr} {T - 24.0n - tr} {T})
vb2   b2    0  pulse(0 {vdd} {25.0n} {tr} {tr} {23.5n} {T})
vb2d  b2d   0  pulse(0 {vdd} {25.5n} {tr} {tr} {23.5n} {T})
vhw   hw    0  pulse(0 {vdd} {4 * T + 48.0n} {tr} {tr} {T - 22n} {2 * T})
vhwd  hwd   0  pulse(0 {vdd} {4 * T + 48.5n} {tr} {tr} {T - 22n} {2 * T})
bph1  ph1s  0  v = min(v(b1), {vdd} - v(hw))
bph1d ph1ds 0  v = min(v(b1d), {vdd} - v(hw))
bph2  ph2s  0  v = max(v(b2), v(hw))
bph2d ph2ds 0  v = max(v(b2d), v(hwd))

* KLU stalls on a B-source that sets a net through min() or max() directly,
* so each phase reaches its pin through 1 Ohm
rph1  ph1s  ph1   1
rph1d ph1ds ph1d  1
rph2  ph2s  ph2   1
rph2d ph2ds ph2d  1

* inputs: +VREF/2 in cycle 0, then -VREF and +VREF in turn, changed in PH2
vinp  inp   0  pwl(0 {vcm + 0.25} {T - 20n} {vcm + 0.25} {T - 20n + tr} {vrefn}
+                  {2 * T - 20n} {vrefn} {2 * T - 20n + tr} {vrefp}
+                  {3 * T - 20n} {vrefp} {3 * T - 20n + tr} {vrefn}
+                  {4 * T - 20n} {vrefn} {4 * T - 20n + tr} {vrefp}
+                  {6 * T - 20n} {vrefp} {6 * T - 20n + tr} {vrefn})
vinn  inn   0  pwl(0 {vcm - 0.25} {T - 20n} {vcm - 0.25} {T - 20n + tr} {vrefp}
+                  {2 * T - 20n} {vrefp} {2 * T - 20n + tr} {vrefn}
+                  {3 * T - 20n} {vrefn} {3 * T - 20n + tr} {vrefp}
+                  {4 * T - 20n} {vrefp} {4 * T - 20n + tr} {vrefn}
+                  {6 * T - 20n} {vrefn} {6 * T - 20n + tr} {vrefp})

* DWA bits: y = 7 (D0 to D6) with +VREF, y = 8 (D7 too) with -VREF
vd0   d0    0  {vdd}
vd1   d1    0  {vdd}
vd2   d2    0  {vdd}
vd3   d3    0  {vdd}
vd4   d4    0  {vdd}
vd5   d5    0  {vdd}
vd6   d6    0  {vdd}
vd7   d7    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd} {2 * T + 10n} {vdd} {2 * T + 10n + tr} 0
+                  {3 * T + 10n} 0 {3 * T + 10n + tr} {vdd} {4 * T + 10n} {vdd} {4 * T + 10n + tr} 0
+                  {6 * T + 10n} 0 {6 * T + 10n + tr} {vdd})
vd8   d8    0  0
vd9   d9    0  0
vd10  d10   0  0
vd11  d11   0  0
vd12  d12   0  0
vd13  d13   0  0
vd14  d14   0  0

* A 400 ps ceiling on the step and reltol 1e-4 with KLU. Halving the ceiling
* and tightening reltol tenfold each moved every figure by less than a tenth
* of its target at ss and ff (the integrator datasheet, Section 3). abstol is
* 0.1 nA, because at the default 1 pA KLU took up to 12 Newton iterations a
* time point on the separated array at ff, and no figure moved with it.
.options reltol=1e-4 klu abstol=1e-10

.control
set num_threads=1
save v(outp) v(outn) i(vdda) i(vrp)
tran 10p 399n 0 400p
let vout = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2

* every PH2 end: normal ends of cycles 0 to 4 and 6, held ends of 4 and 6
let bad = 0
foreach tend 48.5n 98.5n 148.5n 198.5n 248.5n 298.5n 348.5n 398.5n
  meas tran pend find v(outp) at=$tend
  meas tran nend find v(outn) at=$tend
  meas tran cend find vcmo at=$tend
  if abs(pend - 0.9) > 0.25 or abs(nend - 0.9) > 0.25 or abs(cend - 0.9) > 0.02
    let bad = 1
  end
end

* judged steps: start, normal end and held end
meas tran start4 find vout at=198.5n
meas tran end4   find vout at=248.5n
meas tran long4  find vout at=298.5n
meas tran end6   find vout at=348.5n
meas tran long6  find vout at=398.5n
let step4 = long4 - start4
let step6 = long6 - long4
let error4 = 100 * abs(end4 - long4) / abs(step4)
let error6 = 100 * abs(end6 - long6) / abs(step6)

* sign and size against a1 (Vin - (2 y - 15) / 15 VREF), a1 = 0.5
let expect4 = 0.5 * (1 + 1 / 15)
let expect6 = 0.5 * (-1 - 1 / 15)
if step4 / expect4 < 0.9 or step4 / expect4 > 1.1
  let error4 = 100
end
if step6 / expect6 < 0.9 or step6 / expect6 > 1.1
  let error6 = 100
end
let error_pct = error4
if error6 > error4
  let error_pct = error6
end
if bad > 0
  let error_pct = 100
end

* supply and reference charge over the four full-scale cycles 1 to 4
let ivdd = -i(vdda)
meas tran qvdd integ ivdd from=48n to=248n
meas tran qref integ i(vrp) from=48n to=248n
let supply_ma = 1000 * (qvdd / 200n + 10u)
let vref_charge_pc = 1e12 * abs(qref) / 4
print error_pct supply_ma vref_charge_pc step4 step6 error4 error6
.endc
.end
