* booquad gm2, cut down for the tests
.subckt booquad_gm2 vdd vss inp inn outp outn senp senn vcm q_code0 q_code1 q_code2 pbias pcas ncas nbias ntail
+ vtune
xfixinp1 xn inp fsp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1
xslice1 vdd vss inp inn xp xn q_code0 pbias nbias vtune booquad_gm2_slice
xcmfb vdd vss senp senn vcm cmfb nbias booquad_cmfb
.ends booquad_gm2

.subckt booquad_gm2_slice vdd vss inp inn xp xn en pbias nbias vtune
xinp xn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=0.71 l=1
xdegpa sp degp1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xtunep1 halfp vtune tunep1 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1
.ends booquad_gm2_slice

.subckt booquad_cmfb vdd vss senp senn vcm cmfb nbias
xdiode1 diodemid1 cmfb diodebot1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
.ends booquad_cmfb
