* booquad top level

.subckt booquad vdd vss inp inn outp outn bpp bpn iref vcm
+ cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 q_code0 q_code1 q_code2 observe enable
+ tune_code0 tune_code1 tune_code2 tune_code3 tune_code4 tune_code5 tune_code6

xbias vdd vss iref vcm enable pbias pcas ncas nbias ntail booquad_bias

* tuning DAC, one vtune for every transconductor
xdac vdd vss vcm enable tune_code0 tune_code1 tune_code2 tune_code3 tune_code4 tune_code5 tune_code6
+ nbias ntail vtune booquad_tune_dac

* every common-mode sense tied to its own node
xloop vdd vss inp inn bp_p bp_n lp_p lp_n
+ bp_p bp_n bp_p bp_n bp_p bp_n lp_p lp_n
+ vcm cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 q_code0 q_code1 q_code2
+ pbias pcas ncas nbias ntail vtune booquad_loop

* output and trim-observation followers
xfollowers vdd vss lp_p lp_n bp_p bp_n outp outn bpp bpn ntail observe booquad_followers

* estimated wiring
xbias_between vss iref pbias pcas ncas nbias ntail booquad_bias_between
xdac_between vss vtune booquad_tune_dac_between
xbuffer_outp_inside vss outp vdd booquad_buffer_inside
xbuffer_outp_between vss lp_p outp ntail booquad_buffer_between
xbuffer_outn_inside vss outn vdd booquad_buffer_inside
xbuffer_outn_between vss lp_n outn ntail booquad_buffer_between
xbuffer_bpp_inside vss bpp vdd booquad_buffer_inside
xbuffer_bpp_between vss bp_p bpp ntail booquad_buffer_between
xbuffer_bpn_inside vss bpn vdd booquad_buffer_inside
xbuffer_bpn_between vss bp_n bpn ntail booquad_buffer_between

.ends booquad
