* tuning DAC levels over every code
.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_ota.spice
.include circuits/booquad_cmfb.spice
.include circuits/booquad_gmcell.spice
.include circuits/booquad_tune_dac.spice
.include circuits/wires/booquad_gmcell_inside.spice
.include circuits/wires/booquad_tune_dac_between.spice

* supplies and reference
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vdacmeter vdd vdddac dc 0
ireference vdd iref dc 10u
rreference vdd iref 10meg
vcmsource vcmdrive 0 dc 0.9
rcm vcmdrive vcm 1k

* enable and code bits from the logic through 1 kohm
venable enabledrive 0 dc {vdd}
renable enabledrive enable 1k
vcode0 code0drive 0 dc 0
vcode1 code1drive 0 dc 0
vcode2 code2drive 0 dc 0
vcode3 code3drive 0 dc 0
vcode4 code4drive 0 dc 0
vcode5 code5drive 0 dc 0
vcode6 code6drive 0 dc 0
rcode0 code0drive tune_code0 1k
rcode1 code1drive tune_code1 1k
rcode2 code2drive tune_code2 1k
rcode3 code3drive tune_code3 1k
rcode4 code4drive tune_code4 1k
rcode5 code5drive tune_code5 1k
rcode6 code6drive tune_code6 1k

xbias vdd vss iref vcm enable pbias pcas ncas nbias ntail booquad_bias
xdac vdddac vss vcm enable tune_code0 tune_code1 tune_code2 tune_code3 tune_code4 tune_code5 tune_code6
+ nbias ntail vtune booquad_tune_dac
xdac_between vss vtune booquad_tune_dac_between

* one gm cell on vtune, inputs at vcm and outputs held there
rgmp vcmdrive gminp 1k
rgmn vcmdrive gminn 1k
xgm vdd vss gminp gminn gmoutp gmoutn gmoutp gmoutn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
xgm_inside gminp gminn gmoutp gmoutn gmoutp gmoutn vcm vss booquad_gmcell_inside
vgmp gmoutp vcmdrive 0
vgmn gmoutn vcmdrive 0

* gate area of the other transconductors
* Three gm cells carry four 5.08 um fingers each and gm2 1.43 times that. Source and drain sit
* at vss, which gives the full gate capacitance and so the slowest load.
xgateload1 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=20.32 l=1 ad=5.89 as=5.89 pd=41.22 ps=41.22
xgateload2 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=20.32 l=1 ad=5.89 as=5.89 pd=41.22 ps=41.22
xgateload3 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=20.32 l=1 ad=5.89 as=5.89 pd=41.22 ps=41.22
xgateloadgm2 vss vtune vss vss sky130_fd_pr__nfet_01v8_lvt w=29.06 l=1 ad=8.43 as=8.43 pd=58.7 ps=58.7

.control
set num_threads=1

* keep the sweep's vectors in the const plot, which every op plot sees
setplot const
let vtunes = vector(128)
let bvalues = vector(128)
let tvalues = vector(128)
let sourceerrors = vector(128)
let headrooms = vector(128)
let midsupply = 0
let code = 0
op

* step through every code
while code < 128
  let rest = code
  foreach name vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vcode6
    let level = v(vdd) * (rest - 2 * floor(rest / 2))
    alter $name dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let vtunes[code] = v(vtune)
  let bvalues[code] = v(xdac.replica)
  let tvalues[code] = v(xdac.threshold) - v(xdac.replica)
  let sourceerrors[code] = v(xdac.replica) - v(xgm.xota.srcp)
  let headrooms[code] = v(vdddac) - v(xdac.bus) - abs(@m.xdac.xbase1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if code = 64
    let midsupply = i(vdacmeter)
  end
  let code = code + 1
end
let supply = v(vdd)

* levels at the named codes
let v_b = bvalues[64]
let v_t = tvalues[64]
let vovs = vtunes - bvalues - tvalues
let vtune_code0 = vtunes[0]
let vtune_code32 = vtunes[32]
let vtune_code64 = vtunes[64]
let vtune_code96 = vtunes[96]
let vtune_code127 = vtunes[127]
let vov_code0_mv = vovs[0] * 1e3
let vov_code32_mv = vovs[32] * 1e3
let vov_code64_mv = vovs[64] * 1e3
let vov_code96_mv = vovs[96] * 1e3
let vov_code127_mv = vovs[127] * 1e3
let v_b_spread_mv = (vecmax(bvalues) - vecmin(bvalues)) * 1e3
let v_t_spread_mv = (vecmax(tvalues) - vecmin(tvalues)) * 1e3
let v_b_error_mv = sourceerrors[64] * 1e3
print v_b v_t v_b_spread_mv v_t_spread_mv v_b_error_mv
print vtune_code0 vtune_code32 vtune_code64 vtune_code96 vtune_code127
print vov_code0_mv vov_code32_mv vov_code64_mv vov_code96_mv vov_code127_mv

* steps and their ratios
* The law's own steps double at each exponent, so the ratio is 2 there and 1 elsewhere.
let steps = vtunes[1,127] - vtunes[0,126]
let smallest_step_mv = vecmin(steps) * 1e3
let largest_step_mv = vecmax(steps) * 1e3
let ratios = steps[17,111] / steps[16,110]
let inverse = steps[16,110] / steps[17,111]
let largest_step_ratio = vecmax(ratios)
if vecmax(inverse) > largest_step_ratio
  let largest_step_ratio = vecmax(inverse)
end
print smallest_step_mv largest_step_mv largest_step_ratio

* law against the mid code
* Each level is compared with V_u 2^e (32 + m), V_u taken from the mid code, and the law holds
* up to the last code whose level stays within 2 % of it.
let lawlevels = vector(128)
let index = 0
while index < 128
  let exponent = floor(index / 32)
  let lawlevels[index] = (2 ^ exponent) * (32 + index - 32 * exponent)
  let index = index + 1
end
let laws = lawlevels * vovs[64] / 128
let lawerrors = 100 * (vovs - laws) / laws
let law_error_code0_pct = lawerrors[0]
let law_error_code127_pct = lawerrors[127]
let law_holds_to_code = 0
let index = 0
while index < 128
  if abs(lawerrors[index]) < 2
    let law_holds_to_code = index
  else
    break
  end
  let index = index + 1
end
let unit_headroom_code127_mv = headrooms[127] * 1e3
print law_error_code0_pct law_error_code127_pct law_holds_to_code unit_headroom_code127_mv

* supply at the mid code
let dac_supply_ua = midsupply * 1e6
let dac_power_uw = midsupply * supply * 1e6
print dac_supply_ua dac_power_uw

* disable at the top code
alter venable dc = 0
op
let vtune_disabled_mv = v(vtune) * 1e3
let dac_supply_disabled_na = i(vdacmeter) * 1e9
print vtune_disabled_mv dac_supply_disabled_na
.endc
.end
