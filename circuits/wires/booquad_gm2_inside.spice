* booquad gm2 wiring inside the block

* Estimates take 0.1 fF per um of met1 to met3 routing over field, fringe included.
* gm2 sits beside the node 1 array, so its routes to other blocks are counted in theirs.
.subckt booquad_gm2_inside inp inn outp outn senp senn vss

* input bus across the fixed pair and seven slices, about 200 um
cinp inp vss 20f
cinn inn vss 20f

* fold output through both cascode rows, about 120 um
coutp outp vss 12f
coutn outn vss 12f

* sense taps to the cmfb pairs, about 40 um
csenp senp vss 4f
csenn senn vss 4f

.ends booquad_gm2_inside
