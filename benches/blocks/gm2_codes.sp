* booquad gm2 transconductance per q code

.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_cmfb.spice
.include circuits/booquad_gm2_slice.spice
.include circuits/booquad_gm2.spice
.include circuits/wires/booquad_gm2_inside.spice

* supplies, gm2 on its own source
vsupply vdd 0 {vdd}
vcore vddgm2 0 {vdd}
vcm vcm 0 0.9

* bias from the 10 uA reference
iref vdd iref 10u
rref vdd iref 10meg
xbias vdd 0 iref vcm vdd pbias pcas ncas nbias ntail booquad_bias

* tuning voltage at the mid code
* A stand-in for the tuning DAC's law: the pair's source from a replica at the pair's density,
* a threshold replica of the tuning device and 0.13 V of overdrive above it.
xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtsource vtsource 0 1.25u
ivtthreshold vdd vtthreshold 0.2u
xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvtoverdrive vtune vtthreshold 0.13

* input through 1 kohm per side
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsrcp sigp inp 1k
rsrcn sign inn 1k

* q code bits
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0

* block with sense ports tied to its outputs
xgm2 vddgm2 0 inp inn outp outn outp outn vcm q0 q1 q2 pbias pcas ncas nbias ntail vtune booquad_gm2
x_inside inp inn outp outn outp outn 0 booquad_gm2_inside

* 32 pF MIM per output, ammeter in each
vmeterp outp capp 0
vmetern outn capn 0
xloadp capp 0 sky130_fd_pr__cap_mim_m3_1 w=126 l=126
xloadn capn 0 sky130_fd_pr__cap_mim_m3_1 w=126 l=126

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* step through the codes
set previous = 0
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4)
  let s0 = b0*$supply
  let s1 = b1*$supply
  let s2 = b2*$supply
  alter vq0 dc = $&s0
  alter vq1 dc = $&s1
  alter vq2 dc = $&s2
  op
  let cm = (v(outp)+v(outn))/2
  let current = -1e6*i(vcore)
  echo output_cm_code$code = $&cm
  echo supply_ua_code$code = $&current
  ac lin 1 100k 100k
  let gm = 1e6*abs(i(vmeterp)-i(vmetern))/abs(v(inp)-v(inn))
  let phase = 180/pi*cph((i(vmeterp)-i(vmetern))/(v(inp)-v(inn)))
  echo gm2_code$code = $&gm
  echo phase_code$code = $&phase
  if $code > 0
    let step = 100*(gm/$previous - 1)
    echo step_code$code = $&step
  end
  set previous = "$&gm"
end

* code 6 at the pole frequency
alter vq0 dc = 0
alter vq1 dc = $supply
alter vq2 dc = $supply
ac lin 1 1meg 1meg
let gm = 1e6*abs(i(vmeterp)-i(vmetern))/abs(v(inp)-v(inn))
let phase = 180/pi*cph((i(vmeterp)-i(vmetern))/(v(inp)-v(inn)))
echo gm2_code6_1mhz = $&gm
echo phase_code6_1mhz = $&phase
.endc
.end
