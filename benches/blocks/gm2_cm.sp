* gm2 common-mode step with the code-0 load
.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_cmfb.spice
.include circuits/booquad_gm2_slice.spice
.include circuits/booquad_gm2.spice
.include circuits/wires/booquad_gm2_inside.spice

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
vin vin 0 0.9
xbias vdd 0 iref vcm vdd pbias pcas ncas nbias ntail booquad_bias

* tuning voltage at the mid code
* A stand-in for the tuning DAC's law: the pair's source from a replica at the pair's density,
* a threshold replica of the tuning device and 0.13 V of overdrive above it.
xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtsource vtsource 0 1.25u
ivtthreshold vdd vtthreshold 0.2u
xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvtoverdrive vtune vtthreshold 0.13

* reference steps by 50 mV with a 1 ns edge
vcm vcm 0 pwl(0 0.9 100n 0.9 101n 0.95)

* inputs at 0.9 V through 1 kohm per side
rsrcp vin inp 1k
rsrcn vin inn 1k

* middle Q code
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 {vdd}

* gm2 with 1 pF grounded per output
xgm2 vdd 0 inp inn outp outn outp outn vcm q0 q1 q2 pbias pcas ncas nbias ntail vtune booquad_gm2
x_inside inp inn outp outn outp outn 0 booquad_gm2_inside
xcapp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcapn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
set num_threads=1
save outp outn vcm
tran 0.05n 600n
let cm = (v(outp) + v(outn)) / 2

* read the step at a few points
meas tran cm_before find cm at=95n
meas tran cm_105n find cm at=105n
meas tran cm_120n find cm at=120n
meas tran cm_150n find cm at=150n
meas tran cm_300n find cm at=300n
meas tran cm_final avg cm from=550n to=600n
let static_cm_error_mV = 1000 * (cm_before - 0.9)
let static_cm_error_after_mV = 1000 * (cm_final - 0.95)
echo static_cm_error = $&static_cm_error_mV
echo static_cm_error_after_step = $&static_cm_error_after_mV
.endc
.end
