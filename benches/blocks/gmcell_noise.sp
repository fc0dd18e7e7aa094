* gm cell output current noise excess per device group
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

* inputs at 0.9 V through 1 kohm per side
vinp drivep vcm dc 0 ac 0.5
vinn driven vcm dc 0 ac -0.5
rsrcp drivep inp 1k
rsrcn driven inn 1k

* outputs held at 0.9 V, currents read as voltages
xcell vdd 0 inp inn outp outn outp outn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
x_inside inp inn outp outn outp outn vcm 0 booquad_gmcell_inside
x_between inp inn outp outn outp outn vcm 0 booquad_gmcell_between
voutp outp vcm 0
voutn outn vcm 0
hsensep senseoutp 0 voutp 1
hsensen senseoutn 0 voutn 1

* plain resistor pair whose noise gives 4kT at the deck temperature
vaux auxa 0 dc 0 ac 1
raux1 auxa auxn 2k
raux2 auxn 0 2k

.control
set num_threads=1

* measure 4kT and Gm
noise v(auxn) vaux lin 1 100k 100k
let fourkt = onoise_spectrum^2 / 1k
set fourkt_value = "$&fourkt"
ac lin 1 100k 100k
let gm = abs(i(voutn) - i(voutp)) / abs(v(inp) - v(inn))
set gm_value = "$&gm"

* run the noise of the differential output current
noise v(senseoutp, senseoutn) vinp lin 1 100k 100k 1

* sum the degeneration resistor
let total_r = 0
let white_r = 0
foreach device xdegena xdegenb xdegenc xdegend xdegene xdegenf
let total_r = total_r + onoise_r.xcell.xota.{$device}.rbody^2
let white_r = white_r + onoise_r.xcell.xota.{$device}.rbody_thermal^2
let total_r = total_r + onoise_r.xcell.xota.{$device}.rhead^2
let white_r = white_r + onoise_r.xcell.xota.{$device}.rhead_thermal^2
end

* sum the tuning devices
let total_tune = 0
let white_tune = 0
foreach device xtunep1 xtunep2 xtunen1 xtunen2
let total_tune = total_tune + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt^2
let white_tune = white_tune + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt.id^2
end

* sum the pair group
let total_pair = 0
let white_pair = 0
foreach device xinp1 xinp2 xinp3 xinp4 xinp5 xinp6 xinp7 xinp8 xinn1 xinn2 xinn3 xinn4 xinn5 xinn6 xinn7 xinn8
let total_pair = total_pair + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt^2
let white_pair = white_pair + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt.id^2
end

* sum the tails group
let total_tails = 0
let white_tails = 0
foreach device xtailp1 xtailp2 xtailp3 xtailp4 xtailp5 xtailp6 xtailp7 xtailp8 xtailp9 xtailp10 xtailn1 xtailn2 xtailn3 xtailn4 xtailn5 xtailn6 xtailn7 xtailn8 xtailn9 xtailn10
let total_tails = total_tails + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt^2
let white_tails = white_tails + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt.id^2
end

* sum the sources group
let total_sources = 0
let white_sources = 0
foreach device xsrcp xsrcn
let total_sources = total_sources + onoise.m.xcell.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
let white_sources = white_sources + onoise.m.xcell.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt.id^2
end
foreach device xrsrcpa xrsrcpb xrsrcna xrsrcnb
let total_sources = total_sources + onoise_r.xcell.xota.{$device}.rbody^2
let white_sources = white_sources + onoise_r.xcell.xota.{$device}.rbody_thermal^2
let total_sources = total_sources + onoise_r.xcell.xota.{$device}.rhead^2
let white_sources = white_sources + onoise_r.xcell.xota.{$device}.rhead_thermal^2
end

* sum the sinks group
let total_sinks = 0
let white_sinks = 0
foreach device xsinkp1 xsinkp2 xsinkp3 xsinkp4 xsinkn1 xsinkn2 xsinkn3 xsinkn4
let total_sinks = total_sinks + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt^2
let white_sinks = white_sinks + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt.id^2
end
foreach device xrsinkp1a xrsinkp1b xrsinkp2a xrsinkp2b xrsinkp3a xrsinkp3b xrsinkp4a xrsinkp4b xrsinkn1a xrsinkn1b xrsinkn2a xrsinkn2b xrsinkn3a xrsinkn3b xrsinkn4a xrsinkn4b
let total_sinks = total_sinks + onoise_r.xcell.xota.{$device}.rbody^2
let white_sinks = white_sinks + onoise_r.xcell.xota.{$device}.rbody_thermal^2
let total_sinks = total_sinks + onoise_r.xcell.xota.{$device}.rhead^2
let white_sinks = white_sinks + onoise_r.xcell.xota.{$device}.rhead_thermal^2
end

* sum the cascodes group
let total_cascodes = 0
let white_cascodes = 0
foreach device xncasp xncasn
let total_cascodes = total_cascodes + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8^2
let white_cascodes = white_cascodes + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8.id^2
end
foreach device xpcasp xpcasn
let total_cascodes = total_cascodes + onoise.m.xcell.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
let white_cascodes = white_cascodes + onoise.m.xcell.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt.id^2
end

