* node 1 common-mode load at capacitor code 0, per side
.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_ota.spice
.include circuits/booquad_cmfb.spice
.include circuits/booquad_gmcell.spice
.include circuits/booquad_capbank.spice
.include circuits/booquad_buffer.spice
.include circuits/wires/booquad_gmcell_between.spice
.include circuits/wires/booquad_gm2_inside.spice
.include circuits/wires/booquad_capbank_inside.spice
.include circuits/wires/booquad_buffer_inside.spice
.include circuits/wires/booquad_buffer_between.spice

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

* drive both sides of node 1 together
vnode drive 0 dc 0.9 ac 1
vsensep drive nodep 0
vsensen drive noden 0

* array at code 0
xarray nodep noden 0 0 0 0 0 0 booquad_capbank
xarray_inside nodep noden 0 booquad_capbank_inside

* gm3 input on node 1, its outputs held
xgm3 vdd 0 nodep noden outp outn outp outn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
vholdp outp vcm 0
vholdn outn vcm 0

* trim-observation followers with the ADC load
xbufferp vdd 0 nodep bpp ntail vdd booquad_buffer
xbuffern vdd 0 noden bpn ntail vdd booquad_buffer
xbufferp_inside 0 bpp vdd booquad_buffer_inside
xbuffern_inside 0 bpn vdd booquad_buffer_inside
xbufferp_between 0 nodep bpp ntail booquad_buffer_between
xbuffern_between 0 noden bpn ntail booquad_buffer_between
xloadp bpp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xloadn bpn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* routes of the four blocks that meet on node 1
xgm1_between in1p in1n nodep noden sense1p sense1n vcm 0 booquad_gmcell_between
xgm4_between in4p in4n noden nodep sense4p sense4n vcm 0 booquad_gmcell_between
xgm3_between nodep noden out3p out3n sense3p sense3n vcm 0 booquad_gmcell_between
xgm2_inside nodep noden noden nodep sense2p sense2n 0 booquad_gm2_inside

.control
set num_threads=1
ac lin 1 10Meg 10Meg
let load_pf = 1e12 * imag(i(vsensep)) / (2 * pi * 10Meg)
let share_pf = load_pf / 3
echo node1_cm_load_pf = $&load_pf
echo loop_share_pf = $&share_pf
.endc
.end
