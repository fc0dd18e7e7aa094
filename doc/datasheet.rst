booquad datasheet
=================

booquad is a fully differential second-order lowpass filter with a Butterworth response (f-3dB 1.00 MHz, Q 0.707) for the anti-aliasing front of a phase-current ADC. It is built from degenerated gm-C integrators on SKY130 1.8 V devices and drives the ADC's 2 pF sampling capacitors through source followers. A production trim on the tester removes the spread of the poly resistors and MIM capacitors, and the host holds the trim word.

Every block is drawn and checked, the tuning DAC included, and every block is extracted into the filter. Every figure in this datasheet comes from the run ``signoff run signoff/booquad.toml`` in ``make signoff`` of 2026-12-25, in which every block is simulated from its drawing's C-only extraction and only the wiring between blocks is estimated, unless another run is named. The full table of that run is in doc/results/signoff_table.md, and the section Performance includes it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - differential input, common mode 0.9 V, 400 mVpp differential full scale
   * - outp, outn
     - output
     - buffered lowpass output, for 2 pF sampling capacitors
   * - bpp, bpn
     - output
     - buffered bandpass output, used by the trim on the tester
   * - iref
     - input
     - 10 uA reference current into the pin; the pin sits at 1.12 V (1.21 V at ss and -40 C), so the source needs 0.41 V of headroom at 1.62 V
   * - vcm
     - input
     - 0.9 V common-mode reference, gates only
   * - cap_code0 to cap_code4
     - input
     - capacitor code for the pole frequency, CMOS levels, held by the trim register
   * - q_code0 to q_code2
     - input
     - gm2 code for Q, CMOS levels, held by the trim register
   * - observe
     - input
     - high turns the observation followers (bpp, bpn) on for the trim, low for service; CMOS level, held by the trim register
   * - enable
     - input
     - high runs the filter, low powers it down; CMOS level from the host
   * - tune_code0 to tune_code6
     - input
     - tune code for every transconductor, CMOS levels; the mid code 64 during the trim and, in this release, held at 64 in service, where every row of the specification is read. The code that would hold Gm exactly depends on the part's process corner as well as its temperature (section Tuning over temperature)

Operation
---------

The input transconductor gm1 drives node 1, which carries the bandpass response. gm3 integrates node 1 onto node 2, which carries the lowpass response, and gm4 closes the loop from node 2 back to node 1. gm2 damps node 1 and sets Q = Gm/gm2. With gm3 = gm4 = Gm and equal arrays, the pole frequency is Gm/(2 pi C). Each transconductor has its own common-mode feedback, which holds its outputs at vcm.

Tuning over temperature
-----------------------

The trim sets f-3dB at 27 C. Every resistor of the kit has a positive temperature coefficient and the pair's gm falls with temperature, so Gm falls as the part warms. Each degeneration string therefore carries nfet_01v8_lvt devices in triode across the two strips of each half next to its midpoint. The midpoint is the AC virtual ground and the split tails leave it without DC current, so the devices carry signal current only and add no flicker noise. gm2's fixed part and every slice carry the same devices scaled with their strings, on the string side of each Q switch, so Q holds while the code moves Gm.

The tuning DAC drives the devices' gates, vtune, from the bias generator's lines. vtune is a replica of the pair's source (an nfet_01v8_lvt at the pair's density with its gate on vcm), plus a threshold replica of the tuning device, plus an overdrive set by the code, so the code sets the devices' overdrive rather than an absolute gate voltage. The overdrive is Vov = V_u 2^e (32 + m) with e = tune_code[6:5] and m = tune_code[4:0], which keeps adjacent steps of Gm within 2:1. Mantissa units feed a string of 16 res_high_po strips at the tap that the exponent selects, and the string with a 0.5 pF MIM capacitor filters vtune. enable low pulls vtune to vss and stops the DAC's currents.

