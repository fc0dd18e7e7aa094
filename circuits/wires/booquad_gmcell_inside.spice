* booquad gm cell wiring inside the cell

* Dropped for each gm cell that is simulated from its extracted layout, which holds its own wiring.
.subckt booquad_gmcell_inside inp inn outp outn senp senn vcm vss

* input runs across the pair
cinp inp vss 3f
cinn inn vss 3f

* output runs from both cascode rows to the port
coutp outp vss 5f
coutn outn vss 5f

.ends booquad_gmcell_inside
