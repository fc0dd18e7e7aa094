* booquad folded-cascode transconductor

.subckt booquad_ota vdd vss inp inn outp outn cmfb pbias pcas ncas nbias ntail vtune

* input pair and degeneration
* Every resistor is listed strip by strip as drawn. Each strip brings its own res_high_po head,
* so each strip's l is cut until the string with its heads keeps the single device's value.
xinp1 foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ first of eight 5 um fingers, listed as drawn because one 40 um device sits in another model bin, 2.5 mV off at the pair's source, which is 8 % of the tuning overdrive at code 0; eight give gm/ID 16 at 1.25 uA/um and gm1 800 uS, L 1 lowers VGS for tail headroom
xinp2 foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp3 foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp4 foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp5 foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp6 foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp7 foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp8 foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn1 foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xinp1 to xinp8
xinn2 foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn3 foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn4 foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn5 foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn6 foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn7 foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn8 foldp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdegena srcp halfp vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ first of six strips, three per half about the midpoint; each half is one strip plus two shunted by its tuning device
xdegenb halfp segp vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ strip 2 of 6, first of the p segment
xdegenc segp degenmid vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ strip 3 of 6, second of the p segment
xdegend degenmid segn vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ strip 4 of 6, first of the n segment
xdegene segn halfn vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ strip 5 of 6, second of the n segment
xdegenf halfn srcn vss sky130_fd_pr__res_high_po w=1.41 l=5.52 $ strip 6 of 6

* tuning devices
* Each shunts the two strips of its half next to the midpoint, the AC virtual ground. The split
* tails leave the midpoint without DC current, so the devices carry signal only and add no flicker.
xtunep1 halfp vtune degenmid vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ triode, first of two fingers; W 10.4 per half puts R_ds near the segment's 3.1 kohm at the mid code and Gm at 203.3 uS
xtunep2 halfp vtune degenmid vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ finger 2 of 2
xtunen1 degenmid vtune halfn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ copy of the p half's device; lvt at L 1 keeps the strong end's overdrive low
xtunen2 degenmid vtune halfn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ finger 2 of 2

* split tails
* Each tail is ten ntail half units over ten parallel 14 kohm strips, 0.067 V at 5 uA, which
* takes 60 % of the tails' noise power. Each side keeps its own foot: a foot shared by both
* sides would leave the tails' differential noise undegenerated.
xtailp1 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ gm/ID 11.5 at 1.5 uA/um; lvt at L 2 for low flicker
xtailp2 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailp3 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailp4 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailp5 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailp6 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailp7 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailp8 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailp9 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailp10 srcp ntail tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrtailp1 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ 14 kohm; w 0.69 for matching
xrtailp2 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailp3 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailp4 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailp5 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailp6 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailp7 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailp8 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailp9 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailp10 tailpfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xtailn1 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ copy of the srcp side
xtailn2 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailn3 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailn4 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailn5 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailn6 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailn7 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailn8 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailn9 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailn10 srcn ntail tailnfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrtailn1 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ 14 kohm
xrtailn2 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailn3 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailn4 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailn5 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailn6 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailn7 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailn8 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailn9 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrtailn10 tailnfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61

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
* Half of one side's fold, source less tail, leaves what the two cmfb diode units must sink at
* balance, so the diodes copy the sinks' true share whatever the pbias to nbias ratio does.
* It is built from exact halves of the fold's own devices, because stacked copies with more area
* drifted by 1.4 % at ss_n40C_1v62.
xrrep1a vdd rrep1mid vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ two source resistors in series, 3.34 kohm, so the ends track; two strips like each source resistor
xrrep1b rrep1mid reptop1 vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ strip 2 of 2
xrrep2a reptop1 rrep2mid vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ second of two; two strips like each source resistor
xrrep2b rrep2mid reptop vss sky130_fd_pr__res_high_po w=2.85 l=6.05 $ strip 2 of 2
xrepsrc repfold pbias reptop vdd sky130_fd_pr__pfet_01v8_lvt w=43.9 l=1 ad=12.73 as=12.73 pd=88.38 ps=88.38 $ half of xsrcp less 2.4 %, which nulls the node common mode at tt; gm/ID 9 at 1 uA/um, L 1 of the unit
xrepcas cmfb pcas repfold vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 2.8 pcas units, gm/ID 11 at 0.7 uA/um; wider than half of xpcasp so it still holds repfold at ss, where cmfb rises near the fold
xrepinp1 repfold inp reptail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two fingers of the pair, a quarter of one side at gm/ID 16; puts reptail at the pair's source voltage
xrepinp2 repfold inp reptail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrepinn1 repfold inn reptail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xrepinp; with it the input swing cancels in the sum
xrepinn2 repfold inn reptail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreptail1 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ half of one side's tail, degenerated alike
xreptail2 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xreptail3 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xreptail4 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xreptail5 reptail ntail reptailfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrreptail1 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ 14 kohm
xrreptail2 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrreptail3 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrreptail4 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xrreptail5 reptailfoot vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61

.ends booquad_ota
