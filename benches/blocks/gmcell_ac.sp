* gm cell small-signal transconductance and output conductance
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

* tuning voltage at the mid code
* A stand-in for the tuning DAC's law: the pair's source from a replica at the pair's density,
* a threshold replica of the tuning device and 0.13 V of overdrive above it.
xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtsource vtsource 0 1.25u
ivtthreshold vdd vtthreshold 0.2u
xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvtoverdrive vtune vtthreshold 0.13

* differential drive through 1 kohm per side
vinp drivep vcm dc 0 ac 0.5
vinn driven vcm dc 0 ac -0.5

* cell loaded by 32 pF per output
rloadp drivep inp 1k
rloadn driven inn 1k
xload vdd 0 inp inn outp outn outp outn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
xload_inside inp inn outp outn outp outn vcm 0 booquad_gmcell_inside
xload_between inp inn outp outn outp outn vcm 0 booquad_gmcell_between
vcapp outp capp 0
vcapn outn capn 0
xcapp capp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=160
xcapn capn 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=160

* cell with outputs held at 0.9 V for Gm
rshortp drivep shinp 1k
rshortn driven shinn 1k
* Its reference has a separate source so that the CM path can be driven alone.
vcmshort cmshort 0 dc 0.9 ac 0
xshort vdd 0 shinp shinn shoutp shoutn shoutp shoutn cmshort pbias pcas ncas nbias ntail vtune booquad_gmcell
xshort_inside shinp shinn shoutp shoutn shoutp shoutn cmshort 0 booquad_gmcell_inside
xshort_between shinp shinn shoutp shoutn shoutp shoutn cmshort 0 booquad_gmcell_between
vshortp shoutp vcm 0
vshortn shoutn vcm 0

* cell with a differential test voltage on its outputs for go
rgop vcm goinp 1k
rgon vcm goinn 1k
xgo vdd 0 goinp goinn gooutp gooutn gooutp gooutn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
xgo_inside goinp goinn gooutp gooutn gooutp gooutn vcm 0 booquad_gmcell_inside
xgo_between goinp goinn gooutp gooutn gooutp gooutn vcm 0 booquad_gmcell_between
vgop gooutp vcm dc 0 ac 0.5
vgon gooutn vcm dc 0 ac -0.5

.control
set num_threads=1
op
let out_cm_loaded = v(outp)
echo out_cm_loaded = $&out_cm_loaded

* figures at 100 kHz
ac lin 1 100k 100k
let gm_100k = 1e6 * abs(i(vshortn) - i(vshortp)) / abs(v(shinp) - v(shinn))
let gm_loaded_100k = 1e6 * abs(i(vcapp) - i(vcapn)) / abs(v(inp) - v(inn))
let go = 1e6 * real(i(vgon) - i(vgop)) / 2
let gm_over_go = gm_100k / go
echo gm_100k = $&gm_100k
echo gm_loaded_100k = $&gm_loaded_100k
echo go = $&go
echo gm_over_go = $&gm_over_go

* figures at 1 MHz
ac lin 1 1meg 1meg
let gm_1meg = 1e6 * abs(i(vshortn) - i(vshortp)) / abs(v(shinp) - v(shinn))
let gm_loaded_1meg = 1e6 * abs(i(vcapp) - i(vcapn)) / abs(v(inp) - v(inn))
let gm_phase_1meg = 180 / pi * (cph(i(vshortn) - i(vshortp)) - cph(v(shinp) - v(shinn)))
let go_1meg = 1e6 * real(i(vgon) - i(vgop)) / 2
echo gm_1meg = $&gm_1meg
echo gm_loaded_1meg = $&gm_loaded_1meg
echo gm_phase_1meg = $&gm_phase_1meg
echo go_1meg = $&go_1meg

* drive the CMFB reference alone for the CM path
alter vinp ac = 0
alter vinn ac = 0
alter vgop ac = 0
alter vgon ac = 0
alter vcmshort ac = 1
ac dec 20 100k 1g
let cm_current = (i(vshortp) + i(vshortn)) / 2
let cm_gain = 1e6 * abs(cm_current)
let cm_lag = 180 / pi * cph(cm_current)
let cm_lag = cm_lag - cm_lag[0]
meas ac cm_gain_100k find cm_gain at=100k
meas ac cm_lag_25meg find cm_lag at=25meg
meas ac cm_lag_75meg find cm_lag at=75meg
meas ac cm_pole_45deg when cm_lag=-45
let cm_pole_mhz = cm_pole_45deg / 1e6
echo cm_gain_per_output = $&cm_gain_100k
echo cm_lag_25meg = $&cm_lag_25meg
echo cm_lag_75meg = $&cm_lag_75meg
echo cm_path_pole_mhz = $&cm_pole_mhz
.endc
.end
