* booquad common-mode feedback

.subckt booquad_cmfb vdd vss senp senn vcm cmfb nbias

* difference pair on senp
xsensep sense senp srcpa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 0.5 uA/um keeps VGS low for a 0.8 V sense input; L 1 for matching
xrefp cmfb vcm srcpb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 0.5 uA/um keeps VGS low for a 0.8 V sense input; L 1 for matching
xtailpa1 srcpa nbias tailpa vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ stack of two nbias half units, a quarter unit: at half the old current the mirror and tails add less error
xtailpa2 tailpa nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ bottom of the stack
xtailpb1 srcpb nbias tailpb vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ stack of two nbias half units, a quarter unit: at half the old current the mirror and tails add less error
xtailpb2 tailpb nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ bottom of the stack
xdegenpa srcpa degenpmid vss sky130_fd_pr__res_high_po w=0.35 l=25.77 $ first of two strips, 53 kohm with their heads: 2.9 x the old pair gain into two diode units, 1.4 x the old loop gain, leaves 66 deg of cm phase margin
xdegenpb degenpmid srcpb vss sky130_fd_pr__res_high_po w=0.35 l=25.77 $ strip 2 of 2

* difference pair on senn
xsensen sense senn srcna vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 0.5 uA/um keeps VGS low for a 0.8 V sense input; L 1 for matching
xrefn cmfb vcm srcnb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 0.5 uA/um keeps VGS low for a 0.8 V sense input; L 1 for matching
xtailna1 srcna nbias tailna vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ stack of two nbias half units, a quarter unit: at half the old current the mirror and tails add less error
xtailna2 tailna nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ bottom of the stack
xtailnb1 srcnb nbias tailnb vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ stack of two nbias half units, a quarter unit: at half the old current the mirror and tails add less error
xtailnb2 tailnb nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ bottom of the stack
xdegenna srcna degennmid vss sky130_fd_pr__res_high_po w=0.35 l=25.77 $ first of two strips, 53 kohm with their heads, copy of xdegenp
xdegennb degennmid srcnb vss sky130_fd_pr__res_high_po w=0.35 l=25.77 $ strip 2 of 2

* PMOS load and mirror
* The reference drains pull straight on cmfb, so the diode takes the sense current less the
* reference current, zero at balance, on top of the replica leg that the transconductor sources.
xrsensea vdd rsensemid vss sky130_fd_pr__res_high_po w=0.69 l=20.09 $ first of two strips, 20 kohm with their heads, 0.1 V at 5 uA: degeneration halves the current error from the load's VT
xrsenseb rsensemid sensetop vss sky130_fd_pr__res_high_po w=0.69 l=20.09 $ strip 2 of 2
xrmirrora vdd rmirrormid vss sky130_fd_pr__res_high_po w=0.69 l=20.09 $ first of two strips, 20 kohm with their heads, copy of the sense load
xrmirrorb rmirrormid mirrortop vss sky130_fd_pr__res_high_po w=0.69 l=20.09 $ strip 2 of 2
xloadsense sensemid sense sensetop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 14 at 0.5 uA/um keeps the sense node high at ss and -40 C; short L for the mirror pole
xloadcascode sense cascode sensemid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 20 at 0.25 uA/um, low VSG leaves the sense node its swing; L 1 for gm/gds 60, so the mirror drains stay within 10 mV
xmirror mirrormid sense mirrortop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 14, copy of the sense load for a 1:1 mirror
xmirrorcascode cmfb cascode mirrormid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 20, copy of xloadcascode

* bias the mirror cascodes
* Hold both mirror drains at one VDS from a fixed gate. The self-cascode it replaces let the
* output drain follow cmfb, and the mirror copied 3 % high at ff and -40 C and 3 % low at ss and -40 C.
xcascodebias cascode cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ gm/ID 4 at 1.8 uA/um; narrower than W 2 so its VSG also covers the load resistors' 0.1 V, leaving each mirror device 0.2 to 0.29 V over corners; L 4 for a steady VSG
xcascodetail1 cascode nbias cascodetail vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ stack of two nbias half units, a quarter unit of 2.5 uA; lvt at L 2 for low flicker
xcascodetail2 cascodetail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ bottom of the stack

* make the diode's cascode gate
* Copy the ncas generator at a quarter of the current: 0.45 V of res_high_po plus the VGS of a
* quarter-width copy of the diode's cascode. The CMFB has no ncas pin, and the sinks' drains sit
* at that res_high_po drop, so the diode follows them over corners where a fixed drop does not.
xgatesource gate cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of xcascodebias, 2.5 uA
xgatediode gate gate gatebottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of xdiodecascode at its density, gm/ID 16
xrgatea gatebottom rgate1 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ first of sixteen strips, 177 kohm with their heads, 0.45 V at 2.5 uA like the ncas generator's 45 kohm at 10 uA
xrgateb rgate1 rgate2 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 2 of 16
xrgatec rgate2 rgate3 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 3 of 16
xrgated rgate3 rgate4 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 4 of 16
xrgatee rgate4 rgate5 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 5 of 16
xrgatef rgate5 rgate6 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 6 of 16
xrgateg rgate6 rgate7 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 7 of 16
xrgateh rgate7 rgate8 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 8 of 16
xrgatei rgate8 rgate9 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 9 of 16
xrgatej rgate9 rgate10 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 10 of 16
xrgatek rgate10 rgate11 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 11 of 16
xrgatel rgate11 rgate12 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 12 of 16
xrgatem rgate12 rgate13 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 13 of 16
xrgaten rgate13 rgate14 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 14 of 16
xrgateo rgate14 rgate15 vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 15 of 16
xrgatep rgate15 vss vss sky130_fd_pr__res_high_po w=0.69 l=22.33 $ strip 16 of 16

* cmfb diode, two units
* Each unit sets four sinks rather than eight. Against a pair gain raised 2.9 times, the spread
* from the diode, the replica leg and the CMFB itself reaches the nodes at half or less.
xdiodecascode1 cmfb gate diodemid1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16 at 2.5 uA/um, holds the unit's drain at the sinks' 0.45 V; L 0.5 keeps the cmfb pole high
xdiode1 diodemid1 cmfb diodebot1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrdiode1a diodebot1 rdiode1mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm, 0.25 V at 10 uA like each sink resistor
xrdiode1b rdiode1mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2
xdiodecascode2 cmfb gate diodemid2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xdiodecascode1
xdiode2 diodemid2 cmfb diodebot2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second cmfb unit, which also lifts the cmfb pole
xrdiode2a diodebot2 rdiode2mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm, 0.25 V at 10 uA like each sink resistor
xrdiode2b rdiode2mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2

.ends booquad_cmfb
