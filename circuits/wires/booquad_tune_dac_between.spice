* booquad tuning DAC wiring between blocks

.subckt booquad_tune_dac_between vss vtune

* load the vtune route to the four transconductors
* About 600 um of met2 from the DAC past gm1, gm2, gm4 and gm3.
cvtune vtune vss 80f

.ends booquad_tune_dac_between
