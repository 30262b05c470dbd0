ota open-loop gain over the range held, with the integrator's PH2 load
* ============================================================================
* ota.sp: OTA gain, bandwidth, common mode and noise
* ============================================================================

* PH2 load per side: Cf (Cs + Cp) / (Cf + Cs + Cp) + Cnext, with the
* extracted unit at tt (214.98 fF): Cs = 15 units = 3.225 pF, Cf = 30 units
* = 6.449 pF, Cp = 1.2 pF (pair, top-plate switches, summing wiring) and
* Cnext = 0.5 pF. The feedback factor Cf / (Cf + Cs + Cp) = 0.593 and VCM
* = 0.9 V are written out in the control section, which cannot read .param.
.param vcm    = 0.9
.param cload  = 3.124p
.param offset = 0
.param ibias  = 10u

* device under test, SUMP lowers OUTP
xdut sump sumn outp outn vcm ibias vdda vssa ota

* supplies
vdda  vdda  0  {vdd}
vssa  vssa  0  0
vcmr  vcm   0  {vcm}
iref  vdda  ibias  {ibias}

* DC loop: the offset sources put OUTP and OUTN at VCM +-offset while the
* inputs stay at VCM; the inductors open the loop above a few mHz
lfbp  outp  fbp   1G
lfbn  outn  fbn   1G
vofp  fbp   sump  dc {offset}
vofn  fbn   sumn  dc {-offset}

* balanced drive through 1 F
vin   in    0     dc 0 ac 1
edp   inp   0     in 0 0.5
edn   inn   0     in 0 -0.5
cinp  inp   sump  1
cinn  inn   sumn  1

* load
clp   outp  0  {cload}
cln   outn  0  {cload}

.control
set num_threads=1

* Results leave each analysis's plot as variables ($&vector), because a
* later let writes into the next analysis's plot. The offsets change by
* alter, not alterparam: reset re-parses the deck, which takes about 9 s
* with the extracted OTA's 700 kit-model instances.

* ---------------------------------------------------------------------------
* outputs at VCM + 0.2 V on OUTP and VCM - 0.2 V on OUTN, then reversed
* ---------------------------------------------------------------------------
alter vofp dc = 0.2
alter vofn dc = -0.2
op
let cm = abs((v(outp) + v(outn)) / 2 - 0.9)
set cm_plus = "$&cm"
ac dec 10 5 20
let a_db = db(v(outp) - v(outn))
meas ac gain_plus_db find a_db at=10
set gain_plus = "$&gain_plus_db"

alter vofp dc = -0.2
alter vofn dc = 0.2
op
let cm = abs((v(outp) + v(outn)) / 2 - 0.9)
set cm_minus = "$&cm"
ac dec 10 5 20
let a_db = db(v(outp) - v(outn))
meas ac gain_minus_db find a_db at=10
set gain_minus = "$&gain_minus_db"

* ---------------------------------------------------------------------------
* balance: gain, bandwidth, phase margin at beta, supply, noise
* ---------------------------------------------------------------------------
alter vofp dc = 0
alter vofn dc = 0
op
let cm = abs((v(outp) + v(outn)) / 2 - 0.9)
set cm_zero = "$&cm"
* the IBIAS source hangs on vdda, so its 10 uA is already in i(vdda)
let supply = -i(vdda)
set supply = "$&supply"
ac dec 20 10 2G
let a_db = db(v(outp) - v(outn))
let a_phase = 180 * cph(-(v(outp) - v(outn))) / pi
meas ac gain_balance_db find a_db at=10
meas ac ugb_hz when a_db=0
let loop_db = a_db + 20 * log10(0.593)
meas ac loop_phase_deg find a_phase when loop_db=0
set gain_balance = "$&gain_balance_db"
set ugb = "$&ugb_hz"
set loop_phase = "$&loop_phase_deg"

noise v(outp,outn) vin dec 20 610 625k
let inband = inoise_total
set inband = "$&inband"
noise v(outp,outn) vin lin 3 19.5meg 20.5meg
setplot previous
let thermal = inoise_spectrum[1]
set thermal = "$&thermal"

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
setplot const
let dc_gain_db = min(min($gain_plus, $gain_minus), $gain_balance)
let gain_balance_db = $gain_balance
let gain_plus_db = $gain_plus
let gain_minus_db = $gain_minus
let cm_error_mv = 1000 * max(max($cm_plus, $cm_minus), $cm_zero)
let ugb_mhz = $ugb / 1e6
let phase_margin_deg = 180 + $loop_phase
let supply_ma = $supply * 1000
let noise_inband_uv = $inband * 1e6
let noise_thermal_nv = $thermal * 1e9
let noise_flicker_uv = 1e6 * sqrt(max($inband^2 - $thermal^2 * (625e3 - 610), 0))
print dc_gain_db gain_balance_db gain_plus_db gain_minus_db ugb_mhz phase_margin_deg
print cm_error_mv supply_ma noise_inband_uv noise_thermal_nv noise_flicker_uv
.endc
.end
