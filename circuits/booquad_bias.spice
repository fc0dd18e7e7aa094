* booquad bias generator

.subckt booquad_bias vdd vss iref vcm enable pbias pcas ncas nbias ntail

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
* A pbias unit's replica in triode under a pcas unit, both gates at pcas, sets the fold:
* the replica's drop is a fixed multiple of the cascode's overdrive, which follows the
* sources' vdsat over process and temperature where a resistor drop follows only the resistor.
xrpcasa vdd rpcas1 vss sky130_fd_pr__res_high_po w=1.41 l=15.07 $ first of four strips, 15 kohm with their heads, the pbias unit's 0.15 V at 10 uA
xrpcasb rpcas1 rpcas2 vss sky130_fd_pr__res_high_po w=1.41 l=15.07 $ strip 2 of 4
xrpcasc rpcas2 rpcas3 vss sky130_fd_pr__res_high_po w=1.41 l=15.07 $ strip 3 of 4
xrpcasd rpcas3 pcastop vss sky130_fd_pr__res_high_po w=1.41 l=15.07 $ strip 4 of 4
xmpcasr pcasfold pcas pcastop vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pbias unit narrowed to 3, in triode: its drop sets the sources 53 to 72 mV above vdsat over the corners and crossings and leaves the cascode 90 mV at ss and 125 C
xmpcasd pcas pcas pcasfold vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 12, pcas unit replica at the cascodes' density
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

* make ntail
* The tails' own line: a degenerated half unit, diode through a cascode whose gate shares the
* reference's, so its drain sits at the tails' 0.35 V. A half pbias unit feeds it 5 uA.
xrntsrca vdd rntsrc1 vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ first of eight strips, 31.4 kohm with their heads: l trimmed from the pbias unit's 15.07 so that the tails carry 4.98 uA at tt
xrntsrcb rntsrc1 rntsrc2 vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ strip 2 of 8
xrntsrcc rntsrc2 rntsrc3 vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ strip 3 of 8
xrntsrcd rntsrc3 rntsrc4 vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ strip 4 of 8
xrntsrce rntsrc4 rntsrc5 vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ strip 5 of 8
xrntsrcf rntsrc5 rntsrc6 vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ strip 6 of 8
xrntsrcg rntsrc6 rntsrc7 vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ strip 7 of 8
xrntsrch rntsrc7 ntsrctop vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ strip 8 of 8
xmntsrc ntsrcd pbias ntsrctop vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half pbias unit, gm/ID 9 at 1 uA/um
xmntsrcc ntail pcas ntsrcd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half pcas unit
xmntc ntail vcm ntref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair replica at the pair's 1.25 uA/um, gate at vcm: holds the unit's drain where the pair's source holds the tails'
xmnt ntref ntail ntbot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ ntail half unit, gm/ID 11.5 at 1.5 uA/um
xrnt ntbot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ 14 kohm, as under each tail

* power down
* enable low pulls every line to the rail that turns its copies off, so no mirror floats
* and every current in the filter stops. The host's reference source is cut by its owner
* with the same input, so iref follows nbias down through the 50 kohm string and no
* junction clamps it. When enable is high each switch is off and leaks picoamperes.
xenbp enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for the pull-downs' gate; L 0.5 keeps its gate via clear of the drain's on the drawn cell
xenbn enb enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, NMOS half, drawn as the pull-downs
xoffnbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls nbias to vss: every nbias copy and the CMFB tails off
xoffntail ntail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the tails' line to vss: tails and follower sinks off
xoffpbias pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias to vdd: PMOS sources, replica legs and the ntail feed off
xoffpcas pcas enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pcas to vdd: PMOS cascodes off
xoffncas ncasgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the ncas mirror's gate to vdd: the ncas feed off, ncas falls through its diode

.ends booquad_bias
