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

* add the bottom plates of the switched-off bits
* The kit's MIM model has no bottom plate to substrate. An off bit's plate is tied to its
* output, so it loads the output with about 8 fF per unit cell (met3 at 12.4 aF/um2 over
* 346 um2 and 41 aF/um over 74 um). The value is taken at the typical code 14, where bits
* 0 and 4 (17 units) are off. The extracted layout gives the value at every code.
cbottomp outp vss 136f
cbottomn outn vss 136f

* add the tie wells
cwellp outp vss 10f
cwelln outn vss 10f

.ends booquad_capbank_inside
