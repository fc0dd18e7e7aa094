* booquad gm2 common-mode loop at its share of node 1

* supply, reference current and common-mode reference
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.5
iref_source vdd iref dc 10u
rref_source vdd iref 100Meg
vcm_source vcm_ideal 0 dc 0.9
rcm vcm_ideal vcm 1k
xbias vdd 0 iref vcm vdd pbias pcas ncas nbias ntail booquad_bias

* tuning voltage at the mid code through 100 kohm
* A stand-in for the tuning DAC's law: the pair's source from a replica at the pair's density,
* a threshold replica of the tuning device and 0.13 V of overdrive above it.
xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtsource vtsource 0 1.25u
ivtthreshold vdd vtthreshold 0.2u
xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvtoverdrive vtlevel vtthreshold 0.13
rvtune vtlevel vtune 100k

* inputs at 0.9 V through 1 kohm per side
vin in 0 dc 0.9
rin_p in inp 1k
rin_n in inn 1k

* q code 0 first: each source drops the whole supply
vcode0 vdd q_code0 dc {vdd}
vcode1 vdd q_code1 dc {vdd}
vcode2 vdd q_code2 dc {vdd}

* cell with its sense ties through the probe pair
xcell vdd 0 inp inn outp outn sensep sensen vcm q_code0 q_code1 q_code2 pbias pcas ncas nbias ntail
+ vtune booquad_gm2

* common-mode Tian probe, equal on both sides
vprobep sensep outp dc 0 ac 1
vproben sensen outn dc 0 ac 1
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* one third of node 1's code-0 load per output
* node1_cm_load (benches/blocks) reads 1.633 pF per side at tt beside the outputs of gm1, gm2
* and gm4, which share it: the array at code 0, gm3's input, the trim followers and the routes.
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=16.35 l=16.35
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=16.35 l=16.35

.control
set num_threads=1

* inject voltage at q code 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
ac dec 25 1e4 2e9
let vx = (v(outp) + v(outn)) / 2
let vy = (v(sensep) + v(sensen)) / 2
let ratio_v = -vx / vy

* inject current
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 25 1e4 2e9
let probe = i(vprobep) + i(vproben)
let ix = 2 + probe
let iy = -probe

* combine both injections
let ratio_i = ix / iy
let loop = (ac1.ratio_v * ratio_i - 1) / (ac1.ratio_v + ratio_i + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_real = real(loop)

* refuse a loop that starts below one or with the wrong sign
meas ac low_gain find loop_mag at=1e4
meas ac low_real find loop_real at=1e4
if low_gain <= 1
  echo error: common-mode loop gain $&low_gain at 10 kHz and q code 0 is not above 1
  quit 1
end
if low_real <= 0
  echo error: common-mode loop gain is not positive at 10 kHz and q code 0
  quit 1
end

* read the crossover
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossing_deg find loop_deg at=crossover_hz
let margin = 180 + crossing_deg
let crossover_mhz = crossover_hz / 1e6
let low_gain_db = 20 * log10(low_gain)
echo code0_phase_margin_deg = $&margin
echo code0_crossover_mhz = $&crossover_mhz
set margin0 = "$&margin"
set crossover0 = "$&crossover_mhz"
set gain0 = "$&low_gain_db"

* set every code bit
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0

* inject voltage at q code 7
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
ac dec 25 1e4 2e9
let vx = (v(outp) + v(outn)) / 2
let vy = (v(sensep) + v(sensen)) / 2
let ratio_v = -vx / vy

* inject current
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 25 1e4 2e9
let probe = i(vprobep) + i(vproben)
let ix = 2 + probe
let iy = -probe

* combine both injections
let ratio_i = ix / iy
let loop = (ac3.ratio_v * ratio_i - 1) / (ac3.ratio_v + ratio_i + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_real = real(loop)

* refuse a loop that starts below one or with the wrong sign
meas ac low_gain find loop_mag at=1e4
meas ac low_real find loop_real at=1e4
if low_gain <= 1
  echo error: common-mode loop gain $&low_gain at 10 kHz and q code 7 is not above 1
  quit 1
end
if low_real <= 0
  echo error: common-mode loop gain is not positive at 10 kHz and q code 7
  quit 1
end

* read the crossover
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossing_deg find loop_deg at=crossover_hz
let margin = 180 + crossing_deg
let crossover_mhz = crossover_hz / 1e6
let low_gain_db = 20 * log10(low_gain)
echo code7_phase_margin_deg = $&margin
echo code7_crossover_mhz = $&crossover_mhz
set margin7 = "$&margin"
set crossover7 = "$&crossover_mhz"
set gain7 = "$&low_gain_db"

* print the worse code
let margin = $margin0
let crossover_mhz = $crossover0
let low_gain_db = $gain0
if $margin7 < margin
  let margin = $margin7
end
if $crossover7 > crossover_mhz
  let crossover_mhz = $crossover7
end
if $gain7 < low_gain_db
  let low_gain_db = $gain7
end
echo phase_margin_deg = $&margin
echo crossover_mhz = $&crossover_mhz
echo low_frequency_gain_db = $&low_gain_db
.endc
.end
