* booquad capacitor array wiring inside the array

.subckt booquad_capbank_inside outp outn vss

* add the floating half bottom plates
* Each output carries the met3 bottom plate of one floating half (eight cells at 7.3 fF),
* which the kit's MIM model leaves out. The antiparallel halves keep the two outputs equal.
cfloatbottomp outp vss 60f
cfloatbottomn outn vss 60f

* add the top-plate straps
croutep outp vss 100f
crouten outn vss 100f

* add the tie wells
cwellp outp vss 10f
cwelln outn vss 10f

.ends booquad_capbank_inside
