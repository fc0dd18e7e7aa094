* booquad capacitor arrays C1 and C2

.subckt booquad_arrays c1p c1n c2p c2n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4

* node 1 array
xc1 c1p c1n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank $ C1, drawn interleaved with C2 about one centre

* node 2 array
xc2 c2p c2n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank $ C2, the 180-degree copy of C1 in the same grid

.ends booquad_arrays
