* booquad output and observation followers

* The four are alike, so the trim sees equal gains and node loads. observe turns the
* observation pair on for the trim only; in service it is off and draws nothing.
.subckt booquad_followers vdd vss lp_p lp_n bp_p bp_n outp outn bpp bpn ntail observe
xbuffer_outp vdd vss lp_p outp ntail vdd booquad_buffer
xbuffer_outn vdd vss lp_n outn ntail vdd booquad_buffer
xbuffer_bpp vdd vss bp_p bpp ntail observe booquad_buffer
xbuffer_bpn vdd vss bp_n bpn ntail observe booquad_buffer
.ends booquad_followers
