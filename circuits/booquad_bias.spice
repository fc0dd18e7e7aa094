* booquad bias generator

.subckt booquad_bias vdd vss iref pbias pcas ncas nbias

* set nbias from the reference
* Every resistor is listed strip by strip as drawn, each strip's l cut so that the
* string with its res_high_po heads keeps the single device's value.
* The 50 kohm drop sets the reference drain near 0.35 V, where the tails and
* buffer sinks sit, so those copies carry the reference current without a lambda error.
xrrefa iref rref1 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ first of ten strips, 50 kohm with their heads, lifts the cascode gate above nbias
xrrefb rref1 rref2 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 2 of 10
xrrefc rref2 rref3 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 3 of 10
xrrefd rref3 rref4 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 4 of 10
xrrefe rref4 rref5 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 5 of 10
xrreff rref5 rref6 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 6 of 10
xrrefg rref6 rref7 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 7 of 10
xrrefh rref7 rref8 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 8 of 10
xrrefi rref8 rref9 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 9 of 10
xrrefj rref9 nbias vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 10 of 10
xmrefc nbias iref nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, ncas unit, L 0.5 keeps its Vgs low
xmref1 nref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xmref2 nref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker

* make pcas
xrpcasa vdd rpcas1 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ first of eight strips, 40 kohm with their heads, 0.40 V from vdd to the cascode source
xrpcasb rpcas1 rpcas2 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 2 of 8
xrpcasc rpcas2 rpcas3 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 3 of 8
xrpcasd rpcas3 rpcas4 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 4 of 8
xrpcase rpcas4 rpcas5 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 5 of 8
xrpcasf rpcas5 rpcas6 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 6 of 8
xrpcasg rpcas6 rpcas7 vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 7 of 8
xrpcash rpcas7 pcastop vss sky130_fd_pr__res_high_po w=1.41 l=20.51 $ strip 8 of 8
xmpcasd pcas pcas pcastop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 12, pcas unit replica at the same body bias
xmpcasnc pcas iref pcasn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, copies the reference cascode
xmpcasn1 pcasn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xmpcasn2 pcasn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker

* make pbias
xrpbiasa vdd rpbias1 vss sky130_fd_pr__res_high_po w=1.41 l=15.07 $ first of four strips, 15 kohm with their heads, the pbias unit degeneration
xrpbiasb rpbias1 rpbias2 vss sky130_fd_pr__res_high_po w=1.41 l=15.07 $ strip 2 of 4
xrpbiasc rpbias2 rpbias3 vss sky130_fd_pr__res_high_po w=1.41 l=15.07 $ strip 3 of 4
xrpbiasd rpbias3 pbiastop vss sky130_fd_pr__res_high_po w=1.41 l=15.07 $ strip 4 of 4
xmpbias pbiasd pbias pbiastop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 9, pbias unit, L 1 for matching and gm/gds 65
xmpbiasc pbias pcas pbiasd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 12, pcas unit, drain of the diode at vdd - 0.40 V like every copy
xmpbiasnc pbias iref pbiasn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, copies the reference cascode
xmpbiasn1 pbiasn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xmpbiasn2 pbiasn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker

* make ncas
* The feed is a plain PMOS mirror, not a degenerated pbias copy, because ncas reaches
* 1.31 V at ss and -40 C and a degenerated, cascoded source has no room under 1.62 V.
xmncasmd ncasgate ncasgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 9, mirror diode, L 2 so the output at 0.3 V VDS still copies it
xmncasmnc ncasgate iref ncasmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, copies the reference cascode
xmncasmn1 ncasmid nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xmncasmn2 ncasmid nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xmncasp ncas ncasgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 9, mirror output, L 2 for gm/gds at 0.3 V VDS
xmncasd ncas ncas ncasbot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, ncas unit replica with its source at 0.45 V
xrncasa ncasbot rncas1 vss sky130_fd_pr__res_high_po w=1.41 l=23.31 $ first of eight strips, 45 kohm with their heads, 0.25 V degeneration plus 0.20 V sink VDS
xrncasb rncas1 rncas2 vss sky130_fd_pr__res_high_po w=1.41 l=23.31 $ strip 2 of 8
xrncasc rncas2 rncas3 vss sky130_fd_pr__res_high_po w=1.41 l=23.31 $ strip 3 of 8
xrncasd rncas3 rncas4 vss sky130_fd_pr__res_high_po w=1.41 l=23.31 $ strip 4 of 8
xrncase rncas4 rncas5 vss sky130_fd_pr__res_high_po w=1.41 l=23.31 $ strip 5 of 8
xrncasf rncas5 rncas6 vss sky130_fd_pr__res_high_po w=1.41 l=23.31 $ strip 6 of 8
xrncasg rncas6 rncas7 vss sky130_fd_pr__res_high_po w=1.41 l=23.31 $ strip 7 of 8
xrncash rncas7 vss vss sky130_fd_pr__res_high_po w=1.41 l=23.31 $ strip 8 of 8

.ends booquad_bias