A triode device's conductance follows the carriers' mobility, which falls as temperature rises, so at a fixed overdrive the devices would add to the drift. The units' current therefore comes from a PTAT core: eight weak-inversion copies of a diode at an eighth of its density, over a res_high_po resistor, less a fixed 29 nA push from the nbias reference. The units carry 19.0 nA at 27 C and rise by about 0.32 %/K, so the overdrive at a held code rises with temperature and holds the devices' share of Gm. A gm cell on its own bias generator and DAC then holds its Gm at code 64 within -1.1 % at -40 C and -2.4 % at 125 C of its 27 C value at tt and 1.80 V (the tune point testbench of booquad/tuning.py, schematic).

.. list-table:: Tuning DAC (tune_dac_codes block bench, schematic)
   :header-rows: 1

   * - Quantity
     - tt, 1.80 V, 27 C
     - worst over the four corners and ff_125C_1v62
   * - Vov at codes 0, 32, 64, 96, 127
     - 42.9, 85.8, 171.5, 342.8, 670.2 mV
     - 31.9 (ss_n40C_1v62) to 60.8 mV (ff_125C_1v62) at code 0
   * - smallest step
     - 1.33 mV
     - 0.99 mV (ss_n40C_1v62)
   * - largest ratio of adjacent steps, codes 16 to 112
     - 1.84
     - 1.84 (tt)
   * - highest code that keeps the law within 2 %
     - 127
     - 102 (ff_125C_1v62) and 108 (ss_125C_1v62), where the units run out of headroom at 1.62 V
   * - power at the mid code
     - 4.97 uW
     - 5.53 uW (ff_n40C_1v98)

The trim leaves the part at tune code 64, and every row of the specification is read with that code held at every temperature, as the chip holds it. With every code held, f-3dB at -40 and 125 C runs from 0.965 MHz (ss, 1.62 V, -40 C) to 1.008 MHz (ff, 1.98 V, -40 C) over the four corners in the sign-off run, which meets the specification's 4 % stretch row.

.. list-table:: f-3dB at the temperature ends with every code held from the 27 C trim (response bench, every block extracted)
   :header-rows: 1

   * - Process
     - 125 C at 1.62, 1.80, 1.98 V
     - -40 C at 1.62, 1.80, 1.98 V
   * - tt
     - 0.972, 0.985, 0.992 MHz
     - 0.978, 0.992, 1.003 MHz
   * - ss (high R and C)
     - 0.978, 0.995, 1.002 MHz
     - 0.965, 0.981, 0.993 MHz
   * - ff (low R and C)
     - 0.961, 0.973, 0.979 MHz
     - 0.984, 0.996, 1.008 MHz

The points at tt and 1.80 V, ss and 1.62 V and ff and 1.98 V come from the sign-off run. The others come from the same bench run on its own (``python3 -m booquad.benches response`` with ``--temp``, ``--vdd`` and the six extracted blocks), on the drawing of the DAC before its start kick was added, which carries no current at an operating point. All 18 points lie within the stretch row's 0.96 to 1.04 MHz, the lowest at ff, 1.62 V and 125 C, a crossing that the sign-off corners do not hold.

A tuning loop would move the code to take out the rest. The project's own fp_tuned row reads f-3dB at the code at which a gm cell on its own bias generator and DAC, with its outputs held at vcm, has the Gm that it has at code 64 at 27 C and 1.80 V, found by successive approximation over operating points. That code is 61 to 70 at the temperature ends, and f-3dB there runs from 0.985 to 1.011 MHz in the sign-off run. The code depends on the part's process corner as well as its temperature, which a host does not know, and the loop's master that would measure Gm/C on chip is not built yet. Hold 64 in this release.

The devices' overdrive is set against a replica of the pair's source at vcm, while each cell's pair sits at its own input's common mode, so a cell's Gm moves by -1.6 % per 10 mV of input common mode at the mid code. Node 1 and node 2 sit a few millivolts above 0.9 V at ss and -40 C, so gm3 and gm4 run slightly below gm1, and the DC gain reaches 0.996 at ss_n40C_1v62. Under mismatch the Q code spreads wider than the 3-bit code holds (section Mismatch).

