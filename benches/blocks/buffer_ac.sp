booquad buffer small signal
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

* drive a filter node stand-in at 0.9 V through 1 kohm
vsource source 0 dc 0.9 ac 1
rsource source in 1k

* load the buffer with the ADC sampling capacitor
vbuffersupply vdd vddbuffer dc 0
xbuffer vddbuffer 0 in out ntail vdd booquad_buffer
xbuffer_inside 0 out vdd booquad_buffer_inside
xbuffer_between 0 in out ntail booquad_buffer_between
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1

* read the bias point
op
let output_dc_v = v(out)
let level_shift_v = v(in) - v(out)
let follower_gm_us = @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let follower_gm_id = @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8_lvt[id]
let buffer_current_ua = i(vbuffersupply)*1e6
let sink_vds_margin_mv = (v(out) - @m.xbuffer.xsink1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let pocket_leakage_na = -@d.xbuffer_inside.dpocket[id]*1e9
print output_dc_v level_shift_v follower_gm_us follower_gm_id buffer_current_ua sink_vds_margin_mv pocket_leakage_na

* measure gain and pole into 2 pF
ac dec 40 1e3 1e9
let gain = vm(out)/vm(in)
meas ac gain_10k find gain at=1e4
meas ac gain_1m find gain at=1e6
let gain_3db = gain_10k/sqrt(2)
meas ac pole_hz when gain=gain_3db
let gain_db = db(gain_10k)
let pole_mhz = pole_hz/1e6
print gain_10k gain_db gain_1m pole_mhz
.endc
.end
