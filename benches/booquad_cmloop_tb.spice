* booquad loop level with common-mode probes in the sense ties

* injection settings, changed by alterparam
.param inject_v1=0 inject_i1=0 inject_v2=0 inject_i2=0 step_v1=0 step_v2=0
.param cap_b0=0 cap_b1=0 cap_b2=0 cap_b3=0 cap_b4=0
.param q_b0=0 q_b1=0 q_b2=1 observe_b=0

vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
iref_source vdd iref dc 10u
rref_source vdd iref 100Meg
vcm_source vcm_ideal 0 dc 0.9
rcm vcm_ideal vcm 1k
vin_p in_p 0 dc 0.9
rin_p in_p inp 1k
vin_n in_n 0 dc 0.9
rin_n in_n inn 1k
vcap0 cap_code0 0 {vdd*cap_b0}
vcap1 cap_code1 0 {vdd*cap_b1}
vcap2 cap_code2 0 {vdd*cap_b2}
vcap3 cap_code3 0 {vdd*cap_b3}
vcap4 cap_code4 0 {vdd*cap_b4}
vq0 q_code0 0 {vdd*q_b0}
vq1 q_code1 0 {vdd*q_b1}
vq2 q_code2 0 {vdd*q_b2}

* service mode: the observation followers are off
vobserve observe 0 {vdd*observe_b}

xbias vdd vss iref vcm vdd pbias pcas ncas nbias ntail booquad_bias
xbias_between vss iref pbias pcas ncas nbias ntail booquad_bias_between

* tuning DAC at the mid code
vtune_high tune_high 0 {vdd}
xdac vdd vss vcm vdd vss vss vss vss vss vss tune_high nbias ntail vtune booquad_tune_dac
xdac_between vss vtune booquad_tune_dac_between

* every sense tie of a node runs through that node's probe pair
xloop vdd vss inp inn bp_p bp_n lp_p lp_n
+ sense1p sense1n sense1p sense1n sense1p sense1n sense2p sense2n
+ vcm cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 q_code0 q_code1 q_code2
+ pbias pcas ncas nbias ntail vtune booquad_loop

* common-mode Tian probes: equal voltage or current on both sides of a node
* A step in a probe pair moves what the CMFBs of that node see, 10 ns edges.
vprobe1p sense1p bp_p dc 0 ac {inject_v1} pulse(0 {step_v1} 1u 10n 10n 1 2)
vprobe1n sense1n bp_n dc 0 ac {inject_v1} pulse(0 {step_v1} 1u 10n 10n 1 2)
iprobe1p 0 bp_p dc 0 ac {inject_i1}
iprobe1n 0 bp_n dc 0 ac {inject_i1}
vprobe2p sense2p lp_p dc 0 ac {inject_v2} pulse(0 {step_v2} 1u 10n 10n 1 2)
vprobe2n sense2n lp_n dc 0 ac {inject_v2} pulse(0 {step_v2} 1u 10n 10n 1 2)
iprobe2p 0 lp_p dc 0 ac {inject_i2}
iprobe2n 0 lp_n dc 0 ac {inject_i2}

xfollowers vdd vss lp_p lp_n bp_p bp_n outp outn bpp bpn ntail observe booquad_followers
xbuffer_outp_inside vss outp vdd booquad_buffer_inside
xbuffer_outp_between vss lp_p outp ntail booquad_buffer_between
xbuffer_outn_inside vss outn vdd booquad_buffer_inside
xbuffer_outn_between vss lp_n outn ntail booquad_buffer_between
xbuffer_bpp_inside vss bpp vdd booquad_buffer_inside
xbuffer_bpp_between vss bp_p bpp ntail booquad_buffer_between
xbuffer_bpn_inside vss bpn vdd booquad_buffer_inside
xbuffer_bpn_between vss bp_n bpn ntail booquad_buffer_between
xload_outp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload_outn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload_bpp bpp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload_bpn bpn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