* sum the replica group
let total_replica = 0
let white_replica = 0
foreach device xrepsrc xrepcas
let total_replica = total_replica + onoise.m.xcell.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
let white_replica = white_replica + onoise.m.xcell.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt.id^2
end
foreach device xrepinp1 xrepinp2 xrepinn1 xrepinn2 xreptail1 xreptail2 xreptail3 xreptail4 xreptail5
let total_replica = total_replica + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt^2
let white_replica = white_replica + onoise.m.xcell.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt.id^2
end
foreach device xrrep1a xrrep1b xrrep2a xrrep2b
let total_replica = total_replica + onoise_r.xcell.xota.{$device}.rbody^2
let white_replica = white_replica + onoise_r.xcell.xota.{$device}.rbody_thermal^2
let total_replica = total_replica + onoise_r.xcell.xota.{$device}.rhead^2
let white_replica = white_replica + onoise_r.xcell.xota.{$device}.rhead_thermal^2
end

* sum the cmfb group
let total_cmfb = 0
let white_cmfb = 0
foreach device xsensep xrefp xtailpa1 xtailpa2 xtailpb1 xtailpb2 xsensen xrefn xtailna1 xtailna2 xtailnb1 xtailnb2 xcascodetail1 xcascodetail2 xgatediode xdiodecascode1 xdiode1 xdiodecascode2 xdiode2
let total_cmfb = total_cmfb + onoise.m.xcell.xcmfb.{$device}.msky130_fd_pr__nfet_01v8_lvt^2
let white_cmfb = white_cmfb + onoise.m.xcell.xcmfb.{$device}.msky130_fd_pr__nfet_01v8_lvt.id^2
end
foreach device xloadsense xloadcascode xmirror xmirrorcascode xcascodebias xgatesource
let total_cmfb = total_cmfb + onoise.m.xcell.xcmfb.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
let white_cmfb = white_cmfb + onoise.m.xcell.xcmfb.{$device}.msky130_fd_pr__pfet_01v8_lvt.id^2
end
foreach device xdegenpa xdegenpb xdegenna xdegennb xrsensea xrsenseb xrmirrora xrmirrorb xrgatea xrgateb xrgatec xrgated xrgatee xrgatef xrgateg xrgateh xrgatei xrgatej xrgatek xrgatel xrgatem xrgaten xrgateo xrgatep xrdiode1a xrdiode1b xrdiode2a xrdiode2b
let total_cmfb = total_cmfb + onoise_r.xcell.xcmfb.{$device}.rbody^2
let white_cmfb = white_cmfb + onoise_r.xcell.xcmfb.{$device}.rbody_thermal^2
let total_cmfb = total_cmfb + onoise_r.xcell.xcmfb.{$device}.rhead^2
let white_cmfb = white_cmfb + onoise_r.xcell.xcmfb.{$device}.rhead_thermal^2
end

* sum the bias group
let total_bias = 0
let white_bias = 0
foreach device xmrefc xmpcasnc xmpbiasnc xmncasmnc xmncasd xenbn xoffnbias xoffntail
let total_bias = total_bias + onoise.m.xbias.{$device}.msky130_fd_pr__nfet_01v8^2
let white_bias = white_bias + onoise.m.xbias.{$device}.msky130_fd_pr__nfet_01v8.id^2
end
foreach device xmref1 xmref2 xmpcasn1 xmpcasn2 xmpbiasn1 xmpbiasn2 xmncasmn1 xmncasmn2 xmntc xmnt
let total_bias = total_bias + onoise.m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt^2
let white_bias = white_bias + onoise.m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt.id^2
end
foreach device xmpcasr xmpcasd xmpbias xmpbiasc xmncasmd xmncasp xmntsrc xmntsrcc
let total_bias = total_bias + onoise.m.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
let white_bias = white_bias + onoise.m.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt.id^2
end
foreach device xenbp xoffncas xoffpbias xoffpcas
let total_bias = total_bias + onoise.m.xbias.{$device}.msky130_fd_pr__pfet_01v8^2
let white_bias = white_bias + onoise.m.xbias.{$device}.msky130_fd_pr__pfet_01v8.id^2
end
foreach device xrrefa xrrefb xrrefc xrrefd xrrefe xrreff xrrefg xrrefh xrrefi xrrefj xrpcasa xrpcasb xrpcasc xrpcasd xrpbiasa xrpbiasb xrpbiasc xrpbiasd xrncasa xrncasb xrncasc xrncasd xrncase xrncasf xrncasg xrncash xrntsrca xrntsrcb xrntsrcc xrntsrcd xrntsrce xrntsrcf xrntsrcg xrntsrch xrnt
let total_bias = total_bias + onoise_r.xbias.{$device}.rbody^2
let white_bias = white_bias + onoise_r.xbias.{$device}.rbody_thermal^2
let total_bias = total_bias + onoise_r.xbias.{$device}.rhead^2
let white_bias = white_bias + onoise_r.xbias.{$device}.rhead_thermal^2
end

* Report per side as half the differential density, which counts antiphase noise such as R's once per side.
let scale = 1 / (2 * $fourkt_value * $gm_value)
let xi_total = scale * onoise_spectrum^2
let xi_white = scale * (white_r + white_tune + white_pair + white_tails + white_sources + white_sinks + white_cascodes + white_replica + white_cmfb + white_bias)
let xi_flicker_100k = xi_total - xi_white
let gm_uS = $gm_value * 1e6
echo gm_100k = $&gm_uS
foreach group r tune pair tails sources sinks cascodes replica cmfb bias
let xi_white_group = scale * white_{$group}
let xi_total_group = scale * total_{$group}
echo xi_{$group} = $&xi_white_group
echo xi_{$group}_total_100k = $&xi_total_group
end
echo xi_white = $&xi_white
echo xi_total_100k = $&xi_total
echo xi_flicker_100k = $&xi_flicker_100k
.endc
.end
