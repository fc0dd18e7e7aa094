* booquad bias units at their consumers
.include header.spice
.include circuits/booquad_bias.spice
.include circuits/wires/booquad_bias_between.spice

* feed the supplies and reference
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vbiasmeter vdd vddbias dc 0
ireference vdd iref dc 10u
rreference vdd iref 10meg

* common-mode reference for the ntail replica
vcm vcm 0 dc 0.9

* place the bias block with its wire loads
xbias vddbias vss iref vcm vddbias pbias pcas ncas nbias ntail booquad_bias
xbias_between vss iref pbias pcas ncas nbias ntail booquad_bias_between

* place a tail sink at the pair source
vtail tail vss dc 0.32
xtaila tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtailb tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98

* place a cascoded PMOS source into the output
xsourceres vdd sourcetop vss sky130_fd_pr__res_high_po w=1.41 l=63.9
xsource sourcemid pbias sourcetop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsourcecas sourceout pcas sourcemid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsourceout sourceout vss dc 0.9

* feed a cascoded cmfb diode stand-in from a second cascoded source
xfeedres vdd feedtop vss sky130_fd_pr__res_high_po w=1.41 l=63.9
xfeed feedmid pbias feedtop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfeedcas cmfb pcas feedmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiodecas cmfb ncas diodemid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode diodemid cmfb diodebot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdioderes diodebot vss vss sky130_fd_pr__res_high_po w=0.69 l=51.96

* place a degenerated sink under the ncas cascode
vsinkout sinkout vss dc 0.9
xsinkcas sinkout ncas sinkmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink sinkmid cmfb sinkbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkres sinkbot vss vss sky130_fd_pr__res_high_po w=0.69 l=51.96

.control
set num_threads=1
op

* print the unit currents
let tail_ua = -i(vtail)*1e6
let source_ua = i(vsourceout)*1e6
let sink_ua = -i(vsinkout)*1e6
let tail_error_pct = (tail_ua - 10)*10
let source_error_pct = (source_ua - 10)*10
let sink_error_pct = (sink_ua - 10)*10
print tail_ua source_ua sink_ua
print tail_error_pct source_error_pct sink_error_pct

* print the bias nets
let v_nbias = v(nbias)
let v_pbias = v(pbias)
let v_pcas = v(pcas)
let v_ncas = v(ncas)
let v_iref = v(iref)
let v_cmfb = v(cmfb)
print v_nbias v_pbias v_pcas v_ncas v_iref v_cmfb

* print the cascode nodes
let source_drain_below_vdd = v(vdd) - v(sourcemid)
let sink_drain = v(sinkmid)
let reference_drain = v(xbias.nref)
print source_drain_below_vdd sink_drain reference_drain

* check saturation of the cascoded units
let source_vds = v(sourcetop) - v(sourcemid)
let source_vdsat = abs(@m.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_margin_mv = (source_vds - source_vdsat)*1e3
let sink_vds = v(sinkmid) - v(sinkbot)
let sink_vdsat = @m.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sink_margin_mv = (sink_vds - sink_vdsat)*1e3
let tail_vdsat = @m.xtaila.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print source_vds source_vdsat source_margin_mv sink_vds sink_vdsat sink_margin_mv tail_vdsat

* move the outputs to the headroom swing
alter vsourceout dc=1.0
alter vsinkout dc=0.8
op
let source_ua_at_1v0 = i(vsourceout)*1e6
let sink_ua_at_0v8 = -i(vsinkout)*1e6
let source_cascode_margin_mv = (v(sourcemid) - 1.0 - abs(@m.xsourcecas.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sink_cascode_margin_mv = (0.8 - v(sinkmid) - @m.xsinkcas.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print source_ua_at_1v0 sink_ua_at_0v8 source_cascode_margin_mv sink_cascode_margin_mv

* measure the bias block supply with its reference
let bias_supply_ua = (i(vbiasmeter) + 10e-6)*1e6
print bias_supply_ua
.endc
.end
