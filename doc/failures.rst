Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that was made.

Transconductor and common-mode feedback
---------------------------------------

Gm 12 % low with the planned resistor
   With R = 7.5 kohm the gm cell gave 176.5 uS instead of 200 uS. The lvt pair sits on a body at vss, and body effect lowers its effective gm. R was cut to 6.2 kohm (203 uS at tt).

Static common-mode error of 122 mV
   The CMFB tails were W = 1 um copies of the W = 4 um nbias unit and carried 2.14 uA instead of 2.5 uA, because the current density of nfet_01v8 moves with W (-14 % at 1 um, +8 % at 20 um, a change of model bin above 5 um). Tails and sinks are now repeated unit instances.

Stand-in bias 5 % high
   The PMOS sources of the block bench ran 5 % high, because the stand-in's NMOS feed sat at another VDS than the nbias unit. Every stand-in mirror was cascoded at ncas.

CMFB mirror 10 % off at ss_n40C_1v62
   With L = 0.5 the mirror output had 0.40 V across it against 0.75 V on its diode. Self-cascoded PMOS loads and mirror, and a self-cascode over the cmfb diode, fixed it.

CMFB sense pair near triode at ss_n40C_1v62
   A W = 4, L = 1 PMOS load needed so much VSG that the sense node fell to 0.54 V. W = 10, L = 0.5 loads with 5 kohm put it at 0.76 V.