After enable rises, the units' gate starts from vdd. A kick pulls it down until three sense units on the gate outrun one reference unit, and vtune comes within 1 % of its level in 3.0 to 5.5 us at the four corners and ff_125C_1v62 (schematic, bias generator and DAC with the gates of four cells on vtune). f-3dB reaches its value once vtune has.

Modes
-----

The filter has two modes, set by the observe pin. In service (observe low) only the lowpass followers run, and bpp and bpn float. The trim (observe high) also runs the two observation followers on node 1, alike to the lowpass followers, so that the trim's comparison of \|BP\| and \|LP\| sees equal gains and equal node loads. Each follower sinks 55 uA through a switch at the foot of its degenerated sink, so an observation follower that is off draws nothing.

.. list-table:: Power in each mode at tt, 1.80 V, 27 C (power bench of the sign-off run, every block extracted)
   :header-rows: 1

   * - Mode
     - observe
     - Supply current
     - Power
   * - service
     - low
     - 1194 uA
     - 2.149 mW
   * - trim
     - high
     - 1301 uA
     - 2.343 mW

An off follower changes node 1's load very little. At tt with codes 14 and 3, f-3dB is 0.9951 MHz in both modes and Q moves from 0.7218 in trim mode to 0.7223 in service (two AC runs of one ngspice session, one in each mode, with gm1, gm3 and gm4 from the drawn cell's extraction and every other block from its schematic; not part of CI).

Power-down
----------

Pulling enable low stops every current in the filter. The bias generator then pulls nbias and the tails' line to vss and pbias, pcas and the ncas mirror's gate to vdd, so every mirror copy is off and none floats. The 10 uA reference must be cut by its owner with the same signal, because only the source of a current can stop it. With the source off, iref falls to vss through the reference string and no junction clamps the pin. The trim register keeps its word while enable is low, so the codes need no reload.

.. list-table:: Power-down (enable bench of the sign-off run)
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v62
     - ss_n40C_1v62
     - ff_n40C_1v98
   * - supply current with enable low
     - 1 uA at tt, 5 uA elsewhere
     - 0.023 uA
     - 0.142 uA
     - 0.017 uA
     - 0.023 uA
   * - enable rising to both nodes settled within 20 mV of their final level
     - 20 us
     - 1.20 us
     - 1.25 us
     - 1.30 us
     - 1.23 us

The bench ramps the supply with enable low, averages the supply current over 20 us before enable rises, then drives enable high through 200 ohm with a 10 ns edge. vtune takes longer than the nodes to settle (section Tuning over temperature). Of the disabled current, 18 to 20 nA flows in the 100 Mohm that stands for the reference source's output resistance.

Output
------

The lowpass gain from the input to node 2 is one at DC. The buffered outputs follow node 2 through source followers whose bodies are tied to their sources in an isolated p-well, so their gain is close to but below one, and their level is one VGS below 0.9 V.

