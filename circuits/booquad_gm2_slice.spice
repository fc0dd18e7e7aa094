* booquad gm2 unit slice

* Drains cross to the fold nodes: the inp device pulls on xn, so outp rises with inp.
* pbias has no use here and stays unconnected.
.subckt booquad_gm2_slice vdd vss inp inn xp xn en pbias nbias vtune

* input pair
xinp xn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=0.71 l=1 ad=0.206 as=0.206 pd=2.0 ps=2.0 $ gm/ID 16 (1.25 uA/um), the gm cell pair's 40 um over 56.5 at its L of 1
xinn xp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=0.71 l=1 ad=0.206 as=0.206 pd=2.0 ps=2.0 $ gm/ID 16, copy of xinp

* split tails
* Each tail is a stack of three narrow nbias devices for 0.88 uA under a wide top device on the
* same gate. A single device this narrow drifts by 12 % against the half unit over the corners,
* the stack by 4 %. The wide top runs near weak inversion, so it holds the stack's drain where
* the three below keep the current, and the tail's output conductance falls 2.7 to 5.5 times
* over the corners and crossings. An off slice then keeps under 1 % of an on slice's Gm, since
* the open switch leaves only that conductance at each half's source. The top's drain adds
* capacitance there, so at 1 MHz an off slice passes 8 % of an on slice's Gm at tt (5 % without).
xtailtopp1 sp nbias tailp0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ first of two fingers of the top, W/L 16 against 0.33 below; L 1 for its output resistance
xtailtopp2 sp nbias tailp0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailp1 tailp0 nbias tailp1 vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ gm/ID 16 at 0.45 uA/um per stack; W 1.95 holds the current within 0.5 % of the stack without its top, L 2 of the unit
xtailp2 tailp1 nbias tailp2 vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ middle of the stack
xtailp3 tailp2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ bottom of the stack
xtailtopn1 sn nbias tailn0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the xtailp stack, top
xtailtopn2 sn nbias tailn0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailn1 tailn0 nbias tailn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xtailn2 tailn1 nbias tailn2 vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48
xtailn3 tailn2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=2 ad=0.566 as=0.566 pd=4.48 ps=4.48

* degeneration halves and midpoint switch
* Each half copies the gm cell's half at 56.5 x its resistance: three strips outside and a segment
* of six. The slice differs from the gm cell in three ways that area forces: strips of w 0.35
* instead of 1.41, a narrow pair, and a stack of three narrow tuning devices instead of one wide one.
* The strips are 4 % short of the scaled value to make up the narrow pair's lower gm/ID and the
* tail conductance, so that one slice moves gm2 by 1.25 % at the mid code.
xdegpa sp degp1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2 $ first of nine strips: three outside, then the segment of six that the tuning stack shunts
xdegpb degp1 degp2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegpc degp2 halfp vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegpd halfp degp4 vss sky130_fd_pr__res_high_po w=0.35 l=27.2 $ first of the segment
xdegpe degp4 degp5 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegpf degp5 degp6 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegpg degp6 degp7 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegph degp7 degp8 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegpi degp8 midp vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegna sn degn1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2 $ copy of the xdegp string
xdegnb degn1 degn2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegnc degn2 halfn vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegnd halfn degn4 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegne degn4 degn5 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegnf degn5 degn6 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegng degn6 degn7 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegnh degn7 degn8 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xdegni degn8 midn vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xswitch midp en midn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ triode, Ron 3 kohm is 0.7 % of R; minimum W and L keep the midpoint light

* tuning stacks
* Three devices of W 0.7 in series follow the gm cell's wide device within 5 % over codes at
* 27 C and 125 C and within 13 % at -40 C, where one device of W 0.42 and L 2.3 strays by 30 %.
xtunep1 halfp vtune tunep1 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ top of the p half's stack, on the string side of the switch
xtunep2 tunep1 vtune tunep2 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtunep3 tunep2 vtune midp vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtunen1 midn vtune tunen1 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ copy of the p half's stack
xtunen2 tunen1 vtune tunen2 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtunen3 tunen2 vtune halfn vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends booquad_gm2_slice
