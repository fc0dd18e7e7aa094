* booquad follower wiring inside the drawn followers

* Left empty because the extracted layout carries the pockets and the cell's own wiring.
.subckt booquad_buffer_inside vss out
.ends booquad_buffer_inside
