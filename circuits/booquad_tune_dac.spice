* booquad tuning DAC

.subckt booquad_tune_dac vdd vss vcm enable tune_code0 tune_code1 tune_code2 tune_code3 tune_code4 tune_code5 tune_code6 nbias ntail vtune

* pair source replica
xreplicafeed replicadrain enableb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the replica when enable is low; Ron drops millivolts at 1.25 uA
xreplica replicadrain vcm replica vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pair's 1.25 uA/um at its L of 1, gate at vcm: replica sits where the pair's sources sit
xreplicasink replica ntail replicafoot vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ quarter of an ntail half unit, 1.25 uA, so the density follows the tails
xreplicafoota replicafoot replicafoot1 vss sky130_fd_pr__res_high_po w=0.69 l=28.61 $ first of four tail strips, 56 kohm for the quarter unit
xreplicafootb replicafoot1 replicafoot2 vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xreplicafootc replicafoot2 replicafoot3 vss sky130_fd_pr__res_high_po w=0.69 l=28.61
xreplicafootd replicafoot3 vss vss sky130_fd_pr__res_high_po w=0.69 l=28.61

* threshold replica
* Every unit current ends here, either through the string or straight from the dump, so the
* five fingers carry 63 units whatever the code and the step at each exponent stays clean.
xthreshold1 threshold threshold replica vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tuning device's L of 1 at 0.06 uA/um: the low density leaves more of the mid-code overdrive to the string, where the PTAT unit moves it
xthreshold2 threshold threshold replica vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthreshold3 threshold threshold replica vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthreshold4 threshold threshold replica vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthreshold5 threshold threshold replica vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* return the units' current
* The threshold fingers' 1.0 uA would otherwise leave the replica short of its density.
xreturn1 replica nbias return1 vss sky130_fd_pr__nfet_01v8_lvt w=2.16 l=2 ad=0.626 as=0.626 pd=4.9 ps=4.9 $ stack of three nbias devices for 63 units; a stack drifts less than one narrow copy
xreturn2 return1 nbias return2 vss sky130_fd_pr__nfet_01v8_lvt w=2.16 l=2 ad=0.626 as=0.626 pd=4.9 ps=4.9 $ middle of the stack
xreturn3 return2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.16 l=2 ad=0.626 as=0.626 pd=4.9 ps=4.9 $ bottom of the stack

* local mirror for the units
xmirror1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ first of eight mantissa units as the diode, 152 nA at 27 C from the PTAT core
xmirror2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xmirror3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xmirror4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xmirror5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xmirror6 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xmirror7 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xmirror8 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xmirroroff mirror enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the units' gate to vdd when enable is low
xmirrorfeed corefeed enable mirrorfeed vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cuts the core's reference when enable is low
xmirrorfeed1 mirrorfeed nbias mirrorfeed1 vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=2 ad=0.133 as=0.133 pd=1.5 ps=1.5 $ stack of five nbias devices, 127 nA for the core's reference
xmirrorfeed2 mirrorfeed1 nbias mirrorfeed2 vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=2 ad=0.133 as=0.133 pd=1.5 ps=1.5
xmirrorfeed3 mirrorfeed2 nbias mirrorfeed3 vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=2 ad=0.133 as=0.133 pd=1.5 ps=1.5
xmirrorfeed4 mirrorfeed3 nbias mirrorfeed4 vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=2 ad=0.133 as=0.133 pd=1.5 ps=1.5
xmirrorfeed5 mirrorfeed4 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=2 ad=0.133 as=0.133 pd=1.5 ps=1.5

