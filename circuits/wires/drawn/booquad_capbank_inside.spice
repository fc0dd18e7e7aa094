* booquad capacitor array wiring inside the drawn arrays

* Left empty because the extracted layout carries both arrays' own wiring and bottom plates.
.subckt booquad_capbank_inside outp outn vss
.ends booquad_capbank_inside
