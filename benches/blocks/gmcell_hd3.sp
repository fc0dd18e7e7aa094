* gm cell output current distortion at full scale
.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_ota.spice
.include circuits/booquad_cmfb.spice
.include circuits/booquad_gmcell.spice
.include circuits/wires/booquad_gmcell_inside.spice
.include circuits/wires/booquad_gmcell_between.spice

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
vcm vcm 0 0.9
xbias vdd 0 iref vcm vdd pbias pcas ncas nbias ntail booquad_bias

* tuning voltage at the mid code
* A stand-in for the tuning DAC's law: the pair's source from a replica at the pair's density,
* a threshold replica of the tuning device and 0.13 V of overdrive above it.
xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtsource vtsource 0 1.25u
ivtthreshold vdd vtthreshold 0.2u
xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvtoverdrive vtune vtthreshold 0.13

* 200 mV peak differential at 100 kHz through 1 kohm per side
vinp drivep vcm sin(0 0.1 100k)
vinn driven vcm sin(0 -0.1 100k)
rsrcp drivep inp 1k
rsrcn driven inn 1k

* outputs held at 0.9 V as a low-impedance load
xcell vdd 0 inp inn outp outn outp outn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
x_inside inp inn outp outn outp outn vcm 0 booquad_gmcell_inside
x_between inp inn outp outn outp outn vcm 0 booquad_gmcell_between
voutp outp vcm 0
voutn outn vcm 0

.control
set num_threads=1
save inp inn i(voutp) i(voutn)
tran 5n 30u 0 5n

* keep two whole periods on a uniform grid
linearize
let keep = time ge 10u
let start = 2000
let idiff = i(voutn) - i(voutp)
let t = time
let w = 2 * pi * 100k
let span = vector(4000) + start
let is = idiff[start, start + 3999]
let ts = t[start, start + 3999]
let vd = v(inp) - v(inn)
let vs = vd[start, start + 3999]

* read the waveform at a few points
print ts[0] ts[500] ts[1000] ts[1500] ts[2000]
print is[0] is[500] is[1000] is[1500] is[2000]

* take the first and third harmonics by correlation
let c1 = mean(is * cos(w * ts))
let s1 = mean(is * sin(w * ts))
let c2 = mean(is * cos(2 * w * ts))
let s2 = mean(is * sin(2 * w * ts))
let c3 = mean(is * cos(3 * w * ts))
let s3 = mean(is * sin(3 * w * ts))
let h1 = 2 * sqrt(c1^2 + s1^2)
let h2 = 2 * sqrt(c2^2 + s2^2)
let h3 = 2 * sqrt(c3^2 + s3^2)
let v1 = 2 * sqrt(mean(vs * cos(w * ts))^2 + mean(vs * sin(w * ts))^2)
let hd3 = 20 * log10(h3 / h1)
let hd2 = 20 * log10(h2 / h1 + 1e-12)
let peak_current_uA = 1e6 * h1 / 2
let gm_large_uS = 1e6 * h1 / v1
let gate_peak_mV = 1000 * v1
echo gate_peak_differential = $&gate_peak_mV
echo out_current_peak = $&peak_current_uA
echo gm_large_signal = $&gm_large_uS
echo hd2 = $&hd2
echo hd3 = $&hd3
.endc
.end
