* booquad output buffer

.subckt booquad_buffer vdd vss in out ntail en

* follow in an isolated p-well
* The body is tied to the source in a deep n-well pocket. That removes the body effect,
* so the gain is 0.98 instead of 0.85 and the output sits about 45 mV higher,
* which the sink needs at ss and -40 C.
xfollower vdd in out out sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 17 at 1.15 uA/um; wide so that its own and the sink's noise fall with the higher gm, not wider than 48 so the output stays under 0.45 V at ss and 125 C; L 0.5 for gm/gds 90

* switch the sink's foot
* en low opens the sink's path to vss, so an observation follower draws nothing in service.
* The switch sits under the degeneration, where its channel noise is small against 14 kohm;
* in the gate line it would put its own noise on all eleven gates.
xswitch foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Ron about 60 ohm, 3 mV at 55 uA

* sink, eleven degenerated ntail half units, 55 uA
xsink1 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ gm/ID 11.5 at 1.5 uA/um, on the tails' line
xsink2 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink3 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink4 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink5 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink6 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink7 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink8 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink9 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink10 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink11 out ntail sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrsink1 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ 14 kohm, 0.067 V at 5 uA takes a third of the sink's noise power
xrsink2 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink3 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink4 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink5 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink6 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink7 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink8 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink9 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink10 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrsink11 sinkfoot foot vss sky130_fd_pr__res_high_po w=0.69 l=28.61

.ends booquad_buffer
