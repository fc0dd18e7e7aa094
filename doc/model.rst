Loop model
==========

model/booquad.va describes the two-integrator loop by its equations, in Verilog-A for OpenVAF. gm1, gm3 and gm4 are one transconductance gm with a third-order term, i = gm (v - a3 v^3) at each input, where v and i are the differential input voltage and output current. gm2 is a linear damping transconductance across node 1. Each transconductor output adds go per side to its node, so node 1 carries 3 go (gm1, gm2, gm4) and node 2 carries go (gm3). Each node has its own capacitance per side, c1 and c2. The lowpass from the input to node 2 is then::

   H(s) = gm^2 / (s^2 c1 c2 + s (c2 (gm2 + 3 go) + c1 go) + gm^2 + go (gm2 + 3 go))

With c1 = c2 the pole moves as wp (1 + 0.71 e) and Q as Qp (1 - 2.1 e), with e = go/gm. The model is continuous in time and leaves out the output followers, whose gain (about 0.98) and pole above 20 MHz move f-3dB by less than 0.05 %.

Ports
-----

========== ===========================================================
Port       Use
========== ===========================================================
inp, inn   differential input, no input current
bp_p, bp_n node 1, the bandpass output
lp_p, lp_n node 2, the lowpass output
vcm        reference of both nodes; node currents return here
========== ===========================================================

Parameters
----------

The model bench takes every parameter from block benches at the run's corner and code, and the values below are from ``signoff sim signoff/booquad.toml model`` with the extracted gm cell, in service mode (the observation followers off), at tt from ``make model-record`` and at ss_125C_1v62 from ``signoff sim signoff/booquad.toml model --corner ss_125C_1v62``, both of 2026-12-24.

============= ====== ================================================== =========== ===========
Parameter     Unit   Block bench                                        tt_27C_1v80 ss_125C_1v62
============= ====== ================================================== =========== ===========
gm            S      gm cell with bias, outputs held, at 1 MHz          202.9 u     173.0 u
a3            1/V^2  gm cell, twelve DC points of a 200 mV peak tone    0.267       0.116
go            S      gm cell, outputs driven antiphase, real part       0.92 u      2.10 u
gm2           S      gm2 at the landed q code, outputs held, at 1 MHz   283.3 u     241.4 u
c1            F      node 1 in the loop with its followers, at 1 MHz    32.97 p     30.25 p
c2            F      node 2 in the loop with its followers, at 1 MHz    32.57 p     29.81 p
noise_white   V/rtHz gm cell output noise over gm, white part           26.31 n     33.03 n
noise_corner  Hz     1/f corner of the same density                     26.6 k      22.3 k
============= ====== ================================================== =========== ===========

Node capacitance is the imaginary part of the node's admittance in a copy of the loop with the other node held. It includes the array at the landed code, the cells' own capacitance, the followers with their 2 pF loads (the observation pair off, as in service), and the wiring. The noise density is the differential input-referred density of one gm cell with its bias generator, and the model gives it to gm1, gm3 and gm4 as three independent sources. gm2, the followers and the source resistors add no noise in the model.

Loading the model
-----------------

``make model`` compiles build/model/booquad.osdi. In ngspice you load it with ``pre_osdi build/model/booquad.osdi`` in the .control section, or with an ``osdi`` line in .spiceinit, and give the parameters on a .model line:

::

   .model loop booquad gm=202.9u a3=0.267 go=0.92u gm2=283.3u c1=32.97p c2=32.57p
   nloop inp inn bp_p bp_n lp_p lp_n vcm loop

Agreement with the transistors
------------------------------

The model bench (``python3 -m booquad.model``, row model_fp) trims the transistor filter, runs the block benches at the landed codes, and compares the model's f-3dB at node 2 with the transistors' at the buffered output. The specification's limit is 3 %.

============== =========== =========== ========= ===========
Corner         Transistors Model       Error (%) Model noise
               f-3dB (MHz) f-3dB (MHz)           (uVrms)
============== =========== =========== ========= ===========
tt_27C_1v80    0.9951      0.9968      0.18      65.0
ss_125C_1v62   0.9193      0.9202      0.10      77.7
ss_n40C_1v62   1.0458      1.0520      0.59      60.3
ff_n40C_1v98   1.0546      1.0555      0.08      54.4
============== =========== =========== ========= ===========

The model noise is that of gm1, gm3 and gm4 alone at node 2 from 1 kHz to 10 MHz. At ss_125C_1v62 the noise bench gives those three cells 68.6 % of the output noise power of 93.8 uVrms, which is 77.7 uVrms, as the model gives. The figures are from ``signoff run signoff/booquad.toml`` of 2026-12-24, gm1, gm3 and gm4 extracted.

Long record
-----------

``make model-record`` runs the model bench at tt_27C_1v80 with gm1, gm3 and gm4 from the drawn cell's extraction, writes the parameters to build/model/parameters_tt.json, and runs the model through 1.1 ms transients with a full-scale 100 kHz tone (400 mVpp differential) beside a 100 mVpp square interferer with 50 ns edges at 21 kHz to 997 kHz. doc/results/model_record.csv holds the tone's THD and the largest intermodulation product of each run. The tone alone gives -58.9 dBc, against -58.0 dBc for the transistors at tt in the sign-off table (thd bench, extracted gm cell). The largest product grows from -61.7 dBc at 21 kHz to -52.9 dBc at 499 kHz, because an interferer near the pole swings node 1 and so the input of gm3.
