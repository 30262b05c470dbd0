caparray one-plate drive, the former cap bench kept to compare with the DAC drive
* ============================================================================
* cap_one_plate.sp: element weights, one bottom plate driven at a time
* ============================================================================

.param vcm = 0.9

* device under test
xdut bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 topp topn sump sumn outp outn vssa caparray

* bottom plates, one driven at a time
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

* P side into SUMP
let index = 0
foreach source vbp0 vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbp7 vbp8 vbp9 vbp10 vbp11 vbp12 vbp13 vbp14
  alter $source ac = 1
  ac lin 1 $&fmeas $&fmeas
  let weight = imag(i(vsump)) / (2 * pi * fmeas)
  setplot const
  let wp[index] = ac1.weight
  destroy ac1
  alter $source ac = 0
  let index = index + 1
end

* N side into SUMN
let index = 0
foreach source vbn0 vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbn7 vbn8 vbn9 vbn10 vbn11 vbn12 vbn13 vbn14
  alter $source ac = 1
  ac lin 1 $&fmeas $&fmeas
  let weight = imag(i(vsumn)) / (2 * pi * fmeas)
  setplot const
  let wn[index] = ac1.weight
  destroy ac1
  alter $source ac = 0
  let index = index + 1
end

* weights for the post script
print line wp > weights.txt
print line wn >> weights.txt
.endc
.end
