* booquad gm cell wiring inside the drawn cell

* Left empty because the extracted layout carries the cell's own wiring.
.subckt booquad_gmcell_inside inp inn outp outn senp senn vcm vss
.ends booquad_gmcell_inside
