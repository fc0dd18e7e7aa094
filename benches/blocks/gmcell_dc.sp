* gm cell fold branch currents over a full-scale differential sweep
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

* antiphase drive through 1 kohm per side
vhalf drivep vcm dc 0
einv driven vcm drivep vcm -1
rsrcp drivep inp 1k
rsrcn driven inn 1k

* cell with outputs held at 0.9 V
xcell vdd 0 inp inn outp outn outp outn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
x_inside inp inn outp outn outp outn vcm 0 booquad_gmcell_inside
x_between inp inn outp outn outp outn vcm 0 booquad_gmcell_between
voutp outp vcm 0
voutn outn vcm 0

.control
set num_threads=1
save inp inn i(voutp) i(voutn) @m.xcell.xota.xpcasp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcell.xota.xpcasn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcell.xota.xncasp.msky130_fd_pr__nfet_01v8[id] @m.xcell.xota.xncasn.msky130_fd_pr__nfet_01v8[id]
dc vhalf -0.1 0.1 0.0025
let vin = v(inp) - v(inn)
let pcasp = abs(@m.xcell.xota.xpcasp.msky130_fd_pr__pfet_01v8_lvt[id])
let pcasn = abs(@m.xcell.xota.xpcasn.msky130_fd_pr__pfet_01v8_lvt[id])
let ncasp = abs(@m.xcell.xota.xncasp.msky130_fd_pr__nfet_01v8[id])
let ncasn = abs(@m.xcell.xota.xncasn.msky130_fd_pr__nfet_01v8[id])

* read the sweep at a few points
print vin[0] vin[20] vin[40] vin[60] vin[80]
print pcasp[0] pcasp[20] pcasp[40] pcasp[60] pcasp[80]
print pcasn[0] pcasn[20] pcasn[40] pcasn[60] pcasn[80]
print ncasp[0] ncasp[40] ncasp[80] i(voutp)[0] i(voutp)[80]

* quiescent values at the sweep centre
let mid = 40
let ratio_pcasp = vecmin(pcasp) / pcasp[mid]
let ratio_pcasn = vecmin(pcasn) / pcasn[mid]
let ratio_ncasp = vecmin(ncasp) / ncasp[mid]
let ratio_ncasn = vecmin(ncasn) / ncasn[mid]
let branch_min_ratio = min(min(ratio_pcasp, ratio_pcasn), min(ratio_ncasp, ratio_ncasn))
let branch_quiescent = 1e6 * pcasp[mid]
let out_peak = 1e6 * vecmax(abs(i(voutp) - i(voutp)[mid]))
echo branch_quiescent_uA = $&branch_quiescent
echo out_current_peak_uA = $&out_peak
echo branch_min_ratio = $&branch_min_ratio
.endc
.end
