booquad datasheet
=================

booquad is a fully differential second-order lowpass filter with a Butterworth response (f-3dB 1.00 MHz, Q 0.707) for the anti-aliasing front of a phase-current ADC. It is built from degenerated gm-C integrators on SKY130 1.8 V devices and drives the ADC's 2 pF sampling capacitors through source followers. A production trim on the tester removes the spread of the poly resistors and MIM capacitors, and the host holds the trim word.

The gm cell used for gm1, gm3 and gm4 is drawn and extracted. Every figure in this datasheet comes from the run ``signoff run signoff/booquad.toml`` of 2026-12-24, in which gm1, gm3 and gm4 are simulated from the gm cell's extracted layout and every other block from its schematic, unless another run is named. The full table of that run is in doc/results/signoff_table.md.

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

Operation
---------

The input transconductor gm1 drives node 1, which carries the bandpass response. gm3 integrates node 1 onto node 2, which carries the lowpass response, and gm4 closes the loop from node 2 back to node 1. gm2 damps node 1 and sets Q = Gm/gm2. With gm3 = gm4 = Gm and equal arrays, the pole frequency is Gm/(2 pi C). Each transconductor has its own common-mode feedback, which holds its outputs at vcm.

The lowpass gain from the input to node 2 is one at DC. The buffered outputs follow node 2 through source followers whose bodies are tied to their sources in an isolated p-well, so their gain is close to but below one, and their level is one VGS below 0.9 V.

.. list-table:: Output interface, over the four corners
   :header-rows: 1

   * - Quantity
     - Least
     - Greatest
   * - DC gain, input to outp - outn
     - 0.965
     - 0.978
   * - outp and outn DC level
     - 0.333 V
     - 0.424 V

Trim
----

The trim runs on the tester at 1.80 V and 27 C, with the filter's own bandpass and lowpass outputs. Because gm3 = gm4 and the arrays are equal, the bandpass and lowpass magnitudes are equal at the pole frequency. The trim first searches the capacitor code, by successive approximation, for \|BP\| = \|LP\| at a 1 MHz tone. It then searches the Q code until \|LP\| at 1 MHz is 3.0 dB below \|LP\| at 10 kHz. Each search returns the nearer of the two codes around the crossing, and a search that ends on its first or last code means the range was not enough, so the part is rejected. booquad/trim.py implements the procedure for the tester and for simulation.

.. list-table:: Codes landed in simulation (extracted gm cell)
   :header-rows: 1

   * - Corner
     - cap_code
     - q_code
   * - tt
     - 13
     - 4
   * - ss (high R and C)
     - 5
     - 2
   * - ff (low R and C)
     - 24
     - 5

Each corner's f-3dB spans its target with room at both ends of the capacitor code. With q_code 4, code 0 and code 31 give 1.385 and 0.726 MHz at tt, 1.019 and 0.533 MHz at ss and 125 C, and 1.876 and 0.986 MHz at ff and -40 C, each corner at its own supply and temperature. One capacitor code moves f-3dB by 1.5 to 2.9 %, and one Q code by 1.1 to 1.4 % (``make sweep-codes`` on the schematic of the first whole circuit, before the common-mode feedback was re-sized and the gm cell drawn, doc/results/code_sweep.csv).

The trim register resets to the codes of a typical part (cap_code 13, q_code 4). It has no non-volatile store, so the host must keep the tester's trim word in its own non-volatile memory and load it after every power-up and every reset, before the filter is used. A part left at the reset codes can be off by about 20 % in f-3dB. At 27 C and 1.80 V, an ff part at the reset codes has an f-3dB of 1.244 MHz and an ss part 0.814 MHz (schematic, ``python3 -m booquad.typical --corner ff_n40C_1v98 --temp 27 --vdd 1.8 --cap-code 13 --q-code 4``, and the same for ss_125C_1v62). Readback through sdo returns the codes that the register applies to the filter, never the last word shifted in, and a readback never changes them, so a tester that compares the readback with the word it sent also catches a missed load.

