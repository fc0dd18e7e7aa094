* booquad follower wiring inside the drawn followers

* The extraction carries the cell's own wiring but not the pocket's junction to its deep
* n-well, so the junction's estimate stays (about 130 um2 and 50 um of edge, 45 fF).
.subckt booquad_buffer_inside vss out
cwell out vss 45f
.ends booquad_buffer_inside
