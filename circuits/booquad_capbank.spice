* booquad switched capacitor array

.subckt booquad_capbank outp outn vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4

* add the grounded fixed part
* Each 1.00 pF is drawn as two halves of 15.65 um, so that it fits the unit pitch of the
* common-centroid grid; two halves keep the area and perimeter of one 22.21 um cell to 0.01 %.
xfixedp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.50 pF, half of the common-mode load that sets the CM loop crossover
xfixedp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.50 pF, half of the common-mode load that sets the CM loop crossover
xfixedn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.50 pF, half of the common-mode load that sets the CM loop crossover
xfixedn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.50 pF, half of the common-mode load that sets the CM loop crossover

* float half the fixed part from outp
* Both halves are split into eight cells because the MIM generator stops at 30 um a side.
* The cells are 17.25 um, not 18.14, because the drawn arrays carry about 2 pF more per output
* than the estimate (wiring, and the met4 over met3 that the extraction adds under each MIM);
* with 18.14 the trim landed four codes lower and left the slow corner two codes of room.
xfloatp1 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatp2 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatp3 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatp4 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatp5 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatp6 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatp7 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatp8 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF

* float the other half from outn
xfloatn1 outn outp sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatn2 outn outp sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatn3 outn outp sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatn4 outn outp sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatn5 outn outp sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatn6 outn outp sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatn7 outn outp sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF
xfloatn8 outn outp sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ 0.607 pF, one eighth of 4.86 pF

* switch the binary bits
* When a bit is off, its PMOS ties the bottom plate to the top plate. The plate then
* follows the output at DC, so neither junction can forward-bias and the off bit adds
* only its plate and junction parasitics, with no lossy floating node to move Q.
* The PMOS well sits on the output, since the array has no vdd pin.

* switch bit 0 on outp
xbit0p1 outp bottom0p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch0p bottom0p cap_code0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass0p bottom0p cap_code0 outp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 0 on outn
xbit0n1 outn bottom0n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch0n bottom0n cap_code0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass0n bottom0n cap_code0 outn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 1 on outp
xbit1p1 outp bottom1p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit1p2 outp bottom1p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch1p bottom1p cap_code1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass1p bottom1p cap_code1 outp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 1 on outn
xbit1n1 outn bottom1n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit1n2 outn bottom1n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch1n bottom1n cap_code1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass1n bottom1n cap_code1 outn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 2 on outp
xbit2p1 outp bottom2p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit2p2 outp bottom2p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit2p3 outp bottom2p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit2p4 outp bottom2p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch2p bottom2p cap_code2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass2p bottom2p cap_code2 outp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 2 on outn
xbit2n1 outn bottom2n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit2n2 outn bottom2n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit2n3 outn bottom2n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit2n4 outn bottom2n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch2n bottom2n cap_code2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass2n bottom2n cap_code2 outn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 3 on outp
xbit3p1 outp bottom3p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3p2 outp bottom3p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3p3 outp bottom3p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3p4 outp bottom3p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3p5 outp bottom3p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3p6 outp bottom3p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3p7 outp bottom3p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3p8 outp bottom3p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch3p bottom3p cap_code3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass3p bottom3p cap_code3 outp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 3 on outn
xbit3n1 outn bottom3n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3n2 outn bottom3n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3n3 outn bottom3n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3n4 outn bottom3n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3n5 outn bottom3n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3n6 outn bottom3n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3n7 outn bottom3n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit3n8 outn bottom3n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch3n bottom3n cap_code3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass3n bottom3n cap_code3 outn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 4 on outp
xbit4p1 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p2 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p3 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p4 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p5 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p6 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p7 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p8 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p9 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p10 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p11 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p12 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p13 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p14 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p15 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4p16 outp bottom4p sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch4p bottom4p cap_code4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass4p bottom4p cap_code4 outp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

* switch bit 4 on outn
xbit4n1 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n2 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n3 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n4 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n5 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n6 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n7 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n8 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n9 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n10 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n11 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n12 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n13 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n14 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n15 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xbit4n16 outn bottom4n sky130_fd_pr__cap_mim_m3_1 w=18.29 l=18.29 $ 0.68 pF unit
xswitch4n bottom4n cap_code4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ triode switch, W scaled with weight for Ron x C of 1.2 ns at ss 125 C, L minimum
xbypass4n bottom4n cap_code4 outn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate tie, minimum lvt device, 70 kohm at worst is enough

.ends booquad_capbank
