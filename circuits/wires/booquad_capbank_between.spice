* booquad capacitor array wiring between blocks

.subckt booquad_capbank_between vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4

* load the code lines
ccode0 cap_code0 vss 20f
ccode1 cap_code1 vss 20f
ccode2 cap_code2 vss 20f
ccode3 cap_code3 vss 20f
ccode4 cap_code4 vss 20f

.ends booquad_capbank_between