* PTAT unit current
* A triode device's conductance falls with mobility at a held overdrive, so the units carry a
* current that rises with temperature: the mirror diode sinks the drain current of eight wide
* devices whose sources sit on a resistor below one diode at eight times their density, less a
* fixed push from the nbias reference. The units then rise by 0.32 %/K, and a held code holds
* a gm cell's Gm within 3.5 % from -40 to 125 C, where a fixed unit let it move by 12 %.
xcoremirror1 corefeed corefeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ mantissa unit as a diode for the nbias reference, four share its 127 nA
xcoremirror2 corefeed corefeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcoremirror3 corefeed corefeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcoremirror4 corefeed corefeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcorestart core corefeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ 29 nA that keeps the core out of its zero-current state, so it needs no start-up circuit
xcorepush mirror corefeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ 29 nA fixed, taken from the PTAT current, which steepens the units' rise with temperature
xcoreloop1 core mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ eight units copy the mirror diode back into the core diode
xcoreloop2 core mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcoreloop3 core mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcoreloop4 core mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcoreloop5 core mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcoreloop6 core mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcoreloop7 core mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcoreloop8 core mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xcore core core vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 183 nA at 23 nA/um, gm/ID 24: weak inversion, where the density ratio gives a drop of n kT/q ln 8
xcoreout1 coredrain core coresource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ first of eight copies of the diode at an eighth of its density
xcoreout2 coredrain core coresource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcoreout3 coredrain core coresource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcoreout4 coredrain core coresource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcoreout5 coredrain core coresource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcoreout6 coredrain core coresource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcoreout7 coredrain core coresource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcoreout8 coredrain core coresource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcorecas mirror vcm coredrain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at vcm puts the copies' drains at the diode's 0.36 V; without it Gm moved 1.8 % over the supply range
xcoreres1 coresource coresource1 vss sky130_fd_pr__res_high_po w=0.69 l=93 $ first of eight strips, the string's width; this l sets the mid-code Gm, so trim it here on all eight alike
xcoreres2 coresource1 coresource2 vss sky130_fd_pr__res_high_po w=0.69 l=93
xcoreres3 coresource2 coresource3 vss sky130_fd_pr__res_high_po w=0.69 l=93
xcoreres4 coresource3 coresource4 vss sky130_fd_pr__res_high_po w=0.69 l=93
xcoreres5 coresource4 coresource5 vss sky130_fd_pr__res_high_po w=0.69 l=93
xcoreres6 coresource5 coresource6 vss sky130_fd_pr__res_high_po w=0.69 l=93
xcoreres7 coresource6 coresource7 vss sky130_fd_pr__res_high_po w=0.69 l=93
xcoreres8 coresource7 vss vss sky130_fd_pr__res_high_po w=0.69 l=93
* kick the units' gate after enable
* The units' gate starts from vdd, and on the core's current alone its several pF took 26 us
* to settle. Until three sense units outrun one reference unit, the kick pulls it down.
xkicksense1 kick mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ three units carry 44 to 75 nA once the units conduct, against the reference's 29 nA
xkicksense2 kick mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xkicksense3 kick mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xkickfeed kickref corefeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ one unit of the nbias reference, 29 nA
xkickrefdiode kickref kickref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns the reference into a sink on kick
xkickref kick kickref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickoff kick enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds kick high, and the kick off, while enable is low
xkickbp kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xkickbn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick mirror kickb kicklimit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch of the kick
xkicklimit kicklimit nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ a quarter of an nbias half unit, 1.3 uA, so the gate falls without running far past its level

xcoreoff core enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the core off when enable is low
xcorefeedoff corefeed enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the reference's gate to vdd when enable is low

* base of the mantissa
* Thirty-two units always feed the bus, the 32 of (32 + m).
xbase1 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ mantissa unit, gm/ID 14 at 19 nA/um; L 8 for matching between the bit groups
xbase2 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase3 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase4 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase5 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase6 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase7 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase8 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase9 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase10 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase11 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase12 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase13 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase14 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase15 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase16 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase17 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase18 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase19 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase20 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase21 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase22 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase23 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase24 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase25 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase26 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase27 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase28 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase29 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase30 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase31 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xbase32 bus mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42

* mantissa bits
* Bit k owns 2^k units, which feed the bus when the bit is high and the dump otherwise.
xweight0_1 group0 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42

xweight1_1 group1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight1_2 group1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42

xweight2_1 group2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight2_2 group2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight2_3 group2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight2_4 group2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42

xweight3_1 group3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight3_2 group3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight3_3 group3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight3_4 group3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight3_5 group3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight3_6 group3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight3_7 group3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight3_8 group3 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42

