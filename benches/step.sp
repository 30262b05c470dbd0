integrator one full-scale step against its held twin
* ============================================================================
* step.sp: one full-scale step for the netlist cross-check
* ============================================================================

.param vcm   = 0.9
.param vrefp = 1.4
.param vrefn = 0.4
.param ibias = 10u
.param T     = 50n
.param tr    = 0.1n

* Drive and load are the settle bench's. Cycle 0 takes the half step and
* cycle 1 the full step (-VREF, y = 8), whose PH2 is held into the PH2 of
* cycle 2, so the held end is the step's twin. The inputs and D7 stay put
* from cycle 1 on, so only the phases move while the step settles.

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

* defined start
rfp   sump  outp  1T  noisy=0
rfn   sumn  outn  1T  noisy=0
.ic v(outp)={vcm} v(outn)={vcm} v(sump)={vcm} v(sumn)={vcm}

* next stage
clp   outp  0  0.5p
cln   outn  0  0.5p

* clock: base phases, and the window that holds PH2 of cycle 1
vb1   b1    0  pulse({vdd} 0 {23.5n} {tr} {tr} {T - 23.5n - tr} {T})
vb1d  b1d   0  pulse({vdd} 0 {24.0n} {tr} {tr} {T - 24.0n - tr} {T})
vb2   b2    0  pulse(0 {vdd} {25.0n} {tr} {tr} {23.5n} {T})
vb2d  b2d   0  pulse(0 {vdd} {25.5n} {tr} {tr} {23.5n} {T})
vhw   hw    0  pulse(0 {vdd} {T + 48.0n} {tr} {tr} {T - 22n} {4 * T})
vhwd  hwd   0  pulse(0 {vdd} {T + 48.5n} {tr} {tr} {T - 22n} {4 * T})
bph1  ph1s  0  v = min(v(b1), {vdd} - v(hw))
bph1d ph1ds 0  v = min(v(b1d), {vdd} - v(hw))
bph2  ph2s  0  v = max(v(b2), v(hw))
bph2d ph2ds 0  v = max(v(b2d), v(hwd))
rph1  ph1s  ph1   1
rph1d ph1ds ph1d  1
rph2  ph2s  ph2   1
rph2d ph2ds ph2d  1

* inputs: +VREF/2 in cycle 0, then -VREF
vinp  inp   0  pwl(0 {vcm + 0.25} {T - 20n} {vcm + 0.25} {T - 20n + tr} {vrefn})
vinn  inn   0  pwl(0 {vcm - 0.25} {T - 20n} {vcm - 0.25} {T - 20n + tr} {vrefp})

* DWA bits: y = 7 in cycle 0, y = 8 from cycle 1 on
vd0   d0    0  {vdd}
vd1   d1    0  {vdd}
vd2   d2    0  {vdd}
vd3   d3    0  {vdd}
vd4   d4    0  {vdd}
vd5   d5    0  {vdd}
vd6   d6    0  {vdd}
vd7   d7    0  pwl(0 0 {T + 10n} 0 {T + 10n + tr} {vdd})
vd8   d8    0  0
vd9   d9    0  0
vd10  d10   0  0
vd11  d11   0  0
vd12  d12   0  0
vd13  d13   0  0
vd14  d14   0  0

* The settle bench's reltol, but Sparse 1.3 in place of KLU: on signoff's
* finger netlist KLU took about 20 Newton iterations a time point against
* 3 on the lumped netlist, and Sparse took 2.
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) i(vdda)
tran 10p 149n 0 400p
let vout = v(outp) - v(outn)

* start, normal end and held end of the step of cycle 1. ngspice keeps a
* measured value to seven digits, 0.1 uV of a 0.25 V output, which is 0.5 %
* of the error at tt, so the ends are measured against the held end.
meas tran held find vout at=148.5n
let offset = vout - held
meas tran start find offset at=48.5n
meas tran normal find offset at=98.5n
meas tran twin find offset at=148.5n
let step = twin - start
let error_pct = 100 * abs(normal - twin) / abs(step)

* supply over cycle 1, up to the hold
let ivdd = -i(vdda)
meas tran qvdd integ ivdd from=48n to=98n
let supply_ma = 1000 * (qvdd / 50n + 10u)
print error_pct supply_ma step
.endc
.end
