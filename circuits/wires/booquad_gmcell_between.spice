* booquad gm cell wiring between blocks

* Estimates take 0.1 fF per um of met1 to met3 routing over field, fringe included.
.subckt booquad_gmcell_between inp inn outp outn senp senn vcm vss

* input routes
cinp inp vss 12f
cinn inn vss 12f

* output routes
* Each output runs to the capacitor array and two other cells, so it carries the longest wire.
coutp outp vss 25f
coutn outn vss 25f

* sense and reference taps
csenp senp vss 5f
csenn senn vss 5f
cvcm vcm vss 5f

.ends booquad_gmcell_between
