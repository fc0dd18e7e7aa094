* booquad bias wiring between blocks

* The bias generator's own wiring is short against these nets, so it has no inside part.
.subckt booquad_bias_between vss iref pbias pcas ncas nbias ntail

* load the reference pin
ciref iref vss 50f

* load the bias nets
* Each net runs past all seven gm blocks and four buffers, about 1.2 mm of met2.
cpbias pbias vss 150f
cpcas pcas vss 150f
cncas ncas vss 150f
cnbias nbias vss 150f
cntail ntail vss 150f

.ends booquad_bias_between
