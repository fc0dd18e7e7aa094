# booquad

booquad is a trimmed gm-C lowpass biquad for the anti-aliasing front of a phase-current ADC in an automotive motor drive. It has a second-order Butterworth response (f-3dB 1.00 MHz, Q 0.707), runs from 1.62 to 1.98 V and from -40 to 125 C on SKY130 1.8 V devices, and drives the ADC's 2 pF sampling capacitors through source followers. A production trim on the tester sets a 5-bit capacitor code for the pole frequency and a 3-bit gm2 code for Q, which removes the process spread of the poly resistors and MIM capacitors.

```
              cap_code[4:0] (C1 and C2)                  q_code[2:0]
                     |                                        |
 inp,inn ->[gm1]-+-> node 1 (BP) ->[gm3]-+-> node 2 (LP) -+->[buffer]-> outp,outn (2 pF each)
                 |   C1 array            |   C2 array     |
                 +<-[gm2 slices]<-node 1 |                |
                 +<-[gm4]<---------------+----------------+
                 node 1 ->[buffer]-> bpp,bpn (trim observation, on while observe is high)
 iref 10 uA ->[bias]-> every block          vcm 0.9 V -> every CMFB
 tune_code[6:0] ->[tuning DAC]-> vtune, the tuning devices of gm1 to gm4
```

Four degenerated folded-cascode transconductors, each with its own continuous-time common-mode feedback, and two switched MIM arrays form the two-integrator loop. gm2 is built from unit slices whose degeneration resistor has a switch at its midpoint, the AC virtual ground. Opening the switch takes a slice's transconductance to zero without moving any bias or common-mode current, so the Q code changes nothing but Q. Every tail and follower sink is degenerated and runs from a bias line of its own, and the observation followers run only in trim mode, set by the trim register's observe bit, so the filter spends its current in service where the noise is made. Every degeneration string also carries triode devices next to its midpoint, whose overdrive a 7-bit tuning DAC sets from the tune code. The DAC's unit current comes from a PTAT core, so a held code holds Gm over temperature to a few percent, and a tuning loop can later take out the rest. The loop's master is the next part to build. An enable input powers the whole filter down to a leakage current. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Every block is drawn and checked: the gm cell (gm1, gm3 and gm4), gm2, both capacitor arrays as one cell, the four followers as one cell, the bias generator and the tuning DAC. The figures below come from `make signoff` of 2026-12-25, in which `signoff run signoff/booquad.toml` simulates every block from its drawing's C-only extraction, with only the wiring between blocks estimated. Each run trims its own circuit at 1.80 V and 27 C in trim mode at the mid tune code 64, then holds every code, the tune code included, and measures in service mode, as the chip holds them. The project's own fp_tuned rows also read f-3dB at -40 and 125 C at the tune code at which a gm cell on its own bias generator and DAC has its 27 C mid-code Gm, the code that an ideal tuning loop would hold. The loop's master that would set it is not built yet.

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| f-3dB at 27 C, both supply ends | 0.98 to 1.02 MHz | 1.013 MHz (tt, 1.98 V); range 0.988 to 1.013 | met |
| f-3dB with mismatch, 4 samples trimmed | 0.98 to 1.02 MHz | 0.984 MHz (tt, 1.62 V, sample 3); range 0.984 to 1.010 | met |
| pole Q | 0.657 to 0.757 | 0.714 to 0.733 | met |
| output noise, 1 kHz to 10 MHz | at most 110 uVrms | 94.0 uVrms (ss_125C_1v62) | met |
| THD, 400 mVpp at 100 kHz | at most -45 dBc | -53.5 dBc (ff_n40C_1v98) | met |
| THD with mismatch | at most -45 dBc | -52.1 dBc (tt, sample 4) | met |
| THD at typical (stretch) | at most -55 dBc | -57.5 dBc | met |
| common-mode phase margin, code 0 | at least 55 deg | 76.1 deg (ss_125C_1v62) | met |
| power at typical, service mode | at most 2.2 mW | 2.149 mW (trim mode 2.343 mW) | met |
| f-3dB at -40 and 125 C, every code held from the trim (stretch) | 0.96 to 1.04 MHz | 0.965 MHz (ss, 1.62 V, -40 C); range 0.965 to 1.008 | met |
| f-3dB at -40 and 125 C at the tune code an ideal loop would hold (own row) | 0.98 to 1.02 MHz | 0.985 MHz (ss, 1.62 V, -40 C); range 0.985 to 1.011 | met |
| pole Q at -40 and 125 C at that tune code (own row) | 0.657 to 0.757 | 0.714 to 0.734 | met |
| that tune code from the ends of its range (own row) | at least 4 | 57 (ff, 125 C) | met |
| landed capacitor code error | at most 0.5 LSB | 0.44 LSB (ff) | met |
| landed Q code error | at most 0.5 LSB | 0.36 LSB (tt) | met |
| 5 MHz rejection, typical | at least 25 dB | 28.2 dB | met |
| 5 MHz rejection, every corner | at least 25 dB | 27.9 dB (ff_n40C_1v98) | met |
| start-up, node common mode within 20 mV | at most 20 us | 0 us after the 10 us ramp | met |
| DC gain to the buffered output (own row) | 0.95 to 0.99 | 0.996 (ss_n40C_1v62); range 0.968 to 0.996 | missed |
| output DC level (own row) | 0.20 to 0.45 V | 0.312 to 0.396 V | met |
| node common mode with mismatch, 3 sigma of 8 samples (own row) | 0.85 to 0.95 V | no value: samples 2 and 4 at ss_n40C_1v62 fail their Q search | missed |
| start-up with mismatch, each node to its own level (own row) | at most 20 us | no value, the same samples | missed |
| room from the landed codes to the ends of their ranges (own rows) | at least 2 codes | 4 capacitor codes (ss) and 2 Q codes (ff) | met |
| supply current with enable low (own rows) | at most 1 uA at tt, 5 uA elsewhere | 0.023 uA (tt), 0.142 uA (ss_125C_1v62) | met |
| enable rising to both nodes at their own level (own row) | at most 20 us | 1.30 us (ss_n40C_1v62) | met |
| model f-3dB against transistors | at most 3 % | 2.6 % (ss_n40C_1v62); 0.18 to 2.6 % | met |
| register testbench failures, unknown bits after reset (Icarus, RTL) | 0 and 0 | 0 and 0 | met |
| register flow, sky130hd, slow and fast corners with 5 % derate | slack at least 0 ns, no violations | setup 18.349 ns, hold 0.374 ns, 0 violations | met |
| register delivers the landed word: code-pin and sdo bits wrong (own rows) | 0 and 0 | 0 and 0 at every corner | met |
| observe low after the host's reload of the landed word (own row) | 0 bits high | 0 at every corner | met |

