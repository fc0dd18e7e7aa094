* booquad testbench around the top level

* tones and ramp, changed by alterparam
.param ac_in=1 tone1_amp=0 tone1_hz=100k tone2_amp=0 tone2_hz=5Meg
.param ramp_from=1 ramp_us=10 step_cm=0 step_at_us=1
.param enable_from=1 enable_at_us=50

* supply through its bond wire and package resistance
vsupply vdd_source 0 dc {vdd} pwl(0 {vdd*ramp_from} {ramp_us*1u} {vdd})
rsupply vdd_source vdd 0.5
vground vss 0 0

* enable from the host's logic output, 200 ohm and a 10 ns edge
* It starts at enable_from and goes high at enable_at_us, so it stays high by default.
venable_source enable_drive 0 dc {vdd*enable_from}
+ pwl(0 {vdd*ramp_from*enable_from} {ramp_us*1u} {vdd*enable_from} {enable_at_us*1u} {vdd*enable_from} {enable_at_us*1u+10n} {vdd})
renable_source enable_drive enable 200

* reference current, a mirror output of about 100 Mohm
* Its owner cuts it with the same enable (R20): the set point in iref_set is steered to iref
* only while enable is high, so a disabled part draws no reference current from this bench.
iref_set 0 iref_level dc 10u pwl(0 {10u*ramp_from} {ramp_us*1u} 10u)
rref_level iref_level 0 1
bref_source vdd iref i=v(iref_level)*0.5*(1+tanh((v(enable)-{vdd/2})/0.05))
rref_source vdd iref 100Meg

* common-mode reference through its buffer's output resistance
vcm_source vcm_ideal 0 dc 0.9
rcm vcm_ideal vcm 1k

* differential source, 1 kohm per side, two tones in series
* Tone amplitudes are differential peaks, so each side carries half.
vin_p in_p1 0 dc 0.9 ac {ac_in/2} sin(0.9 {tone1_amp/2} {tone1_hz} 0 0 0)
vin_p2 in_p2 in_p1 dc 0 sin(0 {tone2_amp/2} {tone2_hz} 0 0 0)
vstep_p in_p3 in_p2 dc 0 pulse(0 {step_cm} {step_at_us*1u} 10n 10n 1 2)
rin_p in_p3 inp 1k
vin_n in_n1 0 dc 0.9 ac {-ac_in/2} sin(0.9 {-tone1_amp/2} {tone1_hz} 0 0 0)
vin_n2 in_n2 in_n1 dc 0 sin(0 {-tone2_amp/2} {tone2_hz} 0 0 0)
vstep_n in_n3 in_n2 dc 0 pulse(0 {step_cm} {step_at_us*1u} 10n 10n 1 2)
rin_n in_n3 inn 1k

* tune code bits at the rails, the mid code unless a bench sets another
.param tune_b0=0 tune_b1=0 tune_b2=0 tune_b3=0 tune_b4=0 tune_b5=0 tune_b6=1
vtune0 tune_code0 0 {vdd*tune_b0}
vtune1 tune_code1 0 {vdd*tune_b1}
vtune2 tune_code2 0 {vdd*tune_b2}
vtune3 tune_code3 0 {vdd*tune_b3}
vtune4 tune_code4 0 {vdd*tune_b4}
vtune5 tune_code5 0 {vdd*tune_b5}
vtune6 tune_code6 0 {vdd*tune_b6}

xdut vdd vss inp inn outp outn bpp bpn iref vcm
+ cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 q_code0 q_code1 q_code2 observe enable
+ tune_code0 tune_code1 tune_code2 tune_code3 tune_code4 tune_code5 tune_code6 booquad

* ADC sampling capacitors, 2 pF each
xload_outp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload_outn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload_bpp bpp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload_bpn bpn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
