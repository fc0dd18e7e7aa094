* booquad gm2 damping transconductor

* Pair drains cross to the fold nodes, so outp rises when inp rises.
.subckt booquad_gm2 vdd vss inp inn outp outn senp senn vcm q_code0 q_code1 q_code2 pbias pcas ncas nbias ntail
+ vtune

* fixed pair
* The fixed part copies the gm cell's pair, degeneration and tuning devices. The pair and tails
* are 1.3 x the gm cell's (13 tail half units against 10, the same density), and the string is
* the gm cell's strips in a network of 3/4 their value, which centres the Q landing.
xfixinp1 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ first of ten 5.2 um fingers, listed as drawn because one 52 um device sits in another model bin; 1.3 x the gm cell pair, gm/ID 16 at 1.25 uA/um
xfixinp2 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinp3 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinp4 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinp5 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinp6 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinp7 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinp8 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinp9 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinp10 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn1 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ copy of xfixinp1 to xfixinp10
xfixinn2 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn3 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn4 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn5 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn6 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn7 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn8 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn9 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xfixinn10 xp inn fsn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98

* fixed tails, 6.5 ntail units per side
* Repeat the half unit rather than draw one wide device, which sits in another model bin.
* Each half unit has its 14 kohm strip, as in the gm cell, so Gm/gm2 holds with the tails' line.
xfixtailp1 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ ntail half unit, gm/ID 11.5 at 1.5 uA/um
xfixtailp2 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp3 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp4 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp5 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp6 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp7 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp8 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp9 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp10 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp11 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp12 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailp13 fsp ntail fixtailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrfixtailp1 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ 14 kohm, 0.067 V at 5 uA
xrfixtailp2 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp3 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp4 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp5 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp6 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp7 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp8 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp9 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp10 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp11 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp12 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailp13 fixtailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xfixtailn1 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ copy of the fsp side
xfixtailn2 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn3 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn4 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn5 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn6 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn7 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn8 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn9 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn10 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn11 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn12 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixtailn13 fsn ntail fixtailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrfixtailn1 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ 14 kohm
xrfixtailn2 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn3 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn4 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn5 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn6 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn7 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn8 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn9 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn10 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn11 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn12 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrfixtailn13 fixtailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61

* fixed degeneration, 12 strips per half
* Each half is the gm cell's half (one strip, then a segment of two) at 3/4 of its value, built
* from its strip (w 1.41) so that sheet, edge and head resistance track. The exact 1.3 x copy
* (10/13) landed Q at code 5.0 to 5.2 on the schematic at every corner. At 3/4 and the gm cell's
* l of 5.52 the drawn filter crossed at 3.4 (ss), 5.1 (tt) and 4.6 (ff); l 5.41 lowers the
* string 1.9 % and the crossings to 2.7, 4.45 and 3.9. gm1*R/2 then sits 4 % below the gm cell's.
* The switch at the midpoint is always on and keeps the slices' share of Ron.
xfixdegpa1 fsp fhalfp vss sky130_fd_pr__res_high_po w=1.41 l=5.41 $ outer part, 3/4 strip: one strip across three in series
xfixdegpa2 fsp fpa1 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpa3 fpa1 fpa2 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpa4 fpa2 fhalfp vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpb1 fhalfp fsegmidp vss sky130_fd_pr__res_high_po w=1.41 l=5.41 $ segment, two 3/4 networks in series
xfixdegpb2 fhalfp fpb1 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpb3 fpb1 fpb2 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpb4 fpb2 fsegmidp vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpc1 fsegmidp fmp vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpc2 fsegmidp fpc1 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpc3 fpc1 fpc2 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegpc4 fpc2 fmp vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegna1 fsn fhalfn vss sky130_fd_pr__res_high_po w=1.41 l=5.41 $ copy of the p half
xfixdegna2 fsn fna1 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegna3 fna1 fna2 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegna4 fna2 fhalfn vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegnb1 fhalfn fsegmidn vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegnb2 fhalfn fnb1 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegnb3 fnb1 fnb2 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegnb4 fnb2 fsegmidn vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegnc1 fsegmidn fmn vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegnc2 fsegmidn fnc1 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegnc3 fnc1 fnc2 vss sky130_fd_pr__res_high_po w=1.41 l=5.41
xfixdegnc4 fnc2 fmn vss sky130_fd_pr__res_high_po w=1.41 l=5.41

