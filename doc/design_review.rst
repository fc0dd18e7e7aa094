Design review
=============

The plan of booquad was reviewed twice from the specification and the plan alone, before any circuit existed. The table keeps each finding, its fix and the run that covers it. The status column gives the result of that run on the schematic of the first whole circuit (``signoff run signoff/booquad.toml`` and the block benches named, 2026-12-24), except where a row names a later run. R16 to R20 come from the review of plan v4 and are judged on the filter with the redrawn gm cell. R21 to R30 come from the reviews of the drawn filter and of plan v5. R21, R22, R26, R30 and R31 are judged on the filter with the tuning devices and the drawn tuning DAC (``make signoff`` of 2026-12-25); R23 to R25 belong to the tuning loop's master and logic, which are not built yet, and R27 to R29 are open.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - R1
     - A 10 uA fold branch cuts off at full scale (50 uA peak in the input device against 45 uA from the PMOS source), so gm1 and gm4 clip near 267 mVpp and THD is near -16 dBc.
     - blocks THD and function rows
     - Branch sized at 1.5 times the largest peak of any corner. The gm cell runs 40 uA in the branch and 90 uA in the PMOS source, gm2 runs 50 uA and 121.6 uA.
     - ``python3 -m booquad.blocks gmcell_dc gm2_dc --corner ff_n40C_1v98 --corner ss_n40C_1v62``; thd bench at every corner
     - passes: least branch ratio 0.42 (gm cell, DC sweep) and 0.34 (gm2, DC sweep) at ff_n40C_1v98; at a full-scale 1 MHz tone in the filter (``python3 -m booquad.benches branch``) 0.42 at ff_n40C_1v98 and 0.52 at ss_n40C_1v62; THD -54.2 dBc worst
   * - R2
     - Noise budgeted at the typical capacitance, while the trim lands about 10 % lower at ss, where Gm is lower too.
     - blocks the noise row
     - Noise budgeted at the ss-trimmed capacitance (28.8 pF) with a noise excess of 4.3 at 125 C.
     - noise bench at ss_125C_1v62 (prints the landed code); ``gmcell_noise`` block bench for the share of each device group
     - passes after the fourth attempt: 93.8 uVrms at ss_125C_1v62 with gm1, gm3 and gm4 extracted (``signoff run signoff/booquad.toml``). The three attempts before gave 214.7, 128.5 and 113.5 uVrms; the fourth degenerates every tail on a line of its own, moves pcas to a source replica and runs the observation followers only in trim mode.
   * - R3
     - The CMFB senses inside the gm cell, so after extraction there is no net on which to break the common-mode loop.
     - blocks the phase-margin row
     - Every CMFB has its own sense ports, tied to its node only at the top level. The cmloop bench breaks all sense ties of one node together.
     - cmloop bench, both nodes, every corner
     - passes: the loop level is used, with the sense ties broken by probes
   * - R4
     - At code 0 node 1 sees only 0.2 to 0.3 pF of common-mode capacitance, so three loops cross over at 64 to 95 MHz with 8 to 57 deg of margin.
     - blocks the phase-margin row
     - 1 pF grounded per output in the fixed part of each array, and about 48 uS of common-mode gain per cell.
     - cmloop bench at code 0, every corner
     - passes: 72.3 deg worst (ff_n40C_1v98, node 1 crossover 16.5 MHz); a 50 mV step in the sense ties overshoots by 2.1 % at most at code 0 and not at all at code 31
   * - R5
     - One gm2 unit of 2.5 % moves f-3dB by 2.5 %, so rounding eats most of the 2 % band.
     - eats the fp margin
     - Unit halved to 1/80 of gm2, switched slices of 1, 2 and 4 units.
     - ``gm2_codes`` block bench (step per code); trim bench; ``make sweep-codes``
     - passes at the landed codes: a Q-code step moves f-3dB by 1.13 to 1.30 % at the capacitor code that each corner trims to, and by up to 1.36 % at the ends of the capacitor range (``make sweep-codes``, doc/results/code_sweep.csv); trim error at most 0.50 LSB, f-3dB 0.989 to 1.009 MHz
   * - R6
     - A start-up check of the buffered outputs against 0.9 V can never pass, because the followers sit about one VGS lower.
     - minor
     - The startup bench checks node 1 and node 2 against 0.9 V and the outputs against their own settled level.
     - startup bench, every corner
     - passes: both nodes within 20 mV of 0.9 V at the end of the ramp at every corner (0.885 to 0.907 V), after three attempts at the static common-mode error (see doc/failures.rst)
   * - R7
     - fp over temperature is about -10 % and +7.5 %, not -6 % and +3 %, and the 5 MHz rejection at ff_n40C_1v98 keeps little margin.
     - minor
     - The larger drift is stated, and the main bench prints its rejection margin.
     - main bench at ff_n40C_1v98; response bench at -40 and 125 C
     - as predicted: f-3dB 0.898 to 1.091 MHz over temperature, rejection 26.5 dB at ff_n40C_1v98 (margin 1.5 dB)
   * - S1
     - The trim word is lost at every power-off, because the register resets to the typical codes. An ff part reset in the drive runs near 1.26 MHz.
     - major for the user
     - The datasheet states that the host keeps the tester's trim word in its own non-volatile memory and loads it after every power-up and reset, before the filter is used.
     - logic bench of the trim register (a reload after reset, and after a reset in the middle of a frame)
     - passes: logic.failures 0 of 223 checks; the datasheet's section Trim register states the host's duty
   * - S2
     - Readback can confirm a word that never reached the filter, if sdo reads the shift register and sload was missed.
     - major for the tester
     - The register's frame is defined so that sdo returns the held output codes and a readback never changes them. The logic bench must check a missed sload.
     - logic bench of the trim register (a missed sload, a readback in service, an extra clock, an aborted readback); the planted fault trim_sdo_shifted
     - passes: logic.failures 0; the fault, sdo reading the shift register, gives 43 failures
   * - S3
     - Unity DC gain holds at node 2 only. A follower with its body at vss has a gain near 0.8, and no row measures gain or output level.
     - major for the user
     - The followers sit in an isolated p-well with body tied to source. The response bench prints the gain and output level, which are the project's own rows output_gain and output_common_mode, and the datasheet gives both.
     - response bench, every corner and mismatch sample
     - passes: gain 0.967 to 0.977, output level 0.330 to 0.409 V

