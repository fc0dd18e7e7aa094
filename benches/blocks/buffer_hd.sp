booquad buffer distortion
.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_buffer.spice
.include circuits/wires/booquad_bias_between.spice
.include circuits/wires/booquad_buffer_inside.spice
.include circuits/wires/booquad_buffer_between.spice

* common-mode reference for the ntail replica
vcm vcm 0 dc 0.9

* feed the supplies and reference
vsupply vdd 0 dc {vdd}
ireference vdd iref dc 10u
rreference vdd iref 10meg
xbias vdd 0 iref vcm vdd pbias pcas ncas nbias ntail booquad_bias
xbias_between 0 iref pbias pcas ncas nbias ntail booquad_bias_between

* drive 100 mV peak at 100 kHz around 0.9 V through 1 kohm
vsource source 0 dc 0.9 sin(0.9 0.1 100k)
rsource source in 1k

* load the buffer with the ADC sampling capacitor
xbuffer vdd 0 in out ntail vdd booquad_buffer
xbuffer_inside 0 out vdd booquad_buffer_inside
xbuffer_between 0 in out ntail booquad_buffer_between
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1

* settle two periods, then record two on a 5 ns grid
tran 5n 40u 20u 5n

* read the waveform at the peaks and crossings
meas tran in_at_22p5u find v(in) at=22.5u
meas tran out_at_22p5u find v(out) at=22.5u
meas tran out_at_25u find v(out) at=25u
meas tran in_at_27p5u find v(in) at=27.5u
meas tran out_at_27p5u find v(out) at=27.5u
meas tran out_at_30u find v(out) at=30u
meas tran out_max max v(out)
meas tran out_min min v(out)

* project onto the harmonics over whole periods
linearize v(out)
let t = time[0,3999]
let vo = v(out)[0,3999]
let omega = 2*pi*1e5
let a1 = 2*mean(vo*cos(omega*t))
let b1 = 2*mean(vo*sin(omega*t))
let a2 = 2*mean(vo*cos(2*omega*t))
let b2 = 2*mean(vo*sin(2*omega*t))
let a3 = 2*mean(vo*cos(3*omega*t))
let b3 = 2*mean(vo*sin(3*omega*t))
let fundamental_mv = sqrt(a1^2 + b1^2)*1e3
let hd2_dbc = db(sqrt(a2^2 + b2^2)/sqrt(a1^2 + b1^2))
let hd3_dbc = db(sqrt(a3^2 + b3^2)/sqrt(a1^2 + b1^2))
print fundamental_mv hd2_dbc hd3_dbc
.endc
.end
