drover-cells review case: two cycles with the top plates on the summing node
* ============================================================================
* topplate_shared.sp: two clocked cycles, top plates on the summing node
* ============================================================================

.param vdda     = 1.8
.param vcm      = 0.9
.param vin      = 0.2
.param vrefp    = 1.4
.param vrefn    = 0.4
.param cu       = 0.2p
.param cf       = 6p
.param asserted = 7
.param gain     = 1e4
.param a1       = {15*cu/cf}
.param dac      = {(2*asserted-15)/15*(vrefp-vrefn)}

.model swm sw vt=0.9 vh=0 ron=100 roff=1e12

* references and input
VVCM     vcm      0  {vcm}
VVREFP   vrefp    0  {vrefp}
VVREFN   vrefn    0  {vrefn}
VINP     inp      0  {vcm+vin/2}
VINN     inn      0  {vcm-vin/2}
VEXPECT  expected 0  {a1*(vin-dac)}

* two cycles of 50 ns, PH1 already high at the operating point
VPH1     ph1      0  PWL(0 {vdda} 23.5n {vdda} 23.6n 0 50n 0 50.1n {vdda} 73.5n {vdda} 73.6n 0)
VPH1D    ph1d     0  PWL(0 {vdda} 24.0n {vdda} 24.1n 0 50n 0 50.1n {vdda} 74.0n {vdda} 74.1n 0)
VPH2     ph2      0  PWL(0 0 25.0n 0 25.1n {vdda} 48.5n {vdda} 48.6n 0 75.0n 0 75.1n {vdda} 98.5n {vdda} 98.6n 0)
VPH2D    ph2d     0  PWL(0 0 25.5n 0 25.6n {vdda} 49.0n {vdda} 49.1n 0 75.5n 0 75.6n {vdda} 99.0n {vdda} 99.1n 0)

* P side, asserted units to VREFP
CPA      tp   bpa    {asserted*cu}
CPB      tp   bpb    {(15-asserted)*cu}
SPA1     bpa  inp    ph1d 0 swm
SPB1     bpb  inp    ph1d 0 swm
SPA2     bpa  vrefp  ph2d 0 swm
SPB2     bpb  vrefn  ph2d 0 swm
SPT1     tp   vcm    ph1  0 swm
RPT2     tp   sump   1m

* N side, asserted units to VREFN
CNA      tn   bna    {asserted*cu}
CNB      tn   bnb    {(15-asserted)*cu}
SNA1     bna  inn    ph1d 0 swm
SNB1     bnb  inn    ph1d 0 swm
SNA2     bna  vrefn  ph2d 0 swm
SNB2     bnb  vrefp  ph2d 0 swm
SNT1     tn   vcm    ph1  0 swm
RNT2     tn   sumn   1m

* OTA inputs swapped, SUMP drives OUTP down
EOUTP    outp vcm    sumn sump {gain/2}
EOUTN    outn vcm    sump sumn {gain/2}

* feedback on the same side
CFP      sump outp   {cf}
RFP      sump outp   1T
CFN      sumn outn   {cf}
RFN      sumn outn   1T

.control
set num_threads=1
tran 10p 100n
let vout = v(outp) - v(outn)
meas tran vout_start find vout at=24.9n
meas tran vout_first find vout at=48.4n
meas tran vout_second find vout at=98.4n
meas tran expect find v(expected) at=48.4n
let first    = vout_first - vout_start
let second   = vout_second - vout_start
let expected = expect
let ratio    = second / first
print first second expected ratio
.endc

.end
