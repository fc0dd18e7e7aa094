* gm cell transconductance over the tuning codes
.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_ota.spice
.include circuits/booquad_cmfb.spice
.include circuits/booquad_gmcell.spice
.include circuits/wires/booquad_gmcell_inside.spice
.include circuits/wires/booquad_gmcell_between.spice

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm 0 0.9
xbias vdd 0 iref vcm vdd pbias pcas ncas nbias ntail booquad_bias

* tuning voltage
* A stand-in for the tuning DAC's law: the pair's source from a replica at the pair's density,
* a threshold replica of the tuning device and the code's overdrive above it.
xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtsource vtsource 0 1.25u
ivtthreshold vdd vtthreshold 0.2u
xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvtoverdrive vtune vtthreshold 0.13

* differential drive through 1 kohm per side
vinp drivep vcm dc 0 ac 0.5
vinn driven vcm dc 0 ac -0.5
rinp drivep inp 1k
rinn driven inn 1k

* cell with its outputs held at 0.9 V
xcell vdd 0 inp inn outp outn outp outn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
xcell_inside inp inn outp outn outp outn vcm 0 booquad_gmcell_inside
xcell_between inp inn outp outn outp outn vcm 0 booquad_gmcell_between
vholdp outp vcm 0
vholdn outn vcm 0

.control
set num_threads=1
setplot const
let codes = 128
let gm = vector(codes)
let unit = 0.13 / 128

* sweep the codes
* Code = 32 e + m sets Vov = unit * 2^e * (32 + m), so adjacent codes stay within 2:1 in Vov.
let code = 0
while code < codes
  let octave = floor(code / 32)
  let overdrive = unit * 2^octave * (32 + code - 32 * octave)
  alter vvtoverdrive dc = $&overdrive
  ac lin 1 100k 100k
  let gm_code = 1e6 * abs(i(vholdn) - i(vholdp)) / abs(v(inp) - v(inn))
  let const.gm[const.code] = gm_code
  destroy ac1
  setplot const
  let code = code + 1
end

* report the codes of each octave
foreach point 0 32 64 96 127
  let value = gm[$point]
  echo gm_code{$point}_us = $&value
end

* find the largest and smallest step
let step = 100 * (gm[1] / gm[0] - 1)
let largest = step
let smallest = step
let largest_code = 1
let smallest_code = 1
let code = 2
while code < codes
  let step = 100 * (gm[code] / gm[code - 1] - 1)
  if step > largest
    let largest = step
    let largest_code = code
  end
  if step < smallest
    let smallest = step
    let smallest_code = code
  end
  let code = code + 1
end
let ratio = largest / smallest
echo step_largest_pct = $&largest
echo step_largest_code = $&largest_code
echo step_smallest_pct = $&smallest
echo step_smallest_code = $&smallest_code
echo step_ratio = $&ratio
.endc
.end
