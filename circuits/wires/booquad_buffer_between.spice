* booquad output buffer wiring between blocks

.subckt booquad_buffer_between vss in out ntail

* load the input tap
cin in vss 20f

* load the output route
cout out vss 150f

* load the bias stub
cntail ntail vss 10f

.ends booquad_buffer_between
