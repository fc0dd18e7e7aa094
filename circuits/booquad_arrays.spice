* booquad capacitor arrays C1 and C2

* Both arrays are one drawn cell, so their units share one centroid and C1 tracks C2.
.subckt booquad_arrays c1p c1n c2p c2n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4
xc1 c1p c1n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank
xc2 c2p c2n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank
.ends booquad_arrays
