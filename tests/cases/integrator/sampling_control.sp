* ============================================================================
* sampling_control.sp: settle_edges control block cut to the sampling row
* ============================================================================
* The test puts this in place of the control block of benches/settle_edges.sp.
* Every line but the print is one of the bench's, so the figure is the
* bench's sample_error_pct; the edge steps after cycle 2 are not run.
.control
set num_threads=1
save v(outp) v(outn)
tran 10p 149n 0 400p
let vout = v(outp) - v(outn)
meas tran v0     find vout at=48.5n
meas tran v1     find vout at=98.5n
let sample_step = v1 - v0
set step1 = "$&v1"
let rest = v1 - $step1
set step1_rest = "$&rest"
set sample_step = "$&sample_step"

alterparam twin = 1
reset
save v(outp) v(outn)
tran 10p 149n 0 400p
let vout = v(outp) - v(outn)
meas tran vtwin find vout at=148.5n
let change = ($step1 - vtwin) + $step1_rest
set change = "$&change"

setplot const
let sample_step = $sample_step
let sample_error_pct = 100 * abs($change) / 0.5
if sample_step / (0.5 * (1 - 7 / 15)) < 0.9 or sample_step / (0.5 * (1 - 7 / 15)) > 1.1
  let sample_error_pct = 100
end
print sample_error_pct sample_step
.endc
.end
