caparray DAC element weights
* ============================================================================
* cap.sp: DAC element weights of the extracted caparray
* ============================================================================

.param vcm = 0.9

* device under test
xdut bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 topp topn sump sumn outp outn vssa caparray

* bottom plates
vbp0   bp0   0  dc {vcm} ac 0
vbp1   bp1   0  dc {vcm} ac 0
vbp2   bp2   0  dc {vcm} ac 0
vbp3   bp3   0  dc {vcm} ac 0
vbp4   bp4   0  dc {vcm} ac 0
vbp5   bp5   0  dc {vcm} ac 0
vbp6   bp6   0  dc {vcm} ac 0
vbp7   bp7   0  dc {vcm} ac 0
vbp8   bp8   0  dc {vcm} ac 0
vbp9   bp9   0  dc {vcm} ac 0
vbp10  bp10  0  dc {vcm} ac 0
vbp11  bp11  0  dc {vcm} ac 0
vbp12  bp12  0  dc {vcm} ac 0
vbp13  bp13  0  dc {vcm} ac 0
vbp14  bp14  0  dc {vcm} ac 0
vbn0   bn0   0  dc {vcm} ac 0
vbn1   bn1   0  dc {vcm} ac 0
vbn2   bn2   0  dc {vcm} ac 0
vbn3   bn3   0  dc {vcm} ac 0
vbn4   bn4   0  dc {vcm} ac 0
vbn5   bn5   0  dc {vcm} ac 0
vbn6   bn6   0  dc {vcm} ac 0
vbn7   bn7   0  dc {vcm} ac 0
vbn8   bn8   0  dc {vcm} ac 0
vbn9   bn9   0  dc {vcm} ac 0
vbn10  bn10  0  dc {vcm} ac 0
vbn11  bn11  0  dc {vcm} ac 0
vbn12  bn12  0  dc {vcm} ac 0
vbn13  bn13  0  dc {vcm} ac 0
vbn14  bn14  0  dc {vcm} ac 0

* summing buses and feedback plates held; the top-plate buses join the
* summing nodes as the PH2 top-plate switches join them, so a weight counts
* the charge that reaches the summing node either way
vsump  sump  0     dc {vcm}
vsumn  sumn  0     dc {vcm}
vtopp  topp  sump  dc 0
vtopn  topn  sumn  dc 0
voutp  outp  0  dc {vcm}
voutn  outn  0  dc {vcm}
vvssa  vssa  0  dc 0

.control
set width=400
let fmeas = 1e6
let wp = vector(15)
let wn = vector(15)

* Each element is driven as the DAC drives it, BP up and BN down by 0.5 V,
* so a weight loses the coupling of its other plate into its own half.
* Charge is taken per 0.5 V, so a weight reads one unit without that term.
foreach element 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vbp$element ac = 0.5
  alter vbn$element ac = -0.5
  ac lin 1 $&fmeas $&fmeas
  let weightp = imag(i(vsump)) / (2 * pi * fmeas * 0.5)
  let weightn = -imag(i(vsumn)) / (2 * pi * fmeas * 0.5)
  setplot const
  let wp[$element] = ac1.weightp
  let wn[$element] = ac1.weightn
  destroy ac1
  alter vbp$element ac = 0
  alter vbn$element ac = 0
end

* weights for the post script
print line wp > weights.txt
print line wn >> weights.txt
.endc
.end
