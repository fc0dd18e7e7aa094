* booquad common-mode feedback

.subckt booquad_cmfb vdd vss senp senn vcm cmfb nbias

* difference pair on senp
xsensep sense senp srcpa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 0.5 uA/um keeps VGS low for a 0.8 V sense input; L 1 for matching
xrefp cmfb vcm srcpb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 0.5 uA/um keeps VGS low for a 0.8 V sense input; L 1 for matching
xtailpa srcpa nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailpb srcpb nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xdegenpa srcpa degenp1 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ first of ten strips, 246 kohm with their heads: the diode now takes the sense and reference swings together, so R doubles for the same 48 uS per output
xdegenpb degenp1 degenp2 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 2 of 10
xdegenpc degenp2 degenp3 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 3 of 10
xdegenpd degenp3 degenp4 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 4 of 10
xdegenpe degenp4 degenp5 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 5 of 10
xdegenpf degenp5 degenp6 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 6 of 10
xdegenpg degenp6 degenp7 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 7 of 10
xdegenph degenp7 degenp8 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 8 of 10
xdegenpi degenp8 degenp9 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 9 of 10
xdegenpj degenp9 srcpb vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 10 of 10

* difference pair on senn
xsensen sense senn srcna vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 0.5 uA/um keeps VGS low for a 0.8 V sense input; L 1 for matching
xrefn cmfb vcm srcnb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 0.5 uA/um keeps VGS low for a 0.8 V sense input; L 1 for matching
xtailna srcna nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailnb srcnb nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xdegenna srcna degenn1 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ first of ten strips, 246 kohm, copy of xdegenp
xdegennb degenn1 degenn2 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 2 of 10
xdegennc degenn2 degenn3 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 3 of 10
xdegennd degenn3 degenn4 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 4 of 10
xdegenne degenn4 degenn5 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 5 of 10
xdegennf degenn5 degenn6 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 6 of 10
xdegenng degenn6 degenn7 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 7 of 10
xdegennh degenn7 degenn8 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 8 of 10
xdegenni degenn8 degenn9 vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 9 of 10
xdegennj degenn9 srcnb vss sky130_fd_pr__res_high_po w=0.35 l=23.63 $ strip 10 of 10

* PMOS load and mirror
* The reference drains pull straight on cmfb, so the diode takes the sense current less the
* reference current, zero at balance, on top of the replica leg that the transconductor sources.
xrsensea vdd rsensemid vss sky130_fd_pr__res_high_po w=0.69 l=4.19 $ first of two strips, 5 kohm with their heads, 0.05 V evens out the units
xrsenseb rsensemid sensetop vss sky130_fd_pr__res_high_po w=0.69 l=4.19 $ strip 2 of 2
xrmirrora vdd rmirrormid vss sky130_fd_pr__res_high_po w=0.69 l=4.19 $ first of two strips, 5 kohm, copy of the sense load
xrmirrorb rmirrormid mirrortop vss sky130_fd_pr__res_high_po w=0.69 l=4.19 $ strip 2 of 2
xloadsense sensemid sense sensetop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 10.5 at 1 uA/um keeps the sense node high at ss and -40 C; short L for the mirror pole
xloadcascode sense cascode sensemid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 20 at 0.25 uA/um, low VSG leaves the sense node its swing; L 1 for gm/gds 60, so the mirror drains stay within 10 mV
xmirror mirrormid sense mirrortop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 10.5, copy of the sense load for a 1:1 mirror
xmirrorcascode cmfb cascode mirrormid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 20, copy of xloadcascode

* bias the mirror cascodes
* Hold both mirror drains at one VDS from a fixed gate. The self-cascode it replaces let the
* output drain follow cmfb, and the mirror copied 3 % high at ff and -40 C and 3 % low at ss and -40 C.
xcascodebias cascode cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 5 at 1.25 uA/um sits 0.2 to 0.28 V above the cascodes' VSG over corners, the VDS of each mirror device; L 4 for a steady VSG
xcascodetail1 cascode nbias cascodetail vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ stack of two nbias half units, a quarter unit of 2.5 uA; lvt at L 2 for low flicker
xcascodetail2 cascodetail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ bottom of the stack

* make the diode's cascode gate
* Copy the ncas generator at a quarter of the current: 0.45 V of res_high_po plus the VGS of a
* quarter-width copy of the diode's cascode. The CMFB has no ncas pin, and the sinks' drains sit
* at that res_high_po drop, so the diode follows them over corners where a fixed drop does not.
xgatesource gate cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xcascodebias, 2.5 uA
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

* cmfb diode
xdiodecascode cmfb gate diodemid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16 at 2.5 uA/um, holds the unit's drain at the sinks' 0.45 V; L 0.5 keeps the cmfb pole high
xdiode diodemid cmfb diodebot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrdiodea diodebot rdiodemid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm, 0.25 V at 10 uA like each sink resistor
xrdiodeb rdiodemid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2

.ends booquad_cmfb