Performance
-----------

.. list-table:: Performance with the extracted gm cell, trimmed at 1.80 V and 27 C
   :header-rows: 1

   * - Parameter
     - Condition
     - Least
     - Greatest
     - Limit
   * - f-3dB
     - 27 C, 1.62 and 1.98 V, every process corner and four mismatch samples
     - 0.992 MHz
     - 1.010 MHz
     - 0.98 to 1.02 MHz
   * - pole Q
     - each corner
     - 0.718
     - 0.720
     - 0.657 to 0.757
   * - f-3dB over temperature
     - -40 and 125 C, 27 C code held
     - 0.903 MHz
     - 1.088 MHz
     - 0.96 to 1.04 MHz (goal)
   * - output noise, 1 kHz to 10 MHz
     - ss, 1.62 V, 125 C
     -
     - 113.4 uVrms
     - at most 110 uVrms (missed)
   * - THD, 400 mVpp differential at 100 kHz
     - each corner and four mismatch samples
     - -60.2 dBc
     - -54.4 dBc
     - at most -45 dBc
   * - 5 MHz rejection against 100 kHz
     - two tones of 200 mVpp, each corner
     - 26.6 dB
     - 29.7 dB
     - at least 25 dB
   * - common-mode loop phase margin
     - capacitor code 0, each corner
     - 64.7 deg
     - 68.0 deg
     - at least 55 deg
   * - supply power
     - tt, 1.80 V, 27 C, no signal
     -
     - 2.196 mW
     - at most 2.2 mW
   * - node common mode after power-up
     - 10 us supply ramp, each corner
     - 0.893 V
     - 0.909 V
     - 0.9 V within 20 mV, at most 20 us after the ramp

The pole frequency moves with temperature once the code is frozen at 27 C, because Gm is not compensated: from -10 % at 125 C to +10 % at -40 C. Keep this drift in mind where the filter's phase enters a current-control loop.

Mismatch
--------

Each part is trimmed, so mismatch leaves f-3dB and Q within their limits, but it moves the output offset and the node common mode. Over 30 trimmed samples (``make mismatch``, schematic, doc/results/mismatch.csv) the results are as follows.

.. list-table:: Mismatch, 30 samples
   :header-rows: 1

   * - Quantity
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
   * - output offset outp - outn, mean and sigma
     - -2.4 mV, 10.1 mV
     - -2.7 mV, 11.4 mV
   * - output offset, worst sample
     - -24.0 mV
     - -26.2 mV
   * - node 2 common mode, mean and sigma
     - 0.900 V, 11.7 mV
     - 0.909 V, 13.5 mV
   * - node 1 common mode, mean and sigma
     - 0.899 V, 6.9 mV
     - 0.909 V, 7.7 mV
   * - THD, worst sample
     - -51.8 dBc
     - -54.5 dBc

Budget the offset as 3 sigma, about 30 mV at the buffered output against a 200 mV differential peak at full scale. At ss and -40 C, 5 of the 30 samples land q_code 1, one code from the end of its range.

Layout
------

The gm cell is drawn by layout/booquad_gmcell.py from Magic's device generators, with a common-centroid input pair, interdigitated degeneration strips and interleaved tail units. It measures 61.9 x 191.6 um and passes DRC in KLayout and Magic and LVS in netgen (``signoff run signoff/booquad_gmcell.toml``).

.. image:: gmcell_layout.png
   :width: 200

Limitations
-----------

The output noise misses its limit by 3 % at ss, 1.62 V and 125 C (113.4 uVrms against 110), after three recorded attempts. gm3 carries 39 % of the noise power there, gm2 18 %, gm1 and gm4 14 % each and the two output followers 15 %. The row is listed in signoff/pending with its attempts. At typical the noise is 92.5 uVrms (noise bench, ``python3 -m booquad.benches noise --corner tt_27C_1v80``, schematic).
