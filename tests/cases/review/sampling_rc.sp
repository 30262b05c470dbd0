drover-cells review case 3: PH1 input sampling residual
* ============================================================================
* sampling_rc.sp: PH1 input path settling against Cs
* ============================================================================

* kit models, ss corner with high R and C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice

.param cs = 3.35p
.temp  85

VSTEP    in     0  PWL(0 0 1p 1)

* ideal Cs at the plan's high-C value
R1000    in     n1000  1000
C1000    n1000  0      {cs}
R760     in     n760   760
C760     n760   0      {cs}
R740     in     n740   740
C740     n740   0      {cs}

* kit MIM, 15 units of 10 x 10 um
RMIM1000 in     m1000  1000
XMIM1000 m1000  0      sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=15
RMIM740  in     m740   740
XMIM740  m740   0      sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=15

* The residual is near 1e-4 of the step, so the default reltol of 1e-3 would swamp it.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
tran 1p 23.5n 0 5p
meas tran v1000    find v(n1000) at=23.5n
meas tran v760     find v(n760)  at=23.5n
meas tran v740     find v(n740)  at=23.5n
meas tran vmim1000 find v(m1000) at=23.5n
meas tran vmim740  find v(m740)  at=23.5n
let residual_1000_pct     = 100 * (1 - v1000)
let residual_760_pct      = 100 * (1 - v760)
let residual_740_pct      = 100 * (1 - v740)
let residual_mim_1000_pct = 100 * (1 - vmim1000)
let residual_mim_740_pct  = 100 * (1 - vmim740)
let cmim_pf               = 1e12 * 23.5e-9 / (1000 * ln(1 / (1 - vmim1000)))
print residual_1000_pct residual_760_pct residual_740_pct
print residual_mim_1000_pct residual_mim_740_pct cmim_pf
.endc

.end
