* tuning DAC one-code steps at the mid code
.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_tune_dac.spice
.include circuits/wires/booquad_tune_dac_between.spice

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* supplies and reference
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
ireference vdd iref dc 10u
rreference vdd iref 10meg
vcmsource vcmdrive 0 dc 0.9
rcm vcmdrive vcm 1k
venable enabledrive 0 dc {vdd}
renable enabledrive enable 1k

* code 63, then 64 at 2 us and 65 at 32 us, 1 ns edges through 1 kohm
* The first step moves every bit and the exponent, the second a single unit.
vcode0 code0drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 32u 0 32.001u {vdd})
vcode1 code1drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vcode2 code2drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vcode3 code3drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vcode4 code4drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vcode5 code5drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vcode6 code6drive 0 pwl(0 0 2u 0 2.001u {vdd})
rcode0 code0drive tune_code0 1k
rcode1 code1drive tune_code1 1k
rcode2 code2drive tune_code2 1k
rcode3 code3drive tune_code3 1k
rcode4 code4drive tune_code4 1k
rcode5 code5drive tune_code5 1k
rcode6 code6drive tune_code6 1k

xbias vdd vss iref vcm enable pbias pcas ncas nbias ntail booquad_bias
xdac vdd vss vcm enable tune_code0 tune_code1 tune_code2 tune_code3 tune_code4 tune_code5 tune_code6
+ nbias ntail vtune booquad_tune_dac
xdac_between vss vtune booquad_tune_dac_between

* gate area of every transconductor
* Four gm cells carry four 5.08 um fingers each and gm2 1.43 times that. Source and drain sit
* at vss, which gives the full gate capacitance and so the slowest load.
xgateload1 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=20.32 l=1 ad=5.89 as=5.89 pd=41.22 ps=41.22
xgateload2 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=20.32 l=1 ad=5.89 as=5.89 pd=41.22 ps=41.22
xgateload3 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=20.32 l=1 ad=5.89 as=5.89 pd=41.22 ps=41.22
xgateload4 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=20.32 l=1 ad=5.89 as=5.89 pd=41.22 ps=41.22
xgateloadgm2 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=29.06 l=1 ad=8.43 as=8.43 pd=58.7 ps=58.7

.control
set num_threads=1
save vtune
tran 1n 62u 0 10n

* levels before and after each step
meas tran level63 avg v(vtune) from=1.5u to=2u
meas tran level64 avg v(vtune) from=31.5u to=32u
meas tran level65 avg v(vtune) from=61.5u to=62u
let step_up_mv = (level64 - level63) * 1e3
let step_unit_mv = (level65 - level64) * 1e3
print step_up_mv step_unit_mv

* settle to 1 % of each step
let band64 = abs(v(vtune) - level64) - 0.01 * abs(level64 - level63)
let band65 = abs(v(vtune) - level65) - 0.01 * abs(level65 - level64)
meas tran leave64 when band64=0 cross=last from=2u to=31.5u
meas tran leave65 when band65=0 cross=last from=32u to=61.5u
let settle_up_us = (leave64 - 2e-6) * 1e6
let settle_unit_us = (leave65 - 32e-6) * 1e6
print settle_up_us settle_unit_us

* overshoot and glitch
* A dip below the starting level is the steering glitch, reported like the overshoot as a share of the step.
meas tran peak64 max v(vtune) from=2u to=31.5u
meas tran dip64 min v(vtune) from=2u to=31.5u
meas tran peak65 max v(vtune) from=32u to=61.5u
meas tran dip65 min v(vtune) from=32u to=61.5u
let overshoot_up_pct = 100 * (peak64 - level64) / (level64 - level63)
let overshoot_unit_pct = 100 * (peak65 - level65) / (level65 - level64)
let dip_up_pct = 100 * (level63 - dip64) / (level64 - level63)
let dip_unit_pct = 100 * (level64 - dip65) / (level65 - level64)
print overshoot_up_pct overshoot_unit_pct dip_up_pct dip_unit_pct
.endc
.end