The three missed rows share one cause. The tuning devices' gates share vtune, which the DAC builds on a replica of the pair's source with its gate at vcm, while each cell's pair sits at its own input's common mode. A cell's Gm therefore moves by -1.6 % per 10 mV of its input common mode at the mid code, against -0.13 % without the devices (gmcell bench at tt, schematic), and node 1 and node 2 sit a few millivolts off 0.9 V at ss and -40 C and about 10 mV apart under mismatch. The fix, a tuning gate made in each cell from its own degeneration midpoint, is the next attempt (signoff/pending).

The trim lands capacitor codes 12, 4 and 24 and Q codes 4, 3 and 5 at tt, ss and ff (trim bench of the same run), where the codes crossed at 12.26, 3.84 and 24.44 and at 4.37, 3.31 and 4.75.

Each drawn cell has its own sign-off, and each ends SIGNOFF PASS in the same `make signoff`: zero DRC errors in KLayout and Magic, an LVS match, and these rows on the extracted cell against its schematic. The tuning DAC is drawn, checked and extracted in the filter's configuration. Its own configuration, with the locked row of the tuning master, comes with the master.

| Configuration | Row | Limit | Worst (where) |
|---|---|---|---|
| booquad_gmcell | common-mode phase margin of one gm cell at its third of node 1's code-0 load | at least 55 deg | 61.8 deg (ff_n40C_1v98) |
| booquad_gmcell | drawn Gm against the schematic at tune codes 0, 32, 64, 96 and 127, per process corner | at most 1 % | 0.43 % (tt), 0.43 % (ss), 0.39 % (ff) |
| booquad_gm2 | common-mode phase margin of gm2 at its share of node 1's code-0 load | at least 55 deg | 60.4 deg (ff_n40C_1v98) |
| booquad_gm2 | drawn Gm against the schematic at every Q code and tune codes 0, 64 and 127, per process corner | at most 1 % | 0.04 % (tt), 0.03 % (ss), 0.06 % (ff) |
| booquad_capbank | drawn C1/C2 against the schematic's at every capacitor code, per process corner | at most 0.2 % | 0 % at every corner |
| booquad_buffer | drawn followers' gain and output level against the schematic, per process corner | 0.5 % and 5 mV | 0.008 % and 1.7 mV (ss) |
| booquad_buffer | observation followers' current with observe low | at most 0.1 uA | 0.0001 uA (ss_125C_1v62) |

| Cell | Size | Area |
|---|---|---|
| booquad_gmcell | 74.6 x 226.2 um | 16,885 um2 |
| booquad_bias | 60.7 x 115.9 um | 7,031 um2 |
| booquad_gm2 | 160.9 x 418.0 um | 67,259 um2 |
| booquad_arrays (C1 and C2) | 322.7 x 396.5 um | 127,940 um2 |
| booquad_followers | 77.3 x 100.1 um | 7,741 um2 |
| booquad_tune_dac | 95.3 x 198.6 um | 18,924 um2 |

