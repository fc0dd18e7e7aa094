* booquad gm2 unit slice

* Drains cross to the fold nodes: the inp device pulls on xn, so outp rises with inp.
* pbias has no use here and stays unconnected.
.subckt booquad_gm2_slice vdd vss inp inn xp xn en pbias nbias

* input pair
xinp xn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=0.71 l=1 ad=0.206 as=0.206 pd=2.0 ps=2.0 $ gm/ID 16 (1.25 uA/um), the gm cell pair's 40 um over 56.5 at its L of 1
xinn xp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=0.71 l=1 ad=0.206 as=0.206 pd=2.0 ps=2.0 $ gm/ID 16, copy of xinp

* split tails
* Each tail is a stack of three narrow nbias devices for 0.88 uA. A single device this narrow
* drifts by 12 % against the half unit over the corners, the stack by 4 %.
xtailp1 sp nbias tailp1 vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ gm/ID 16 at 0.46 uA/um per stack; W 1.9 trims the stack to 0.176 half unit, L 2 of the unit
xtailp2 tailp1 nbias tailp2 vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ middle of the stack
xtailp3 tailp2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ bottom of the stack
xtailn1 sn nbias tailn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ copy of the xtailp stack, top
xtailn2 tailn1 nbias tailn2 vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ middle of the stack
xtailn3 tailn2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ bottom of the stack

* degeneration halves and midpoint switch
* Halves of 161.7 kohm and the 3 kohm switch make 326.4 kohm, 56.5 x 6.30 kohm less 8 %.
* The 8 % makes up the narrow pair's lower gm/ID and the tail conductance, so a slice equals 1/74 of the fixed pair.
xdegpa sp degp1 vss sky130_fd_pr__res_high_po w=0.35 l=17.09 $ first of nine strips, 161.7 kohm with their heads; 17.09 um sits within 1 % of the fixed strips' length, so both share one row
xdegpb degp1 degp2 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegpc degp2 degp3 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegpd degp3 degp4 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegpe degp4 degp5 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegpf degp5 degp6 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegpg degp6 degp7 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegph degp7 degp8 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegpi degp8 midp vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegna sn degn1 vss sky130_fd_pr__res_high_po w=0.35 l=17.09 $ copy of the xdegp string
xdegnb degn1 degn2 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegnc degn2 degn3 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegnd degn3 degn4 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegne degn4 degn5 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegnf degn5 degn6 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegng degn6 degn7 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegnh degn7 degn8 vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xdegni degn8 midn vss sky130_fd_pr__res_high_po w=0.35 l=17.09
xswitch midp en midn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ triode, Ron 3 kohm is 0.7 % of R; minimum W and L keep the midpoint light
.ends booquad_gm2_slice
