* booquad gm cell common-mode loop at its share of node 1

* supply, reference current and common-mode reference
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.5
iref_source vdd iref dc 10u
rref_source vdd iref 100Meg
vcm_source vcm_ideal 0 dc 0.9
rcm vcm_ideal vcm 1k
xbias vdd 0 iref vcm vdd pbias pcas ncas nbias ntail booquad_bias

* tuning level of the mid code through 100 kohm
* The level rides on a replica of the pair's source and a threshold replica of the tuning
* device, with 0.13 V of overdrive above it, as the DAC's output does at code 64.
xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtsource vtsource 0 1.25u
ivtthreshold vdd vtthreshold 0.2u
xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvtoverdrive vtlevel vtthreshold dc 0.13
rvtune vtlevel vtune 100k

* inputs at 0.9 V through 1 kohm per side
vin in 0 dc 0.9
rin_p in inp 1k
rin_n in inn 1k

* cell with its sense ties through the probe pair
xcell vdd 0 inp inn outp outn sensep sensen vcm pbias pcas ncas nbias ntail vtune booquad_gmcell

* common-mode Tian probe, equal on both sides
vprobep sensep outp dc 0 ac 1
vproben sensen outn dc 0 ac 1
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* one third of node 1's code-0 load per output
* node1_cm_load (benches/blocks) reads 1.633 pF per side at tt beside the three loops' own
* outputs: the array at code 0, gm3's input, the trim followers and the routes.
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=16.35 l=16.35
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=16.35 l=16.35

.control
set num_threads=1

* inject voltage
ac dec 25 1e4 2e9
let vx = (v(outp) + v(outn)) / 2
let vy = (v(sensep) + v(sensen)) / 2

* inject current
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 25 1e4 2e9
let probe = ac2.i(vprobep) + ac2.i(vproben)
let ix = 2 + probe
let iy = -probe

* combine both injections
let ratio_v = -ac1.vx / ac1.vy
let ratio_i = ix / iy
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_real = real(loop)

* refuse a loop that starts below one or with the wrong sign
meas ac low_gain find loop_mag at=1e4
meas ac low_real find loop_real at=1e4
if low_gain <= 1
  echo error: common-mode loop gain $&low_gain at 10 kHz is not above 1
  quit 1
end
if low_real <= 0
  echo error: common-mode loop gain is not positive at 10 kHz
  quit 1
end

* read the crossover
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossing_deg find loop_deg at=crossover_hz
let margin = 180 + crossing_deg
let crossover_mhz = crossover_hz / 1e6
let low_gain_db = 20 * log10(low_gain)
echo phase_margin_deg = $&margin
echo crossover_mhz = $&crossover_mhz
echo low_frequency_gain_db = $&low_gain_db
.endc
.end