xfixswitch fmp vdd fmn vss sky130_fd_pr__nfet_01v8 w=31.08 l=0.15 ad=9.01 as=9.01 pd=62.74 ps=62.74 $ always on, 74 x slice switch so Ron keeps its share of R

* fixed tuning devices
* Each shunts the segment of its half on the string side of the switch, at 4/3 of the gm cell's
* W so that the device keeps its share of the segment. Three fingers near the gm cell's finger
* width track its device within 1.5 % over corners and codes, where two wider fingers drift by 4 %.
xfixtunep1 fhalfp vtune fmp vss sky130_fd_pr__nfet_01v8_lvt w=4.622 l=1 ad=1.34 as=1.34 pd=9.824 ps=9.824 $ first of three fingers, 4/3 x the gm cell's 10.4 um per half
xfixtunep2 fhalfp vtune fmp vss sky130_fd_pr__nfet_01v8_lvt w=4.622 l=1 ad=1.34 as=1.34 pd=9.824 ps=9.824
xfixtunep3 fhalfp vtune fmp vss sky130_fd_pr__nfet_01v8_lvt w=4.622 l=1 ad=1.34 as=1.34 pd=9.824 ps=9.824
xfixtunen1 fmn vtune fhalfn vss sky130_fd_pr__nfet_01v8_lvt w=4.622 l=1 ad=1.34 as=1.34 pd=9.824 ps=9.824 $ copy of the p half's device
xfixtunen2 fmn vtune fhalfn vss sky130_fd_pr__nfet_01v8_lvt w=4.622 l=1 ad=1.34 as=1.34 pd=9.824 ps=9.824
xfixtunen3 fmn vtune fhalfn vss sky130_fd_pr__nfet_01v8_lvt w=4.622 l=1 ad=1.34 as=1.34 pd=9.824 ps=9.824

* switched slices, 1, 2 and 4 units
xslice1 vdd vss inp inn xp xn q_code0 pbias nbias vtune booquad_gm2_slice
xslice2a vdd vss inp inn xp xn q_code1 pbias nbias vtune booquad_gm2_slice
xslice2b vdd vss inp inn xp xn q_code1 pbias nbias vtune booquad_gm2_slice
xslice4a vdd vss inp inn xp xn q_code2 pbias nbias vtune booquad_gm2_slice
xslice4b vdd vss inp inn xp xn q_code2 pbias nbias vtune booquad_gm2_slice
xslice4c vdd vss inp inn xp xn q_code2 pbias nbias vtune booquad_gm2_slice
xslice4d vdd vss inp inn xp xn q_code2 pbias nbias vtune booquad_gm2_slice

* PMOS sources, 121.6 uA per side
* 12.16 pbias units feed 71.6 uA of tails for all 81 units and a branch of five cmfb units.
xpsrcp xp pbias ptopp vdd sky130_fd_pr__pfet_01v8_lvt w=121.6 l=1 ad=35.26 as=35.26 pd=243.78 ps=243.78 $ gm/ID 9 (1 uA/um), 12.16 x pbias unit at its L of 1
xpsrcn xn pbias ptopn vdd sky130_fd_pr__pfet_01v8_lvt w=121.6 l=1 ad=35.26 as=35.26 pd=243.78 ps=243.78 $ gm/ID 9, copy of xpsrcp
xpdegp vdd ptopp vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ 1.23 kohm on a drawn width, L scaled for the end resistance, 0.15 V at 121.6 uA
xpdegn vdd ptopn vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ copy of xpdegp

* PMOS cascodes
xpcasp outp pcas xp vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ gm/ID 11 (1 uA/um), five pcas units at its L of 0.5
xpcasn outn pcas xn vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ gm/ID 11, copy of xpcasp

* NMOS cascodes
xncasp outp ncas nmidp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 14 (2.5 uA/um), five ncas units at its L of 0.5
xncasn outn ncas nmidn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 14, copy of xncasp

