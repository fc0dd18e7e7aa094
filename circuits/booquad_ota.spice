* booquad folded-cascode transconductor

.subckt booquad_ota vdd vss inp inn outp outn cmfb pbias pcas ncas nbias

* input pair and degeneration
* Every resistor is listed strip by strip as drawn. Each strip brings its own res_high_po head,
* so each strip's l is cut until the string with its heads keeps the single device's value.
xinp foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 16 at 1.25 uA/um gives gm1 800 uS; L 1 lowers VGS for tail headroom
xinn foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 16 at 1.25 uA/um gives gm1 800 uS; L 1 lowers VGS for tail headroom
xdegena srcp halfp vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ first of four strips, two per half about the midpoint; the string with its heads is 6.2 kohm, not 7.5, because body effect on the pair costs 12 % of Gm; sets Gm 200 uS
xdegenb halfp degenmid vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ strip 2 of 4
xdegenc degenmid halfn vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ strip 3 of 4
xdegend halfn srcn vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ strip 4 of 4

* split tails
* Each tail is ten half units. The lvt device at L 2 has a sixth of the flicker of the old
* nfet_01v8 unit at the same vdsat, and the pair's source leaves no room for degeneration.
xtailp1 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp2 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp3 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp4 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp5 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp6 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp7 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp8 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp9 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp10 srcp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn1 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn2 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn3 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn4 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn5 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn6 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn7 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn8 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn9 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailn10 srcn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker

* PMOS sources
xrsrcpa vdd rsrcpmid vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ first of two strips, 1.67 kohm with their heads, 0.15 V at 90 uA
xrsrcpb rsrcpmid topp vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ strip 2 of 2
xrsrcna vdd rsrcnmid vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ first of two strips, 1.67 kohm with their heads, 0.15 V at 90 uA
xrsrcnb rsrcnmid topn vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ strip 2 of 2
xsrcp foldp pbias topp vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ nine pbias units, gm/ID 9 at 1 uA/um; L 1 of the unit
xsrcn foldn pbias topn vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ nine pbias units, gm/ID 9 at 1 uA/um; L 1 of the unit

* cascodes
xpcasp outp pcas foldp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four pcas units, gm/ID 10.5; short L keeps the fold pole high
xpcasn outn pcas foldn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four pcas units, gm/ID 10.5; short L keeps the fold pole high
xncasp outp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four ncas units, gm/ID 12.5; L 0.5 of the unit
xncasn outn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four ncas units, gm/ID 12.5; L 0.5 of the unit

* NMOS sinks under common-mode control
* Each sink is four repeated cmfb units, so its current is an exact multiple of the CMFB diode.
xsinkp1 sinkp cmfb botp1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrsinkp1a botp1 rsinkp1mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, 0.25 V at 10 uA
xrsinkp1b rsinkp1mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2
xsinkp2 sinkp cmfb botp2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrsinkp2a botp2 rsinkp2mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, 0.25 V at 10 uA
xrsinkp2b rsinkp2mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2
xsinkp3 sinkp cmfb botp3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrsinkp3a botp3 rsinkp3mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, 0.25 V at 10 uA
xrsinkp3b rsinkp3mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2
xsinkp4 sinkp cmfb botp4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrsinkp4a botp4 rsinkp4mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, 0.25 V at 10 uA
xrsinkp4b rsinkp4mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2
xsinkn1 sinkn cmfb botn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrsinkn1a botn1 rsinkn1mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, 0.25 V at 10 uA
xrsinkn1b rsinkn1mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2
xsinkn2 sinkn cmfb botn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrsinkn2a botn2 rsinkn2mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, 0.25 V at 10 uA
xrsinkn2b rsinkn2mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2
xsinkn3 sinkn cmfb botn3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrsinkn3a botn3 rsinkn3mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, 0.25 V at 10 uA
xrsinkn3b rsinkn3mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2
xsinkn4 sinkn cmfb botn4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xrsinkn4a botn4 rsinkn4mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, 0.25 V at 10 uA
xrsinkn4b rsinkn4mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ strip 2 of 2

* replica leg into cmfb
* A quarter of one side's fold, source less tail, leaves what one cmfb unit must sink at balance,
* so the diode copies the sinks' true share whatever the pbias to nbias ratio does.
xrrep1a vdd rrep1mid vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ four source resistors in series, 6.68 kohm, so the ends track; two strips like each source resistor
xrrep1b rrep1mid reptop1 vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ strip 2 of 2
xrrep2a reptop1 rrep2mid vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ second of four; two strips like each source resistor
xrrep2b rrep2mid reptop2 vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ strip 2 of 2
xrrep3a reptop2 rrep3mid vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ third of four; two strips like each source resistor
xrrep3b rrep3mid reptop3 vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ strip 2 of 2
xrrep4a reptop3 rrep4mid vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ fourth of four; two strips like each source resistor
xrrep4b rrep4mid reptop vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ strip 2 of 2
xrepsrc repfold pbias reptop vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ quarter of xsrcp, gm/ID 9 at 1 uA/um; L 1 of the unit
xrepcas cmfb pcas repfold vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1.4 pcas units, gm/ID 11 at 0.7 uA/um; wider than a quarter of xpcasp so it still holds repfold at ss, where cmfb rises near the fold
xrepinp repfold inp reptail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eighth of xinp, gm/ID 16 at 1.25 uA/um; puts reptail at the pair's source voltage
xrepinn repfold inn reptail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eighth of xinn; with xrepinp the input swing cancels in the sum
xreptail1 reptail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xreptail2 reptail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ nbias half unit, gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
* Make the odd quarter unit from a stack of two near-half units, which tracks the unit over corners.
xrepquarter1 reptail nbias repquarter vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=2 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ stack of two near-half units gives a quarter unit; W 3.3 trims the stack's 0.96
xrepquarter2 repquarter nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=2 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ bottom of the stack

.ends booquad_ota