Rows not met yet, and parts not built yet, are listed in [signoff/pending](signoff/pending), which CI prints.

## Running it

On a fresh machine with ngspice and the SKY130 kit under `PDK_ROOT`, this trims the typical circuit, prints its codes, f-3dB and Q, and writes doc/response.png:

    pip install numpy scipy matplotlib && make typical

This runs the tests, the unit tests of the product code and then the whole sign-off:

    make test

CI (`.ci/run`) installs what it needs and runs `make test` on a clean clone. Besides ngspice, Magic, netgen and KLayout, the project needs OpenVAF, Icarus Verilog 13 and OpenROAD-flow-scripts under `FLOW_HOME`, which come with this machine and cannot be installed from the system's packages, so CI stops with a plain message when one is missing.

The sign-off is the machine's `signoff` command, a tool that this project needs and does not contain. `make test` draws every block (`make layout`) and runs `signoff run` on five configurations. signoff/booquad.toml compiles the loop model (`make model`), simulates every bench of the whole filter with every drawn block from its extraction at the typical, slow and fast corners with a fixed-seed mismatch run, runs the trim register's testbench and its OpenROAD flow, and holds each figure to the specification. signoff/booquad_gmcell.toml (gm cell and bias generator), signoff/booquad_gm2.toml, signoff/booquad_capbank.toml (both arrays) and signoff/booquad_buffer.toml (the four followers) check each drawn cell with DRC and LVS and simulate its extraction against its schematic. The last line of each run gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets:

| Target | What it does |
|---|---|
| `make gmid` | sweeps the devices in ngspice and writes the gm/ID tables in tables/ |
| `make blocks` | runs the block benches of benches/blocks at the corners of the design review, then sweeps the gm cell's and gm2's Gm over every tune code at both temperature ends for each process at each supply end and prints the code that each end needs, the steps and Gm/gm2 (`python3 -m booquad.tuning`) |
| `make extracted` | extracts every drawn block into build/extracted/ for the runs below |
| `make sweep-codes` | f-3dB and Q at every trim code and corner with every drawn block from its extraction, written to doc/results/code_sweep.csv |
| `make crossings` | each block's shortest bench and the trimmed filter's response, THD and headroom (fold source and cascode margins, tail current) with every code held at four crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors), with every drawn block from its extraction in the filter, written to doc/results/crossings.csv with `JOBS` ngspice sessions at once (default 2) |
| `make mismatch` | 30 trimmed mismatch samples of the filter with every drawn block extracted, at tt_27C_1v80, ss_n40C_1v62 and ff_n40C_1v98 (codes with their room, f-3dB at both supply ends, Q, THD, node common modes and output offset with every code held, and the tune code that would hold Gm at the corner's own temperature) with their mean, sigma and worst, written to doc/results/mismatch.csv with `JOBS` ngspice sessions at once (default 2) |
| `make layout` | draws the gm cell, the bias generator, gm2, both arrays, the four followers and the tuning DAC with gdstk and Magic's device generators, into build/layout/ |
| `make layout-png` | renders the pictures of the drawn cells in doc/ with KLayout |
| `make results` | runs the sign-off and turns its tables into doc/results/signoff_table.md and doc/results/performance.rst, which the datasheet includes |
| `make plots` | the datasheet's plots in doc/plots/: trimmed response at three corners, THD spectrum and noise density with every drawn block extracted, the code sweep, the mismatch histogram and the register's frame |
| `make model` | compiles model/booquad.va with OpenVAF into build/model/booquad.osdi |
| `make model-record` | runs the model bench at tt with every drawn block extracted, then a 1.1 ms tone-and-interferer record on the model, written to doc/results/model_record.csv |
| `make logic` | the trim register's self-checking Icarus testbench and reset test |
| `make flow` | the trim register through the kit's stock OpenROAD flow (sky130hd), with slack at the slow and fast corners and the routed violations |

## Layout of the project

| Folder | Contents |
|---|---|
| rtl/ | the trim register in SystemVerilog |
| model/ | the Verilog-A model of the loop, for OpenVAF |
| flow/ | the register's OpenROAD flow script, its configuration and constraints |
| circuits/ | one hand-written subcircuit per block, and the estimated wire loads of each block in circuits/wires/, split into wiring inside the block and wiring between blocks |
| layout/ | the gdstk scripts that draw each block, their shared drawing steps and the scripts that render their pictures |
| benches/ | the testbenches of the whole circuit, and block benches in benches/blocks/ |
| booquad/ | product code: the trim procedure, the measurements, the bench commands, the model's block benches, the sweeps and the gm/ID sweep |
| signoff/ | the sign-off configurations of the filter and of each drawn cell, the locked limits they include, and the pending list |
| tables/ | gm/ID tables, generated by `make gmid` |
| doc/ | datasheet, design review, failure log, results |
| tests/ | unit tests of the product code, the register's testbenches in tests/logic/, test inputs in tests/cases/ and the planted faults in tests/faults/ |
