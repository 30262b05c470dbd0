integrator zero steps, for the offset ramp
* ============================================================================
* zero_steps.sp: -VREF sampled and y = 0 in every cycle, so each ideal step
* is zero and an input offset alone moves the output
* ============================================================================
* The test writes the model lines, the supply and the netlist include in
* place of the MODELS line.
MODELS

.param vcm = 0.9
.param T   = 50n
.param tr  = 0.1n

xdut vdda vssa inp inn vrefp vrefn vcm ibias ph1 ph1d ph2 ph2d
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 outp outn sump sumn integrator

vdda  vdda  0  {vdd}
vssa  vssa  0  0
vcmr  vcm   0  {vcm}
vrp   vrefp 0  1.4
vrn   vrefn 0  0.4
vbias vbias 0  {vdd}
iref  vbias ibias 10u
vinp  inp   0  0.4
vinn  inn   0  1.4
rfp   sump  outp  1T  noisy=0
rfn   sumn  outn  1T  noisy=0
.ic v(outp)={vcm} v(outn)={vcm} v(sump)={vcm} v(sumn)={vcm}
clp   outp  0  0.5p
cln   outn  0  0.5p
vph1  ph1   0  pulse({vdd} 0 {23.5n} {tr} {tr} {T - 23.5n - tr} {T})
vph1d ph1d  0  pulse({vdd} 0 {24.0n} {tr} {tr} {T - 24.0n - tr} {T})
vph2  ph2   0  pulse(0 {vdd} {25.0n} {tr} {tr} {23.5n} {T})
vph2d ph2d  0  pulse(0 {vdd} {25.5n} {tr} {tr} {23.5n} {T})
vd0   d0  0  0
vd1   d1  0  0
vd2   d2  0  0
vd3   d3  0  0
vd4   d4  0  0
vd5   d5  0  0
vd6   d6  0  0
vd7   d7  0  0
vd8   d8  0  0
vd9   d9  0  0
vd10  d10 0  0
vd11  d11 0  0
vd12  d12 0  0
vd13  d13 0  0
vd14  d14 0  0

* KLU, and only the outputs saved, as in the benches. The tolerance stays
* tight because the ramp is a fraction of a millivolt.
.options reltol=1e-5 klu

.control
set num_threads=1
save v(outp) v(outn)
tran 10p 349n 0 400p
let vout = v(outp) - v(outn)
meas tran e1 find vout at=98.5n
meas tran e6 find vout at=348.5n
let ramp_mv = 1000 * (e6 - e1) / 5
print ramp_mv
.endc
.end