Static common-mode error of 20 to 71 mV in the whole filter
   Each CMFB diode carried a current set by its own tails, while the sinks must carry the PMOS source less the tail, and these come from three unit types whose ratios move with corner. With 48 uS of CM gain a 1 uA imbalance is 20 mV. Each transconductor now has a replica leg (a quarter of a side's PMOS source less a quarter of its tail) that sources into cmfb exactly what one cmfb unit sinks at balance, and the DDA adds only the difference of its sense and reference currents. tt and ff now settle within 20 mV. The slow corners still sit 31 to 45 mV high, because the replica's PMOS cascode runs into triode under the high cmfb node.

CMFB diode copying the sinks 3.5 % low
   Its nfet_01v8 self-cascode left the diode unit's drain at 0.365 V against 0.455 V on the sinks, near triode. An nfet_01v8_lvt top device brings them within 0.5 %.

Quarter-tail replica drifting +2.9 % at ss_125C_1v62
   A W = 5 um copy moves against the W = 4 um unit with corner. One unit plus a stack of four W = 4.48 um devices tracks within 0.8 %.

gm2 tail replica 6 to 10 % low
   The wide fixed gm2 tail runs at a higher current density than a narrow copy. The copy was widened to match at tt, and it does not track at ss.

Noise twice the limit
   The first cut gave 214.7 uVrms at ss_125C_1v62 against 110. A per-device .noise breakdown showed the transconductor tails leading, mostly with flicker (gm3 tails 69 uV flicker against 28 uV white). The tails cannot be degenerated, because at ss_n40C_1v62 the pair's source falls to about 0.18 V at the input trough against a vdsat of 0.108 V. The nbias unit became two nfet_01v8_lvt W = 3.2 um, L = 2 um half units, which have a sixth of the flicker of nfet_01v8 at the same vdsat, and every nbias consumer and the bias reference use it (128.5 uVrms).

Narrow lvt slice tail drifting 12 %
   A single W = 0.84 um, L = 3 um nfet_01v8_lvt slice tail moved by up to -12 % against the half unit over corners. A stack of three W = 1.9 um, L = 2 um devices holds within 4 %.

Wider replica cascode of no help
   Widening the replica's PMOS cascode from 14 to 40 um lowered its vdsat and its drain by the same amount, so it stayed in triode. The cmfb unit was widened to W = 4 um instead, which lowers cmfb by 57 mV, and ss_125C_1v62 now settles.

Common mode 27 mV low at ff_n40C_1v98 and 33 mV high at ss_n40C_1v62
   The CMFB sense mirror's self-cascode let its output drain follow the cmfb node, so the mirror copied 3.25 % high at ff and 2.9 % low at ss_n40C_1v62. Its cascodes now have a fixed gate from a PMOS diode fed by nbias half units, and the copy is within 0.5 % at every corner. Every corner now settles within 20 mV. A residue of -16 to +7 mV remains in the gm cell alone (``python3 -m booquad.blocks gmcell_cm``), against the plan's 10 mV budget, because the replica leg sources about 1 % more than the sinks need.

Noise still 128.5 uVrms
   The nfet_01v8 cmfb-unit sinks of every folded cascode were the next flicker source. The cmfb unit became nfet_01v8_lvt W = 4 um, L = 0.5 um over 25 kohm, which also lowers the cmfb node by about 0.13 V and gives the replica cascode 0.2 V against a vdsat of 0.094 V at ss_n40C_1v62. With a wider buffer follower the noise is 113.5 uVrms, still above the limit.

Resistor over the lvt diode tracking the wrong thing
   A 42 kohm drop from the cmfb diode's gate to its drain tracks resistance, not VGS, so the diode's drain sat 84 mV below the sinks' drains at ss_125C_1v62 and 110 mV above at ff_n40C_1v98, and the sinks copied 1.6 % off. The diode now sits under an lvt cascode whose gate comes from a quarter-current copy of the ncas generator.

PMOS diode over the lvt diode in triode at -40 C
   A PMOS diode drop grew with VSG at -40 C and pushed the cmfb diode into triode (drain at 0.31 V, sinks 8.5 % off). Replaced by the local ncas copy.

Sense-mirror cascode bias too low
   The first bias for the L = 1 mirror cascodes left the mirror devices with 0.10 to 0.15 V. A W = 2 um, L = 4 um bias diode gives 0.20 to 0.28 V.

Buffer follower at W = 96 um
   A wider follower gains little gm at 125 C while its output keeps rising, to 0.462 V at ss_125C_1v62, above the output-level row. W = 48 um was kept.

Node common mode spread of 3 sigma 0.75 to 0.98 V under mismatch
   With 8 mismatch samples at tt_27C_1v80 node 1 had a sigma of 20 mV and node 2 of 42 mV. Each device's VT was moved by 1 mV in turn (a resistor by 1 %) and the change of both node common modes was weighed by the device's Pelgrom sigma from the kit's matching constants. This predicted 21 and 36 mV. Node 2, held by gm3's loop alone, was led by gm3's CMFB PMOS load and mirror (18 mV each), its four CMFB tails (16 mV), the replica tails (12 mV), the replica source (10 mV) and the cmfb diode (7 mV). The fold's own tails, sources and sinks gave only 6.7 mV together. Every one of the leading errors is a current into the cmfb diode, divided by the CMFB pair's transconductance, so the count of sinks per diode does not enter. The CMFB tails became quarter units, which halves the mirror and pair currents, the mirror got 20 kohm of degeneration, the diode became two units with a replica of half a side instead of a quarter, and the pair gain rose 2.9 times (degeneration 246 to 53 kohm). The cm loop gain then rose 1.4 times, with 66 deg of phase margin left at ff_n40C_1v98, because the second diode unit also lifts the cmfb pole. gm2 follows with two diode units and a replica of two fifths of a side. The supply rose by 51 uA at tt. With the same 8 samples the predicted sigma of node 2 is 11 mV, and the 3 sigma span is 0.854 to 0.929 V at tt_27C_1v80 and 0.861 to 0.948 V at ss_n40C_1v62.

Cascode bias on the load resistors starving the diode's gate source
   With 0.3 V of degeneration under the sense load and mirror, the cascode-bias diode and the gate-generator source were moved onto the two load resistors to keep the mirror's VDS. At ss_125C_1v62 the gate source was then left 0.27 V against a vdsat of 0.42 V and gave 1.94 uA instead of 2.34 uA, so the mirror copied 7 % high and the diode drains sat 118 mV below the sinks', and both nodes fell to 0.85 V. Both devices are back at vdd, the degeneration is 0.1 V, and a narrower bias diode (W = 1.4 um) raises the cascode gate drop by that much.

Stacked replica copies drifting 1.4 %
   A replica tail of ten quarter-unit stacks and a source of two stacked W = 90 um devices had four times the area of plain halves, but at ss_n40C_1v62 the stacks ran 1.4 % high and 1.3 % low against the fold's own units. Both errors lower the replica current, and node 2 sat at 0.936 V nominal. The replica is now made of exact halves: xrepsrc at W = 44 um and five nbias half units.

Pair gain raised with one diode unit
   Raising the CMFB pair gain 1.36 times with one diode unit per cell cut the phase margin at ff_n40C_1v98 from 72.1 to 63.8 deg. A second unit only in the gm cells left gm2 at ten sinks per diode, and node 1 crossed over at 20.1 MHz with 66.2 deg. With two units in every CMFB, gm2 included, the margin was 75.8 deg at 15.4 MHz, 3.7 deg more than with one unit at nearly the same crossover, since the second unit halves the cmfb node's resistance.

gm2
---

gm2 at 252 uS instead of 283 uS
   Body effect (gmbs/gm of 0.15) and a 4 % loss at the fold, where the L = 0.5 PMOS cascode has gm·ro of only 25. Every gm2 resistor was scaled by 0.84.

Switched slice 6 % weaker than a fixed unit
   The narrow 0.71 um pair runs at gm/ID 15.5 instead of 16.5, and the slice tail's output conductance leaks signal current. The slice resistor was made 8 % shorter.

Slice tail under the minimum width
   The scaled tail (W/k = 0.35 um) is below the 0.42 um minimum, and W = 0.42, L = 1.2 moved by +/-17 % over corners. W = 0.86, L = 3 moves by -10 % and +5 %.

Fold branch at 0.29 of quiescent at ff_n40C_1v98
   The gm2 tails had been trimmed against a diode at 0.72 V VDS while the bias unit sits at 0.35 V, so they ran 4 to 5 % high and starved the fold. They were trimmed against the real bias block (branch 50.2 uA, ratio 0.35).

Q code at the top of its range
   With 74 fixed units the typical part trimmed to q_code 6 and the fast part ran off the top (code 7), because the measured Q loss is smaller than the 3 % planned. The fixed degeneration was shortened to give 77 units, and the codes now land at 3 (tt and ss) and 5 (ff).

Bias, capacitor array and buffer
--------------------------------

Buffer currents not balancing
   The kit's p-well to deep n-well diode model made the buffer's node currents miss by 2 to 4 uA, because its series resistance scales to about 7 pohm. The pocket junction was first left as a 45 fF estimate in the buffer's wire-load file.

Pocket junction restored without its series resistance
   With the kit's pw2dn diode from each follower's output to vdd, buffer_ac read 55.71 uA into the follower against 54.62 uA out of it at tt. The kit gives the diode rs = 900e-12 per square micron of area, which ngspice turns into a 7 pohm resistor, and the solver loses about 1.1 uA in that node. The wire-load file now types a diode model of its own from the kit's pw2dn parameters without rs, which leaves a reverse-biased junction nothing to carry. The currents then balance, and the leakage is 0.119 nA at ss_125C_1v62 (buffer_ac).

Buffer sink 6 % high
   A single W = 14 um sink sat in another model bin than the W = 4 um unit and ran at 37 uA. Four repeated W = 3.5 um devices give 34.9 uA.

ncas generator in triode at ss_n40C_1v62
   The first generator, a degenerated and cascoded pbias copy, had 24 mV across its cascode. An undegenerated PMOS mirror at L = 2 replaced it.

Tail copies 1.4 % low
   With 52 kohm in the reference leg, the reference drain sat at 0.45 V while the consumers sit at 0.35 V. 40 kohm matches them.

Buffer HD3 of -50 dBc at ss_n40C_1v62
   A follower sized for gm = 450 uS (W = 6.6 um) pushed the sink near triode at the negative peak. W = 16 um raises the output level and gm (-65.7 dBc).

Benches
-------

Trim search reading one frequency
   ``ac lin 2 10k 1Meg`` gives a single point in ngspice. The trim runs ``ac dec 1`` from 10 kHz to 1 MHz, which lands on both trim frequencies, and checks the frequencies it reads.

Block bench figures read as ngspice errors
   The check for ngspice errors matched any line holding the word error, so a figure named tail_error_pct stopped the bias bench. The check now matches error messages only. The bias bench had also kept the old nbias and cmfb unit devices and read an 84 % error; it now places the current units.

Transient benches reading nothing
   A ``.save`` of the two outputs hid the bandpass nodes that the trim reads first. The session now always saves the four buffered outputs.

Common-mode loop gain negative on node 2
   The current injection of node 1 was still on while node 2 was measured. The bench now sets all four injections for every analysis.

THD run at twice the amplitude
   The testbench's tone amplitude is a differential peak, and 0.4 V was given for 400 mVpp, so THD read -39 dBc. The bench now gives 0.2 V, and THD reads -56 dBc at tt.

Crossings
---------

Node common mode 67 mV low at ff_125C_1v62
   At the crossing of ff devices with low R and C at 125 C and 1.62 V, both nodes of the trimmed filter sat at 0.833 V, below the 0.85 to 0.95 V band, and the gm cell alone (``gmcell_cm``) read a static error of -67 mV. The re-sized common-mode feedback (see "Node common mode spread of 3 sigma 0.75 to 0.98 V under mismatch") lifts both nodes to 0.872 and 0.876 V there. The gm cell alone still reads -23.4 mV at that crossing, 9.0 mV at ss_n40C_1v62 and 3.8 mV at ss_lrc_n40C_1v62, against the 3 mV budget, and ``make crossings`` keeps those as missed rows.

Bias PMOS source below vdsat at ff_125C_1v62
   In ``bias_units`` the degenerated PMOS source has 18.7 mV less VDS than its vdsat at ff_125C_1v62 with its output at 0.9 V, while its current stays within 1.2 % of 10 uA. The same bench at the sign-off corner ss_125C_1v62 shows the source's cascode 20.5 mV short of vdsat with the output at 1.0 V. Not fixed yet.

f-3dB at 0.889 MHz at ff_125C_1v62
   With the 27 C code held, f-3dB falls to 0.889 MHz at ff_125C_1v62, below the stretch band of 0.96 to 1.04 MHz and below what the sign-off corners reach at 125 C, because Gm has no temperature compensation yet. The Q of 0.722 and the THD of -54.2 dBc hold there.

Layout
------

Output and cmfb wires across the resistor rows
   The first floorplan put both resistor rows between the NMOS and the PMOS rows, so outp, outn and cmfb ran over them and carried 36, 31 and 69 fF in the extraction, on a cell of 16,100 um². With the resistors under the NMOS rows and the PMOS rows on top they carry 21, 19 and 57 fF on 11,300 um².

CMFB degeneration lumped at its ends
   With the 245 um degeneration of each CMFB pair drawn as ten strips, the common-mode path pole of ``python3 -m booquad.blocks gmcell_ac`` fell from 47.4 to 41.2 MHz at tt and from 39.2 to 32.7 MHz at ss_125C_1v62. A single device puts half of its body capacitance on each source of the pair, which adds a lead that the drawn string does not have. The schematic now lists the strips, so the common-mode loop is judged with the distribution that is drawn.

Resistor strings off the single device at the corners
   Each strip's l keeps its string within 0.06 % of the single device at tt, but the head has no temperature coefficient and its own corner factor. The four-strip degeneration reads 0.70 % low at ss_125C_1v62 and 0.63 % high at ff_n40C_1v98, and Gm moves by -0.5 to +0.5 %. For w = 0.35 the kit's model narrows the strip by 0.0672 (0.69 - w), so its head is 717.6 ohm rather than 345.8/(w + 0.156) = 683 ohm, and the strip lengths were solved with the model's figure.

Replica source drawn with other fingers than the source
   Drawn as nine W = 10 um fingers beside a replica of nine W = 2.5 um fingers, the extracted cell's static common-mode error went to -119 mV, because the 4:1 ratio holds only between equal fingers. Both now use W = 7.5 um fingers. W = 10 um fingers on the PMOS cascodes against the replica cascode's 3.5 um gave -19.6 mV, and W = 5 um fingers -16.6 mV, which was kept. The schematic gives -12.6 mV at tt and -14.3 mV at ss_125C_1v62, the extracted cell -16.6 and -19.2 mV, and that residue is still open.

pcas diode of the bias generator drawn in W = 5 um fingers
   Drawn as two 5 um fingers, the W = 10 um pcas diode of the extracted bias generator sat in another model bin than its schematic device, and pcas rose by 8 mV at tt (0.8017 against 0.7933 V). The cascoded PMOS sources of ``bias_units`` then ran 0.2 % low, and so did the sink that one of them sets. The pcas diode and the pbias cascode are now single W = 10 um fingers like the pbias unit, and the extracted generator gives the schematic's currents within 0.01 %.

Dummy shorted to reptail kept by LVS
   With five replica tail half units the tail row has an odd count, so one replica unit ends the row. A dummy finger with both strips on reptail and its gate on vss was counted as a 35th nfet_01v8_lvt, because LVS drops only dummies whose terminals are all on one net. The row then ended at the reptail strip with no dummy on that side. Since the tails have feet of their own, the units of each tail sit on their own diffusions, and the row ends in a grounded dummy device on both sides.

Common-mode margin of the extracted cell at 57.1 deg
   After the common-mode feedback was re-sized, the extracted cell gave 57.1 deg at ff_n40C_1v98 in ``gmcell_cmloop`` against 64.9 deg for its schematic, and the common-mode path pole of ``gmcell_ac`` at tt fell from 41.7 to 32.1 MHz. The cascode-bias stack in the CMFB tail row ran a 125 um cascode trunk beside the cmfb trunk (11 fF between them), and the CMFB pair at the right of the pair rows stretched the cmfb and sense tracks across the cell. With the stack back in the sink row, the CMFB loads next to the PMOS cascodes and the CMFB pair at the left end of the pair rows, cmfb carries 49.9 fF and sense 32.3 fF (60.8 and 41.5 before), and the margin is 62.0 deg.

Replica cascode in other fingers than the cascodes
   With the PMOS cascodes in W = 5 um fingers and xrepcas (W = 28 um) in 3.5 um fingers, the extracted cell's static common-mode error was -2.3 mV at tt against -0.2 mV for the schematic. Both now use W = 4 um fingers, the widest finger that divides both, and the extracted cell gives -0.1 mV at tt and +1.1 mV at ss_125C_1v62 (schematic -0.2 and +1.0 mV).

Trim register
-------------

Zero codes after a strobe before any frame
   The shift register reset to zero while the held codes reset to cap_code 13 and q_code 4, so an sload strobe after reset with no frame shifted in set both codes to 0 and left the filter far off its corner. The shift register now resets to the typical word as well, and the testbench strobes once after power-up and checks that the codes stay at 13 and 4.

Testbench blind to the bit counter and to a shifting strobe
   Mutants of the register were run by hand against the first testbench. A bit counter that sload does not clear and a strobe edge that also shifts both passed, because every frame had exactly eight clocks and one strobe. The testbench now adds a frame with one extra clock, an aborted readback of three clocks and a repeated strobe, and both mutants fail.

Frame with an extra clock read one bit on
   The first version of the extra-clock case expected the held word on sdo while the next word was shifted in. After nine shifting clocks the bit counter sits at one, so sdo correctly shows the held word rotated by one bit. The case now expects the rotated word and checks that the readback after the strobe starts at the MSB.

Hold slack of 0.098 ns at the fast corner
   With HOLD_SLACK_MARGIN at 0.1 ns the routed register closed with 0.098 ns of hold slack at ff_n40C_1v95, on a q_code output, which leaves nothing for a change of the flow's version. The margin was raised to 0.2 ns, which placed four more delay buffers, and the fast corner closed with 0.350 ns. With the shift register's new reset the register closes with 0.351 ns.

Trim register in the function bench
-----------------------------------

Register never reset with rst_n low from the start
   With rst_n held low from time zero, the register under d_cosim saw no falling edge, so its asynchronous reset never ran and every code pin sat at 0 V instead of the reset word. The host now starts rst_n high and pulses it low, as a host does after power-up.

Icarus image not found through the run folder
   With the absolute image path in sim_args, the first run at tt_27C_1v80 stopped on "tt_27c_1v80/booquad_trim.vvp: Unable to open input file". ngspice lowers the case of the whole .model line, quoted strings and string parameters included, so any upper-case letter in the path breaks it, and signoff's corner folders always hold one. The session runs in the run folder, so the model now names the image without a folder, and the bench fails on that message, on a spent image and on mismatched port counts, which d_cosim reports only as notes or warnings before it runs on with its outputs at zero.

Missed load hidden at the typical corner
   The trim lands the reset word (cap_code 13, q_code 4) at tt, so a register that ignores sload passes a check against the landed word alone. Planted in a copy of the RTL, it read 0 errors on sdo. The code pins are now also read after the first word, which differs from the reset word, and the same copy gives code_pin_error_bits = 8. A copy that loads the word bit-reversed gives 12 code-pin and 4 readback errors.

Model
-----

Long record one sample short of its window
   The record saved its transient from 0.1 ms and took the last 1 ms, and by rounding the window started just before the first saved point, so the spectrum was refused. The transient is now saved from half the settling time.

Long record refused as not rising in time
   ngspice writes a time point twice at each corner of the interferer's pulse source, and the interpolation refused the repeated times. The record drops the repeated points before it takes the spectrum.

Flat noise density refused by the fit
   The least-squares fit of white noise plus 1/f gave a corner of -3e-14 Hz for a density with no flicker, and the check for a negative corner refused it. Corners below rounding now count as zero, and a corner that is truly negative is still refused.

Long record stalled with the extracted cell's parameters
   With parameters from the drawn cell, the model's long record stopped with a timestep too small on vcm at an edge of the square interferer, first at 997 kHz, then with Gear integration at 53 kHz. abstol was 10 fA and vntol 0.1 nV, far below the record's need. With abstol 1 pA and vntol 1 nV every interferer frequency runs with the trapezoidal rule, and the tone's THD is unchanged at -57.6 dBc.

Noise and service mode
----------------------

Follower sinks switched in their gate line
   The first service-mode switch was a transmission gate between ntail and the eleven sink gates of each follower, with a pull-down to vss. In .noise at ss_125C_1v62 the pass devices of the two output followers held 4.0 % and 1.1 % of the output noise power each, because their channel noise lands on all eleven gates through the gate capacitance. The switch now opens the sink's foot under the degeneration strips (W 10, about 60 ohm), where its noise is small against 14 kohm, and the output noise fell from 99.0 to 94.0 uVrms on the schematic at the same codes.

Tails 2.8 % high on their own line
   The ntail reference leg was first fed by a half pbias unit (W 5) over the pbias unit's own strips. The half-width device sits in another model bin and gave 5.12 uA per tail half unit at tt instead of 4.98, so gm1 rose against gm2's slices, which stay on nbias, and the ss trim landed q_code 1. The half unit's strips were lengthened to l 15.83, which gives 4.98 uA at tt.

Tail current 2.7 % low at ss and -40 C
   With the ntail reference's cascode gate on the iref node, the reference unit's drain sat 0.10 V above the tails' drains at ss_n40C_1v62 (0.286 against 0.182 V), and the tails ran 1.3 % below the reference leg and 2.7 % below typical. The cascode is now a pair replica at the pair's density with its gate on vcm, so the reference drain sits where the pair's source holds the tails' drains, and the tails follow the reference leg within 0.3 % at every corner and crossing.

PMOS sources 40 mV above vdsat at the trim conditions
   The first pcas replica (triode source replica W 3.6) held the PMOS fold sources 26 to 53 mV above vdsat and gave the cascode 120 mV at ss_125C_1v62. At the trim conditions the sources sat about 40 mV above vdsat at every process corner, where their output resistance is low enough to take part of the signal current, and the gm cell's Gm fell 2.1 % at ss_125C_1v62 against the resistor-set pcas. The Q landings then spread over four codes (q_code 1 at ss, 5 at ff), one more than the code room allows. With W 3 the sources keep 53 to 72 mV above vdsat at every corner and crossing, the cascode 90 mV at ss_125C_1v62 (80 mV before), and the landings are 2, 3 and 4 or 5.

Planted pbias fault no longer failing THD
   The planted slip that stops the pbias unit's string after two of its four strips failed THD at -21.1 dBc before the tails moved to their own line. The ntail reference is fed from a pbias copy, so with the slip the tails lose current along with the PMOS sources and the fold branch keeps most of its room: THD read -46.4 dBc at ff_n40C_1v98 and -50.0 dBc at tt_27C_1v80, and the sign-off found no THD row that went from pass to fail. A slip to a single strip fails THD at ff_n40C_1v98 (-41.6 dBc) but leaves the ss trim without capacitor codes, which the sign-off counts as a run with no value, not as a catch. The fault was replaced by a slip in the ntail reference's own source string, joined after its fourth strip, which moves the model's gm and a3 and fails THD with mismatch at tt_27C_1v80 (-23.7 to -27.7 dBc).

Power-down and the drawn loop
-----------------------------

Bias switches' gate vias too close to their drains
   The power-down switches of the bias generator were first drawn at L 0.15. The generator's gate contact pad is wider than such a gate, so the gate's via sat 0.22 um from the drain's and their met2 stubs broke the 0.14 um spacing (21 errors in KLayout, 126 in Magic). The switches are now L 0.5, which moves the stubs apart and changes nothing that matters for a switch that only pulls a bias line to a rail.

Bias generator missing from the drawn cells' own configurations
   The configurations of gm2 and of the followers first listed the bias generator without its layout, and every row failed because the sign-off treats a listed cell with no layout as not drawn yet. Left out, the run's netlist had no bias. Both configurations now list the drawn bias generator with its layout, as the gm cell's does.

Short switches against their strips' vias
   gm2's slice and fixed switches and the followers' foot switches are L 0.15 devices. The generator draws their strips 0.44 um apart, so a strip's via and the gate's via broke the met1 and met2 spacing. Each strip's via is now taken out on a met1 arm beside the device, and gm2's 31 um fixed switch is four single fingers, because at L 0.15 and more than one finger the generator puts every other gate contact below the diffusion.

gm2's common-mode loop at 53.5 degrees when drawn
   The first drawn gm2 read 53.5 degrees of common-mode phase margin at ff_n40C_1v98 against 55. Removing each net's extracted capacitance in turn showed that neighbouring met4 trunks 0.47 um apart coupled the sense node into the outputs and cmfb into the sinks' midpoints. The trunks are now two slots apart and three around the common-mode nets, which gives 59.9 degrees.

Followers' off current read as zero
   The observation followers' current with observe low is the difference of two 108 uA readings, and ngspice printed six digits, so it read exactly 0. The bench prints twelve digits.

Output strips over every row of the arrays
   The first arrays ran each output's met5 strip across every row, which added 13 % of C at code 14 and 1.1 pF between c1p and c1n. Each half column now holds one output's top plates under its own met5 spine, and the excess fell to 7.4 %.

Arrays' vias under the MIM plate
   Magic's capm rules refused the bottom plates' via2 under the MIM plate (capm.8) and the switch banks' met3 tracks 1.0 um from the ring's plate (capm.11, 1.34 um). The via now sits between the plate and the bottom strip, and the banks' channel runs below the bus band.

Trim four capacitor codes low with the arrays drawn
   With the drawn arrays in the filter the trim landed capacitor codes 10, 2 and 22 at tt, ss and ff instead of 14, 5 and 26, and the slow corner kept two codes of room. The drawn arrays carry about 2.4 pF more per output than the schematic and its estimate, about 1 pF of it wiring and the rest the met4 over met3 that the extraction adds under each MIM cell (signoff/pending, tool_mim_overlap). The floating cells were cut from 18.14 to 17.25 um, and the landings are 13, 5 and 25.

Q landings low with every block drawn
   With every block drawn the Q search crossed at 1.67, 3.51 and 4.42 codes at ss, tt and ff, and one of the eight mismatch samples at ss_n40C_1v62 ended its Q search on code 0, so the trim refused that part. gm2's fixed degeneration strips were lengthened from 17.21 to 17.36 um, which lowers the fixed part by about half a code, and the crossings moved to 2.13, 3.95 and 4.84.

Planted faults on schematics that the filter no longer simulates
   The buffer sink's width slip and the ntail string fault patched only the schematics of the followers and the bias generator. Once both blocks were simulated from their extraction, the filter ran the unchanged drawings and the faults would not have been caught. Each patch now makes the same slip in the schematic and in the drawing script and rebuilds the layout. The buffer fault became a decimal slip in the sink strips (l 2.861 um), which the followers' multi-finger drawing can show, and it fails power at 2.298 mW. The ntail fault first named thd_typical, which the sign-off does not judge in a fault run because it is a stretch row, and then THD with mismatch. With the tuning devices in, two of that row's four samples end their Q search on code 0 under the fault, so the row has no value rather than a failed one and the fault read as not caught. It now names power, which reads 2.27 mW at tt under the fault.

Tuning knob
-----------

Drawn gm cell 0.96 % off its schematic at code 0
   With the pair written as one 40 um device, the drawn cell's Gm was 0.96 % off the schematic at ss_n40C_1v62 and tune code 0, against the 1 % row. The drawing has eight 5 um fingers per side, and the single wide device sits in another model bin, which moves the pair's source by 2.5 mV, 8 % of the tuning devices' overdrive at code 0. The schematic now lists the pair and its replica finger by finger, and the error is 0.27 to 0.43 % at every code. gm2's fixed pair had the same fault (0.43 to 0.68 %) and is now listed the same way (0.03 to 0.09 %).

Fingers written with nf
   The first fix wrote the pair as one device with nf=8. The sign-off runs ngspice in HSPICE-compatible mode, in which nf gives another answer than in the block benches' mode (201.53 against 202.86 uS on the same deck). Every schematic lists its fingers as devices instead.

Off slice of gm2 at 1.7 % of an on slice
   With its Q switch open, each half of a slice still sees its tail stack's output conductance at its source, about 65 nS at tt, so an off slice kept 1.1 to 2.7 % of an on slice's Gm over the corners and tune codes 0, 64 and 127, against 1 %. A longer stack gave 1.3 to 1.6 times the output resistance and a foot strip about 1.5 times, both with little headroom under the pair's source. Each slice tail is now a self-cascode on nbias (two W 8 L 1 fingers over the stack), and an off slice keeps 0.21 to 0.95 %.

Q landing at code 5 with gm2 as an exact copy
   gm2's fixed part first took its string at 11/15 of the gm cell's half and then, as an exact 1.3 times copy, at 10/13. The first landed Q at code 2.0 to 2.3 and the second at 5.0 to 5.2 on the schematic at every corner, which left two codes of room at the top. The string is 3/4 of the gm cell's half with the strip shortened from 5.52 to 5.41 um, and the drawn filter crosses at 2.7 (ss), 4.45 (tt) and 3.9 (ff).

Tune code not loaded in the response bench
   The first response runs at the temperature ends gave 1.133 MHz at ff_n40C_1v98 and -40 C with tune code 33, the same as at the mid code. The bench set the code in the session after the trim had already loaded the run's conditions, so no alterparam followed. The session now reloads its conditions when the tune code changes, and the same run gives 0.995 MHz.

Unit step of the DAC dipping below its start
   The first drawing of the DAC put a dummy with every terminal on the bit-0 unit's node, and that gate added about 20 fF there, which made most of the dip of a one-code step at the mid code. The bit-0 unit now has its own short diffusion after a dummy whose gate is on vdd.

Tuning over temperature at a held code
--------------------------------------

Held tune code doubling the drift over temperature
   With every code held from the 27 C trim, tune code 64 included, f-3dB at -40 and 125 C ran from 0.865 to 1.132 MHz over tt, ss and ff at both supply ends, where the filter without the tuning devices had run from 0.921 to 1.059 MHz. The DAC held the devices' overdrive fixed, and a triode device's conductance follows the carriers' mobility, which falls as temperature rises, so the devices added to the drift of res_high_po and the pair. The drawn gm cell on its own bias generator and DAC moved +12.0 % at -40 C and -12.5 % at 125 C at code 64, against +4.9 % and -7.0 % with vtune at vss. The benches had hidden it, because at the temperature ends they held a code that a search over a gm cell's operating points found, which nothing on the chip sets. The benches now hold the trim's code 64 for every row of the specification and read the searched code only for the project's fp_tuned row. The DAC's units now come from a PTAT core, less a fixed push from the nbias reference, and its threshold replica runs at a third of its former density, so the overdrive at a held code rises with temperature. The same gm cell on the schematic then moves -1.1 % at -40 C and -2.4 % at 125 C at code 64.

Threshold replica's density as the knob
   Raising the threshold replica's current density, so that its own overdrive rises with temperature, left the drift at code 64 at +10.7 to +12.2 % at -40 C and -12.1 to -12.7 % at 125 C (tune point bench, schematic). The mobility term outweighs it by far.

Beta multiplier in strong inversion
   A constant-gm core, whose current should follow 1/(mobility R^2), rose by only 18 % from 27 to 125 C with W 0.42 devices at L 4 to 20, because at the currents that the DAC can spend its devices sit in moderate inversion. The core now runs in weak inversion, where its drop is n kT/q ln 8.

PTAT core fed from the nbias reference
   With the core's diode fed a fixed current, the drop over its resistor followed ln(8 I_diode / I_out), which falls as the output current rises with temperature, and the units rose by only 12 to 15 % from 27 to 125 C. The diode is now fed by eight copies of the units' mirror, so the density ratio holds, and a single fixed unit of 29 nA keeps the core out of its zero-current state.

Gm moving 1.8 % over the supply
   The core's eight copies first had their drains on the units' gate, about vdd - 0.6 V, against 0.36 V on their diode, and at L 1 their drain current followed the supply: a gm cell's Gm moved -1.9 % at 1.62 V and +1.7 % at 1.98 V at 27 C, against -0.7 % and +0.6 % with the former DAC. A cascode with its gate on vcm now holds the copies' drains at the diode's level, and Gm moves -0.6 % and +0.5 %.

vtune settling 26 us after enable
   With the PTAT core, vtune took 26.5 us after enable rose to come within 1 % of its level at ss_n40C_1v62, against 11.7 us with the former fixed unit current (schematic, bias generator and DAC with the gates of four cells on vtune). The units' gate starts from vdd, and the core's 29 nA start current pulls its several pF down slowly until the units conduct, while the push takes 29 nA back. A kick now pulls the gate down with 1.3 uA from an nbias copy until three sense units on the gate carry more than one reference unit, and vtune settles in 3.0 to 5.5 us at the four corners and ff_125C_1v62, with its level unchanged.
