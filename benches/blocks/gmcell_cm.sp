* gm cell common-mode step with the code-0 load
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

* cell with 1 pF grounded per output
xcell vdd 0 inp inn outp outn outp outn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
x_inside inp inn outp outn outp outn vcm 0 booquad_gmcell_inside
x_between inp inn outp outn outp outn vcm 0 booquad_gmcell_between
xcapp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcapn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
set num_threads=1
save outp outn vcm
tran 0.05n 600n
let cm = (v(outp) + v(outn)) / 2

* read the step at a few points
meas tran cm_before find cm at=95n
meas tran cm_101n find cm at=101n
meas tran cm_105n find cm at=105n
meas tran cm_110n find cm at=110n
meas tran cm_120n find cm at=120n
meas tran cm_150n find cm at=150n
meas tran cm_peak max cm from=100n to=600n
meas tran cm_final avg cm from=550n to=600n
let static_cm_error_mV = 1000 * (cm_before - 0.9)
let static_cm_error_after_mV = 1000 * (cm_final - 0.95)
let cm_overshoot_pct = 100 * (cm_peak - cm_final) / (cm_final - cm_before)
echo static_cm_error = $&static_cm_error_mV
echo static_cm_error_after_step = $&static_cm_error_after_mV
echo cm_overshoot = $&cm_overshoot_pct
.endc
.end
