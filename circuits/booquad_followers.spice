* booquad followers

.subckt booquad_followers vdd vss lp_p lp_n bp_p bp_n outp outn bpp bpn ntail observe

* output followers, always on
xbuffer_outp vdd vss lp_p outp ntail vdd booquad_buffer
xbuffer_outn vdd vss lp_n outn ntail vdd booquad_buffer

* observation followers, on in trim only
xbuffer_bpp vdd vss bp_p bpp ntail observe booquad_buffer
xbuffer_bpn vdd vss bp_n bpn ntail observe booquad_buffer

.ends booquad_followers
