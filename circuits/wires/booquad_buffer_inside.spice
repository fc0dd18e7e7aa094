* booquad output buffer wiring inside the buffer

.subckt booquad_buffer_inside vss out

* add the p-well pocket junction
* The pocket (about 130 um2, 50 um edge) faces the deep n-well at vdd with about 45 fF.
* The kit's pw2dn diode is left out because its tiny series resistance upsets the
* matrix and breaks the current balance at this node by microamps.
cwell out vss 45f

.ends booquad_buffer_inside
