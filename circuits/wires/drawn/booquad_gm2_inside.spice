* booquad gm2 wiring inside the drawn cell

* Left empty because the extracted layout carries the cell's own wiring.
.subckt booquad_gm2_inside inp inn outp outn senp senn vss
.ends booquad_gm2_inside
