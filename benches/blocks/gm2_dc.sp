* booquad gm2 fold branch over a differential sweep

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

* differential drive through 1 kohm per side
vdiff vd 0 0
vincm incm 0 0.9
esigp sigp incm vd 0 0.5
esign sign incm vd 0 -0.5
rsrcp sigp inp 1k
rsrcn sign inn 1k

* top code, the largest signal current
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 {vdd}

* outputs held near 0.9 V
* The 2 kohm loads stand in for the loop that holds node 1; 33 uA moves an output by under 70 mV.
xgm2 vddgm2 0 inp inn outp outn outp outn vcm q0 q1 q2 pbias pcas ncas nbias ntail vtune booquad_gm2
x_inside inp inn outp outn outp outn 0 booquad_gm2_inside
rholdp outp vcm 2k
rholdn outn vcm 2k

.control
set num_threads=1
save v(vd) v(outp) v(outn) v(inp) v(inn) i(vcore)
save @m.xgm2.xpcasp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xgm2.xpcasn.msky130_fd_pr__pfet_01v8_lvt[id]
dc vdiff -0.2 0.2 0.005
let branchp = abs(@m.xgm2.xpcasp.msky130_fd_pr__pfet_01v8_lvt[id])
let branchn = abs(@m.xgm2.xpcasn.msky130_fd_pr__pfet_01v8_lvt[id])
let drive = v(vd)
let iout = (v(outp)-v(outn))/4k
let cm = (v(outp)+v(outn))/2

* read the sweep at a few points
foreach k 0 20 40 60 80
  let vdk = drive[$k]
  let bp = 1e6*branchp[$k]
  let bn = 1e6*branchn[$k]
  let io = 1e6*iout[$k]
  let cmk = cm[$k]
  echo point vd $&vdk branchp_ua $&bp branchn_ua $&bn iout_ua $&io cm $&cmk
end

* quiescent at the middle point, minimum over the sweep
let quiescent = branchp[40]
let lowest = min(vecmin(branchp), vecmin(branchn))
let ratio = lowest/quiescent
let quiescent_ua = 1e6*quiescent
let lowest_ua = 1e6*lowest
let peak_ua = 1e6*vecmax(abs(iout))
let cm_shift_mv = 1e3*vecmax(abs(cm - cm[40]))
let supply_ua = -1e6*i(vcore)[40]
echo branch_quiescent_ua = $&quiescent_ua
echo branch_min_ua = $&lowest_ua
echo branch_min_over_quiescent = $&ratio
echo output_current_peak_ua = $&peak_ua
echo output_cm_shift_mv = $&cm_shift_mv
echo supply_ua = $&supply_ua
.endc
.end