.. list-table:: Output interface, over the four corners
   :header-rows: 1

   * - Quantity
     - Least
     - Greatest
   * - DC gain, input to outp - outn
     - 0.968
     - 0.996 (ss_n40C_1v62, above the project's 0.99)
   * - outp and outn DC level
     - 0.312 V
     - 0.396 V

Trim
----

The trim runs on the tester at 1.80 V and 27 C, with the filter's own bandpass and lowpass outputs. Because gm3 = gm4 and the arrays are equal, the bandpass and lowpass magnitudes are equal at the pole frequency. The trim first searches the capacitor code, by successive approximation, for \|BP\| = \|LP\| at a 1 MHz tone. It then searches the Q code until \|LP\| at 1 MHz is 3.0 dB below \|LP\| at 10 kHz. Each search returns the nearer of the two codes around the crossing, and a search that ends on its first or last code means the range was not enough, so the part is rejected. The searches run in trim mode, with observe set, and the trim ends by clearing observe and reading the pin back low, so that the part leaves the tester in service mode. booquad/trim.py implements the procedure for the tester and for simulation.

.. list-table:: Codes landed in simulation (trim bench of the sign-off run, every block extracted), with the crossing that each search rounded
   :header-rows: 1

   * - Corner
     - cap_code
     - q_code
   * - tt
     - 12 (12.26)
     - 4 (4.37)
   * - ss (high R and C)
     - 4 (3.84)
     - 3 (3.31)
   * - ff (low R and C)
     - 24 (24.44)
     - 5 (4.75)

The trim runs at the mid tune code 64.

The Q search reads \|LP\| through the followers, so the load on the outputs during the trim sets the Q code that lands. The trim expects 2 pF on each of outp, outn, bpp and bpn, as the ADC's sampling capacitors load them. A heavier tester load attenuates the followers' output more at 1 MHz than at 10 kHz, so the search lands a lower Q code, and f-3dB then reads high in service with the ADC's load.

The extraction adds about 4.5 % of C under the MIM cells that the arrays do not hold (signoff/pending, tool_mim_overlap), so on silicon the capacitor codes are expected about two codes higher.

Each corner's f-3dB spans its target with room at both ends of the capacitor code. At the landed Q code, code 0 and code 31 give 1.363 and 0.726 MHz at tt, 1.051 and 0.555 MHz at ss and 125 C, 1.196 and 0.632 MHz at ss and -40 C, and 1.795 and 0.966 MHz at ff and -40 C, each corner at its own supply and temperature. One capacitor code moves f-3dB by 1.4 to 2.9 %, and one Q code by 1.1 to 1.3 %. These figures come from ``make sweep-codes`` of 2026-12-24, with every block from its drawing's extraction (doc/results/code_sweep.csv, 1024 points, none failed), on the filter before the tuning devices; the sweep has not been run again since.

.. image:: plots/code_sweep.png
   :width: 500

Trim register
-------------

The trim register (rtl/booquad_trim.sv) holds the codes that drive cap_code and q_code, and the service-mode bit observe. It is loaded over a three-wire serial port clocked by the host, and it reads the held codes and observe back on sdo.

.. list-table:: Register pins
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rst_n
     - input
     - asynchronous reset, active low; sets cap_code 13 and q_code 4, a typical part's codes, and clears observe
   * - sclk
     - input
     - serial clock, at most 10 MHz, idle low
   * - sdi
     - input
     - serial data, sampled on the rising edge of sclk
   * - sload
     - input
     - load strobe, sampled on the rising edge of sclk
   * - sdo
     - output
     - readback of the held codes, changes after the rising edge of sclk, and of observe while sload is high
   * - cap_code[4:0], q_code[2:0]
     - output
     - held codes, to the filter's code pins through the kit's standard-cell buffers
   * - observe
     - output
     - service-mode bit, to the filter's observe pin through a standard-cell buffer. High switches the observation followers bpp and bpn on, for the trim only.

A frame is eight rising edges of sclk with sload low, which shift the word {cap_code[4:0], q_code[2:0]} in on sdi, most significant bit first. A ninth rising edge with sload high copies the shifted word to the held codes and shifts nothing. The codes change only on such an edge or on reset.

observe is held in a flop of its own, outside the code word, and only a tester frame sets it. A tester frame follows a load or a reset and is nine rising edges with sload low, observe first and then the word, followed by the load edge. A load edge after exactly nine shifted bits takes observe from the first of them and the codes from the last eight. After any other count, the load edge takes the codes from the last eight bits and clears observe. Your 8-bit reload of the tester's word after power-up therefore leaves observe low and the observation followers off. A readback ahead of a tester frame makes it longer than nine bits, and the frame then clears observe. One stray clock ahead of an 8-bit frame that follows a load can set observe until your next 8-bit frame.

While sload is low, sdo always shows a bit of the held word, never of the word being shifted in. A load or a reset points sdo at the held word's most significant bit, and each shifting edge moves it one bit on, so the eight edges of a frame read back the codes that the filter has at that moment. A frame of eight edges without sload is a readback, and it never changes the codes or observe. Drive the held word on sdi during a readback, so that a stray strobe afterwards loads the same word again. A tester that compares the readback with the word it sent also catches a load that never arrived.

While sload is high, sdo shows observe. To read it, raise sload with sclk idle, which loads nothing, sample sdo, and drop sload before the next rising edge. The trim runs with observe set and ends by clearing it. Send the landed word in an 8-bit frame, read observe back low on sdo, and then read the word back.

.. image:: plots/trim_frame.png
   :width: 600

The figure shows an Icarus run of the RTL (``make plots``): reset, a tester frame that sets observe and loads cap_code 24 and q_code 5 while sdo reads back the reset codes 13 and 4, the host's 8-bit reload of the same word, which clears observe, a read of observe with sload high and sclk idle, then a readback of the word.

.. list-table:: Serial timing, from the constraints of the register's flow
   :header-rows: 1

   * - Parameter
     - Value
   * - sclk frequency
     - at most 10 MHz
   * - sdi, sload and rst_n release, change after the rising edge of sclk
     - 2 ns to 60 ns
   * - sdo valid before the next rising edge of sclk
     - at least 20 ns
   * - sdo showing observe, after sload rises
     - at most 20 ns
   * - sdo held after the rising edge of sclk
     - 0.7 ns (fast corner, routed)

The register has no non-volatile store. Keep the tester's trim word in the host's own non-volatile memory and load it after every power-up and every reset, before the filter is used (risk S1 of the booquad design review). A part left at the reset codes can be off by about 20 % in f-3dB. At 27 C and 1.80 V, an ff part at the reset codes has an f-3dB of 1.283 MHz and an ss part 0.813 MHz (schematic, ``python3 -m booquad.typical --corner ff_n40C_1v98 --temp 27 --vdd 1.8 --cap-code 13 --q-code 4``, and the same for ss_125C_1v62).

The register goes through the kit's stock OpenROAD flow (sky130hd, ``make flow``) on a 60 x 60 um die with 143 standard cells. The kit has no Liberty at 125 C or at 1.62 and 1.98 V, so the flow times the slow corner at ss, 100 C, 1.60 V and the fast corner at ff, -40 C, 1.95 V, each with a 5 % derate.

Performance
-----------

Every part is trimmed at 1.80 V and 27 C, and every figure below is measured at the corner's own supply and temperature with the landed codes held, tune code 64 included, except the rows that name the tune code that holds Gm. The corners are tt at 1.80 V and 27 C, ss with high R and C at 1.62 V and 125 C and at 1.62 V and -40 C, and ff with low R and C at 1.98 V and -40 C. The tables are generated by ``make results`` from the sign-off's own tables. The sign-off's status reads "on the schematic" because the filter's configuration is of the models kind, but every block is its drawing's extraction there, as the caption says. A row missed or not yet built is listed in signoff/pending, and the rows named as the project's own (output gain, levels, code room, the register rows) are held in CI like the specification's.

.. include:: results/performance.rst

.. image:: plots/response_corners.png
   :width: 500

.. image:: plots/thd_spectrum.png
   :width: 500

.. image:: plots/noise_density.png
   :width: 500

The three plots come from ``make plots`` of 2026-12-24, with every block from its drawing's extraction, each part trimmed as on the tester, on the filter before the tuning devices; they have not been made again since. The noise plot integrated to 94.0 uVrms then. The sign-off run gives 94.04 uVrms at the same corner with tune code 64 held.

The noise at ss, 1.62 V and 125 C divides among the blocks and their device groups as the table shows, in percent of the output noise power (noise bench of the sign-off run, with the drawn cells' devices grouped by their nets). The bias generator, the CMFBs and the arrays add under 0.1 %, and the bench's 1 kohm source resistors 0.86 %.

.. list-table:: Noise power at ss_125C_1v62, percent
   :header-rows: 1

   * - Device group
     - gm3
     - gm1
     - gm4
     - gm2
     - each output follower
   * - PMOS sources with their resistors
     - 13.6
     - 4.8
     - 4.8
     - 6.3
     - 
   * - tails with their degeneration
     - 9.6
     - 3.4
     - 3.4
     - 5.0
     - 
   * - input degeneration resistor
     - 6.3
     - 2.2
     - 2.2
     - 2.9
     - 
   * - NMOS sinks and cascodes
     - 6.1
     - 2.1
     - 2.1
     - 2.7
     - 
   * - input pair
     - 4.5
     - 1.6
     - 1.6
     - 2.2
     - 
   * - follower device
     - 
     - 
     - 
     - 
     - 4.6
   * - follower sink
     - 
     - 
     - 
     - 
     - 1.4

gm3 holds the largest share because its current noise reaches node 2 with gm2/Gm = 1.41 times the gain of gm1's.

With every code frozen at 27 C, f-3dB moves from -3.5 % (ss, 1.62 V, -40 C) to +0.8 % (ff, 1.98 V, -40 C) over the four corners at the temperature ends (0.965 to 1.008 MHz in the sign-off run, section Tuning over temperature). Keep this drift in mind where the filter's phase enters a current-control loop.

Mismatch
--------

Each part is trimmed, so for a part that trims, mismatch leaves f-3dB and Q within their limits, but it moves the output offset and the node common mode. With the tuning devices it also spreads the Q code, because each cell's Gm follows its own input common mode (section Tuning over temperature) and mismatch moves node 1 and node 2 apart. Over 30 trimmed samples at each corner (``make mismatch`` of 2026-12-25, every block extracted, doc/results/mismatch.csv) the results are as follows. That sweep ran on the DAC with a fixed unit current, before its PTAT core, and held at the cold corners the tune code that held Gm there. It has not been run again. In the sign-off run with the PTAT core, two of the eight samples at ss_n40C_1v62 end their Q search on code 0, against one before. The extracted netlists set the order of the mismatch draws, so every change of a drawing draws other samples.

.. list-table:: Mismatch, 30 samples at each corner
   :header-rows: 1

   * - Quantity
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, -40 C
   * - samples whose Q search ends on code 0 or 7 (rejected by the trim)
     - 2
     - 6
     - 3
   * - q_code, mean and sigma
     - 3.5, 1.57
     - 3.2, 1.44
     - 3.7, 0.98
   * - output offset outp - outn, sigma and worst sample
     - 10.2 mV, -19.0 mV
     - 11.4 mV, -20.9 mV
     - 10.4 mV, 19.9 mV
   * - node 2 common mode, mean and sigma
     - 0.901 V, 9.7 mV
     - 0.908 V, 8.4 mV
     - 0.900 V, 9.4 mV
   * - DC gain to the buffered output, mean and worst sample
     - 0.982, 1.013
     - 0.999, 1.044
     - 0.980, 1.019
   * - THD, worst sample
     - -53.2 dBc
     - -48.8 dBc
     - -49.8 dBc

Before the tuning devices, the same run gave a Q code sigma of 0.62 (tt) and 0.74 (ss) and an offset sigma of 7.1 to 7.6 mV, and every sample trimmed. The figures above are for the samples that trim.

.. image:: plots/mismatch_f3db.png
   :width: 500

The histogram holds f-3dB at 27 C at both supply ends for each of the 30 samples at each corner, from ``make plots`` of 2026-12-24 on the filter before the tuning devices; it has not been made again since.

Model
-----

model/booquad.va is a Verilog-A model of the loop for OpenVAF, for system simulations and records too long for the transistors. It carries the two integrators with their output conductance, gm2, a third-order term at each transconductor's input and an input-referred noise density (white and 1/f). Its parameters come from block benches at each corner and landed code, and doc/model.rst describes its ports, parameters and use. The model's f-3dB agrees with the transistors' within 0.18 to 2.6 % at the four corners (row model_fp, limit 3 %, ``signoff run signoff/booquad.toml``, every block extracted).

A 1.1 ms record on the model (``make model-record`` of 2026-12-24, doc/results/model_record.csv, parameters from the model bench at tt with every block extracted) puts a full-scale 100 kHz tone beside a 100 mVpp square interferer at 21 kHz to 997 kHz, as an inverter's edges couple in. The tone alone gives -58.9 dBc of THD, against -58.1 dBc for the transistors at tt in the sign-off's thd bench. The largest intermodulation product grows from -61.8 dBc with a 21 kHz interferer to -53.0 dBc at 499 kHz and at 997 kHz, because an interferer near the pole swings node 1 and so the input of gm3. The record has no noise.

Layout
------

Every block is drawn by a gdstk script in layout/ from Magic's device generators and checked by DRC in KLayout and Magic and by LVS in netgen. Each drawn cell has its own sign-off configuration, in which its C-only extraction is simulated beside its schematic, and the filter's configuration simulates every block from its extraction. Only the wiring between blocks is still an estimate (circuits/wires).

.. list-table:: Drawn cells
   :header-rows: 1

   * - Cell
     - Contents
     - Size
     - Area
     - Configuration
   * - booquad_gmcell
     - gm1, gm3 or gm4: one transconductor with its CMFB, common-centroid input pair, interdigitated degeneration strips with the tuning devices at their midpoint, tail units and their foot strips about one centroid
     - 74.6 x 226.2 um
     - 16,885 um2
     - signoff/booquad_gmcell.toml
   * - booquad_bias
     - bias generator with its power-down switches, every nbias and ntail copy drawn as the same half unit in one row
     - 60.7 x 115.9 um
     - 7,031 um2
     - signoff/booquad_gmcell.toml
   * - booquad_gm2
     - gm2's fixed part with its tuning devices, seven switched slices each with its tuning stack and self-cascode tails, the replica leg and the CMFB
     - 160.9 x 418.0 um
     - 67,259 um2
     - signoff/booquad_gm2.toml
   * - booquad_arrays
     - C1 and C2 in one grid of MIM cells: C2 is C1 turned by 180 degrees, every bit group of both arrays has its centroid on the grid's centre, dummies at the edges, switch banks at both ends
     - 322.7 x 396.5 um
     - 127,940 um2
     - signoff/booquad_capbank.toml
   * - booquad_followers
     - the four followers, each in its own isolated p-well with its body on its output, their degenerated sinks and foot switches
     - 77.3 x 100.1 um
     - 7,741 um2
     - signoff/booquad_buffer.toml
   * - booquad_tune_dac
     - the tuning DAC: 63 mantissa units and their mirror in one array with a common centroid, the PTAT core's units in a row either side of it, the core's diode amid its eight copies, the 16-strip string and the core's eight strips between dummies, the replicas, the start kick, switches and decoding
     - 95.3 x 198.6 um
     - 18,924 um2
     - signoff/booquad.toml (drawn and extracted there; its own configuration comes with the master)

The cells add up to 0.280 mm2 with three gm cells. The arrays take half of it, because the noise sets C.

.. image:: gmcell_layout.png
   :width: 200

.. image:: gm2_layout.png
   :width: 200

.. image:: arrays_layout.png
   :width: 300

.. image:: followers_layout.png
   :width: 200

.. image:: tune_dac_layout.png
   :width: 200

Limitations
-----------

In this release the tune code is held at the trim's 64, because the tuning loop's master is not built. With the code held, f-3dB stays within 0.965 to 1.008 MHz at -40 and 125 C over the four corners, outside the 27 C band of 0.98 to 1.02 MHz at ss and -40 C and at 125 C. Each cell's Gm follows its own input common mode through the tuning devices (-1.6 % per 10 mV at the mid code), so the DC gain reaches 0.996 at ss_n40C_1v62 and mismatch spreads the Q code over more than its 3-bit range, so the trim rejects some parts (section Mismatch). The output noise is 94.0 uVrms at ss, 1.62 V and 125 C against 110. The extraction's MIM capacitance is about 4.5 % high (signoff/pending, tool_mim_overlap), so silicon is expected to land capacitor codes about two higher than the simulations in this datasheet. Every row not met and every miss recorded outside CI is listed in signoff/pending.