xweight4_1 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_2 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_3 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_4 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_5 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_6 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_7 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_8 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_9 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_10 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_11 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_12 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_13 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_14 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_15 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42
xweight4_16 group4 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.42 ps=2.42

* steer the mantissa
xsteer0 group0 code0b bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the bus; L 0.5 keeps the off leakage far below one unit at 125 C
xdump0 group0 tune_code0 threshold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump
xsteer1 group1 code1b bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump1 group1 tune_code1 threshold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer2 group2 code2b bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump2 group2 tune_code2 threshold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer3 group3 code3b bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump3 group3 tune_code3 threshold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer4 group4 code4b bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump4 group4 tune_code4 threshold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* select the exponent's tap
* The bus enters the string at tap 2^e and vtune is read at the top, where no current flows above
* the tap, so Vov = (32 + m) I_u 2^e R_u and one sense path serves every exponent.
xselect0 bus select0b tap1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1 keeps its drop at 63 units small against the top code's headroom
xselect1 bus select1b tap2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect2 bus select2b tap4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect3 bus select3b vtune vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string and output filter
* The string's 0.5 Mohm seen from vtune and the MIM capacitor with the gates form the RC on
* vtune, so the output needs no buffer.
xstring1 threshold string1 vss sky130_fd_pr__res_high_po w=0.69 l=73.7 $ first of sixteen strips, two per R_u of 64 kohm; this l sets V_u, so trim the mid code here on all sixteen alike
xstring2 string1 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=73.7 $ strip 2 of 16, R_u up to tap1
xstring3 tap1 string3 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring4 string3 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=73.7 $ strip 4 of 16, 2 R_u up to tap2
xstring5 tap2 string5 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring6 string5 string6 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring7 string6 string7 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring8 string7 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=73.7 $ strip 8 of 16, 4 R_u up to tap4
xstring9 tap4 string9 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring10 string9 string10 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring11 string10 string11 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring12 string11 string12 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring13 string12 string13 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring14 string13 string14 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring15 string14 string15 vss sky130_fd_pr__res_high_po w=0.69 l=73.7
xstring16 string15 vtune vss sky130_fd_pr__res_high_po w=0.69 l=73.7 $ strip 16 of 16, 8 R_u up to vtune
xfilter vtune vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF, half the gates' load: it holds the RC when fewer gates hang on vtune and spreads a steering glitch

* pull vtune down when disabled
xvtuneoff vtune enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds vtune at vss; L 0.5 keeps its leakage off the string when enabled

* invert the mantissa bits
xinvcode0bp code0b tune_code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ every gate here has L 0.5: at ff and 125 C an L 0.15 inverter leaked 80 nA
xinvcode0bn code0b tune_code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvcode1bp code1b tune_code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinvcode1bn code1b tune_code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvcode2bp code2b tune_code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinvcode2bn code2b tune_code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvcode3bp code3b tune_code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinvcode3bn code3b tune_code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvcode4bp code4b tune_code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinvcode4bn code4b tune_code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* invert the exponent bits
xinvcode5bp code5b tune_code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinvcode5bn code5b tune_code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvcode6bp code6b tune_code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinvcode6bn code6b tune_code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decode the exponent
* Each NAND goes low for its own exponent and turns its tap switch on.
xnandselect0bpa select0b code6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect0bpb select0b code5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect0bna select0b code6b select0bmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect0bnb select0bmid code5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect1bpa select1b code6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect1bpb select1b tune_code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect1bna select1b code6b select1bmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect1bnb select1bmid tune_code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect2bpa select2b tune_code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect2bpb select2b code5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect2bna select2b tune_code6 select2bmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect2bnb select2bmid code5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect3bpa select3b tune_code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect3bpb select3b tune_code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect3bna select3b tune_code6 select3bmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xnandselect3bnb select3bmid tune_code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42

* invert enable
xinvenablebp enableb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42
xinvenablebn enableb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends booquad_tune_dac