* NMOS sinks at cmfb, 50 uA per side
* Repeat the cmfb unit five times per side so that the sink is an exact multiple of the CMFB diode.
xsinkp1 nmidp cmfb nbotp1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegp1a nbotp1 ndegp1mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42 $ first of two strips, 25 kohm with their heads, the CMFB diode's strips
xndegp1b ndegp1mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkp2 nmidp cmfb nbotp2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegp2a nbotp2 ndegp2mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegp2b ndegp2mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkp3 nmidp cmfb nbotp3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegp3a nbotp3 ndegp3mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegp3b ndegp3mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkp4 nmidp cmfb nbotp4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegp4a nbotp4 ndegp4mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegp4b ndegp4mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkp5 nmidp cmfb nbotp5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegp5a nbotp5 ndegp5mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegp5b ndegp5mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkn1 nmidn cmfb nbotn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegn1a nbotn1 ndegn1mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegn1b ndegn1mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkn2 nmidn cmfb nbotn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegn2a nbotn2 ndegn2mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegn2b ndegn2mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkn3 nmidn cmfb nbotn3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegn3a nbotn3 ndegn3mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegn3b ndegn3mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkn4 nmidn cmfb nbotn4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegn4a nbotn4 ndegn4mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegn4b ndegn4mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xsinkn5 nmidn cmfb nbotn5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb unit, gm/ID 16 at 2.5 uA/um; lvt for low flicker and a low cmfb node, L 0.5 keeps the cmfb pole high
xndegn5a nbotn5 ndegn5mid vss sky130_fd_pr__res_high_po w=0.69 l=25.42
xndegn5b ndegn5mid vss vss sky130_fd_pr__res_high_po w=0.69 l=25.42

* replica leg into cmfb
* Two fifths of one side's fold, source less all tails, leaves what the two cmfb diode units must
* sink at balance. Two parallel strings of five copies of xpdegp give 2.5 x its value, heads included.
xrrep1a vdd reptopa1 vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ copy of xpdegp, first string of five in series
xrrep2a reptopa1 reptopa2 vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ series copy of xpdegp
xrrep3a reptopa2 reptopa3 vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ series copy of xpdegp
xrrep4a reptopa3 reptopa4 vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ series copy of xpdegp
xrrep5a reptopa4 reptop vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ series copy of xpdegp
xrrep1b vdd reptopb1 vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ second string, in parallel with the first
xrrep2b reptopb1 reptopb2 vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ series copy of xpdegp
xrrep3b reptopb2 reptopb3 vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ series copy of xpdegp
xrrep4b reptopb3 reptopb4 vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ series copy of xpdegp
xrrep5b reptopb4 reptop vss sky130_fd_pr__res_high_po w=2.85 l=9.59 $ series copy of xpdegp
xrepsrc repfold pbias reptop vdd sky130_fd_pr__pfet_01v8_lvt w=48.64 l=1 ad=14.11 as=14.11 pd=97.86 ps=97.86 $ two fifths of xpsrcp, gm/ID 9 at 1 uA/um; L 1 of the unit
xrepcas cmfb pcas repfold vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 2.8 pcas units, gm/ID 11 at 0.7 uA/um; wider than two fifths of xpcasp so it still holds repfold at ss, where cmfb rises near the fold
xrepinp repfold inp reptail vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=1 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ fifth of xfixinp, gm/ID 16 at 1.25 uA/um; puts reptail at the pair's source voltage
xrepinn repfold inn reptail vss sky130_fd_pr__nfet_01v8_lvt w=10.4 l=1 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ fifth of xfixinn; with xrepinp the input swing cancels in the sum
* Copy two fifths of 13 half units and seven slice tails as five half units and four slice tails.
xreptail1 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ ntail half unit, degenerated as the fixed tails
xreptail2 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xreptail3 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xreptail4 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xreptail5 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrreptail1 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ 14 kohm
xrreptail2 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrreptail3 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrreptail4 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrreptail5 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrepslice1top1 reptail nbias repslice1top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of a slice tail stack, first finger of the top
xrepslice1top2 reptail nbias repslice1top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepslice1a repslice1top nbias repslice1a vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ upper of the three narrow devices
xrepslice1b repslice1a nbias repslice1b vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ middle
xrepslice1c repslice1b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ bottom
xrepslice2top1 reptail nbias repslice2top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepslice2top2 reptail nbias repslice2top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepslice2a repslice2top nbias repslice2a vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xrepslice2b repslice2a nbias repslice2b vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xrepslice2c repslice2b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xrepslice3top1 reptail nbias repslice3top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepslice3top2 reptail nbias repslice3top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepslice3a repslice3top nbias repslice3a vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xrepslice3b repslice3a nbias repslice3b vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xrepslice3c repslice3b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xrepslice4top1 reptail nbias repslice4top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepslice4top2 reptail nbias repslice4top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepslice4a repslice4top nbias repslice4a vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xrepslice4b repslice4a nbias repslice4b vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xrepslice4c repslice4b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48

* common-mode feedback
xcmfb vdd vss senp senn vcm cmfb nbias booquad_cmfb
.ends booquad_gm2