Review of the first whole circuit and of the drawn cell
-------------------------------------------------------

The first whole circuit was then reviewed from its netlists and waveforms (R8 to R10), and the plan for the drawn gm cell, the model and the trim register was reviewed for faults between those parts (R11 to R15). The status column gives the result on the filter with gm1, gm3 and gm4 simulated from the extracted layout of the gm cell and every other block from its schematic (``signoff run signoff/booquad.toml`` and ``signoff run signoff/booquad_gmcell.toml``, 2026-12-24), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - R8
     - With mismatch the nodes sat far from 0.9 V: the 3 sigma span of 8 samples at tt was 0.745 to 0.979 V, and at ss_n40C_1v62 most samples never settled within 20 mV of 0.9 V.
     - blocks start-up under mismatch, eats headroom
     - A 1 mV shift of each device's VT, weighed by its Pelgrom sigma, showed that the CMFB's own mirror, load and tails, the replica leg and the cmfb diode set the spread, each as a current into the diode divided by the CMFB pair's transconductance. The CMFB tails became quarter units, the load and mirror got 20 kohm of degeneration, the diode became two units fed by a replica of half a side built from exact halves of the fold's devices, and the pair gain rose 2.9 times. The replica source was trimmed to null the nominal error. The supply rose by 51 uA.
     - project rows node_cm_mismatch and startup_mismatch (8 samples at tt_27C_1v80 and ss_n40C_1v62); ``make mismatch`` (30 samples)
     - passes: 3 sigma span 0.876 to 0.917 V, every sample settles at the end of the ramp; nominal nodes within 10 mV of 0.9 V at every corner
   * - R9
     - The differential DC offset at outp - outn was not stated.
     - major for the user
     - The response bench prints output_offset_mv and both node common modes. The mismatch sweep records the offset of every sample.
     - response bench; ``make mismatch``
     - recorded over 30 samples (``make mismatch``, schematic): mean -2.4 mV and sigma 10.1 mV at tt_27C_1v80, mean -2.7 mV and sigma 11.4 mV at ss_n40C_1v62
   * - R10
     - The noise shares of each block were not printed, so the next noise attempt had no guide.
     - guides the noise row
     - The noise bench prints each block's share of the output noise power (share_gm1_pct and so on), from ngspice's per-device noise summary.
     - noise bench at ss_125C_1v62
     - recorded on the extracted cell at ss_125C_1v62: gm3 39.4 %, gm2 18.0 %, gm1 and gm4 13.5 % each, output followers 15.3 % at 113.4 uVrms before the fourth attempt; after it the bench also prints each device group's share, and the 93.8 uVrms divide as gm3 40.8 %, gm2 19.0 %, gm1 and gm4 13.9 % each, output followers 11.9 %
   * - R11
     - A resistor drawn as several strips gains a head per strip, which LVS does not see, so the drawn Gm would fall about 2.8 %.
     - breaks the trim at ss
     - Each resistor is listed strip by strip as drawn, each strip's l solved with the kit model's head so the string keeps its value at tt. Ratioed resistors share one strip geometry.
     - own rows gmcell_gm_tt, gmcell_gm_ss and gmcell_gm_ff (drawn Gm within 1 % of the schematic's); own rows trim_cap_code_room and trim_q_code_room (two codes from each end)
     - passes: Gm within 0.51 %; landing room at least 5 capacitor codes and 2 Q codes at every process corner
   * - R12
     - The R8 fix had to fit the 52 uA of power margin and keep the common-mode phase margin.
     - blocks R8 as first written
     - The fix of R8 spends 51 uA and keeps the phase margin above 60 deg on the extracted cell.
     - power and cmloop benches, every corner
     - passes: 2.196 mW (4 uW of margin left); worst common-mode phase margin 64.7 deg
   * - R13
     - The function bench cannot show that the trim register delivered the codes.
     - a check that cannot fail
     - The main bench runs the register under d_cosim, loads a first word that differs from the reset and landed words and then the landed word, reads the code pins three times and clocks sdo out.
     - own rows register_code_pins and register_readback, main bench at every corner
     - passes: 0 and 0 at the four corners; a copy of the RTL that never loads gives 8 code-pin errors, one that loads bit-reversed 12 and 4 (by hand, outside CI)
   * - R14
     - Dropping the gm cell's wire loads also dropped the routing between blocks.
     - figures called extracted with less wiring than the schematic
     - Each wire-load file is split into wiring inside the block and wiring between blocks. A drawn gm cell loses only its inside part to its extraction.
     - every bench of signoff/booquad.toml on the extracted cell
     - passes: the between-block routes stay in every run
   * - R15
     - The drawn cell's own row loaded it with a whole node, its easiest use.
     - weak row
     - gmcell_cmloop loads each output with a third of node 1's common-mode load at code 0, 0.544 pF per side at tt as the block bench node1_cm_load measures it (the array at code 0, gm3's input, the trim followers and the routes).
     - gmcell_cm_phase_margin in signoff/booquad_gmcell.toml
     - passes on the extracted cell: 62.0 deg worst (ff_n40C_1v98)
   * - R16
     - Moving the observation followers' 70 uA to the output followers saves nothing, so the service power stays at 2.196 mW, and a new 10 uA reference leg takes it over 2.2 mW.
     - blocks the power margin
     - The four followers run at 55 uA each (eleven degenerated half units), and the observation pair is off in service, its sink's foot opened by a switch. The new ntail reference leg takes 5 uA.
     - power bench at tt_27C_1v80, service and trim mode
     - passes: 2.145 mW in service and 2.339 mW in trim mode at tt (``signoff run signoff/booquad.toml``, gm1, gm3 and gm4 extracted)
   * - R17
     - One pcas shift cannot serve both the fast-and-hot crossing and ss_125C_1v62, and degenerated tails on nbias would run at 58 % of their current.
     - blocks the tail lever and the source's headroom
     - pcas comes from a pbias unit's replica in triode (W 3) under a pcas unit, so the fold follows the sources' vdsat. The tails of the gm cell and of gm2's fixed part, the replica legs and the follower sinks sit on ntail, made by a degenerated half unit whose drain a pair replica at vcm holds at the tails' level.
     - ``make crossings`` (source and cascode margins, tail current); thd bench at every corner
     - passes: the PMOS source 53 to 72 mV above vdsat at every corner and crossing (-20 mV before at ff_125C_1v62), the cascode 90 mV at ss_125C_1v62 (80 before); tail current 4.92 to 5.10 uA over the corners and crossings (schematic); THD -54.0 dBc worst over the corners in the sign-off run
   * - R18
     - An isolated p-well under the pair lowers Gm about 2.4 % against gm2, two Q codes.
     - moves the ss landing off its room
     - Not taken: the degenerated tails met the noise target without the well, so the pair keeps its body at vss.
     - trim bench, q_code_room rows
     - not needed; the landings are 14/3 (tt), 5/2 (ss) and 26/5 (ff), two codes of room at least
   * - R19
     - observe stored with the code word comes back on with the host's reload, so every part would run in trim mode.
     - every part at about 2.35 mW in service
     - observe sits in its own flop, cleared by reset and set only by a tester frame of nine bits. Any other frame clears it. The trim ends by clearing it and reading the pin.
     - own row observe_service (main bench, every corner); logic bench
     - passes: 0 bits at every corner; a copy of the RTL that stores observe with every frame gives 2 (by hand, outside CI); logic bench 0 failures of 5949 checks
   * - R20
     - The disabled current of a power-down input would depend on the bench's reference source.
     - judges the bench
     - The testbench's reference source is cut by the same enable input, and the bias generator pulls nbias and ntail to vss and pbias, pcas and the ncas mirror's gate to vdd, so iref falls to vss through the reference string and no junction clamps it.
     - own rows disabled_current_typical, disabled_current and enable_startup (enable bench, every corner)
     - passes with every block drawn and extracted (``make signoff``, 2026-12-24): 0.017 to 0.139 uA disabled, of which 18 to 20 nA is the bench source's 100 Mohm, and 1.09 to 1.28 us from enable to both nodes settled
   * - R21
     - A triode device across a segment has a 10:1 conductance law, drifts with temperature, and needs more gate drive than a DAC from the bias reaches at 1.62 V.
     - uneven steps dither f-3dB by about 1 %; the range misses the crossings
     - nfet_01v8_lvt devices across the two strips next to the midpoint of each half. vtune is a replica of the pair's source plus a threshold replica plus Vov = V_u 2^e (32 + m) from a 7-bit code, so the DAC sets the overdrive and adjacent steps stay within 2:1.
     - ``python3 -m booquad.tuning`` (``make blocks``), every block extracted; tune_dac_codes at the corners and crossings; own rows fp_tuned and tune_code_room
     - the DAC is monotonic at tt, ss and ff at both temperature ends and at ff_125C_1v62 (smallest step 0.99 mV, adjacent steps within 1.84:1), its law holds to code 102 at ff_125C_1v62 and to 127 at the cold corners (tune_dac_codes, schematic), and it draws 4.97 uW at tt. fp_tuned is met with fixed-point codes 61 to 70 (``make signoff``, 2026-12-25)
   * - R22
     - In gm2 a device across the midpoint bridges the Q switch.
     - every corner's Q search ends below code 0
     - One device per half on the string side of each switch, in the fixed part and in every slice, and each slice tail a self-cascode so that an off slice has no path.
     - gm2_switch at tune codes 0, 64 and 127, every corner
     - passes the Q steps (1.18 to 1.33 %). An off slice keeps 0.21 to 0.95 % of an on slice's Gm, against 1.1 to 2.7 % with the first slice tails (schematic)
   * - R26
     - The followers' pocket junction was simulated as a capacitor, and the kit's diode was left out.
     - a junction that the schematic does not hold
     - The kit's pw2dn junction from each follower's output to vdd, in the schematic and in the drawn cell's inside wiring, with a model typed from the kit's parameters without its 7 pohm series resistance, which lost 1.1 uA in the node.
     - buffer_ac and the followers' configuration; enable bench
     - passes: 0.119 nA at ss_125C_1v62 (buffer_ac); the followers' configuration ends SIGNOFF PASS
   * - R30
     - The Q landings spread over three codes between the corners, and mismatch adds 0.7 code of sigma.
     - a mismatch sample at ss runs off code 0
     - gm2's fixed part takes the gm cell's own strip (w 1.41) at 3/4 of its half, its pair at the gm cell's density and finger width, and tuning devices at 4/3 of the gm cell's.
     - trim bench at tt, ss and ff, every block extracted; ``make mismatch``
     - the corner spread narrows from 2.71 to 1.75 codes (crossings 2.70, 4.45 and 3.90 at ss, tt and ff). Mismatch now spreads the landings wider than before, because the tuning devices make each cell's Gm follow its own input common mode (-1.6 % per 10 mV at the mid code against -0.13 % without them), and mismatch moves node 1 and node 2 apart by about 10 mV: ``make mismatch`` gives a Q code sigma of 1.57, 1.44 and 0.98 code at tt, ss_n40C_1v62 and ff_n40C_1v98, and 2, 6 and 3 of 30 samples fail their Q search. Attempt 1 of 3, see signoff/pending
   * - R31
     - A held tune code drifts f-3dB up to 13 %: the devices' conductance follows mobility.
     - stretch row
     - DAC units from a PTAT core less a fixed push.
     - response bench, code 64 held
     - 0.965 to 1.008 MHz (``make signoff``)
