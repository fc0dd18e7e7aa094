* booquad gm2 slice toggle at fixed bias

.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_cmfb.spice
.include circuits/booquad_gm2_slice.spice
.include circuits/booquad_gm2.spice
.include circuits/wires/booquad_gm2_inside.spice

* supplies, gm2 on its own source
vsupply vdd 0 {vdd}
vcore vddgm2 0 {vdd}
vcm vcm 0 0.9

* bias from the 10 uA reference
iref vdd iref 10u
rref vdd iref 10meg
xbias vdd 0 iref vcm vdd pbias pcas ncas nbias ntail booquad_bias

* tuning voltage
* A stand-in for the tuning DAC's law: the pair's source from a replica at the pair's density,
* a threshold replica of the tuning device and the code's overdrive above it.
xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivtsource vtsource 0 1.25u
ivtthreshold vdd vtthreshold 0.2u
xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvtoverdrive vtune vtthreshold 0.13

* input at common mode through 1 kohm per side
vsigp sigp 0 0.9
vsign sign 0 0.9
rsrcp sigp inp 1k
rsrcn sign inn 1k

* q code bits; the MSB steps at 5 us with a 1 ns edge
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 pwl(0 0 5u 0 5.001u {vdd})

xgm2 vddgm2 0 inp inn outp outn outp outn vcm q0 q1 q2 pbias pcas ncas nbias ntail vtune booquad_gm2
x_inside inp inn outp outn outp outn 0 booquad_gm2_inside
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=126 l=126
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=126 l=126

* second gm2 with its outputs held at 0.9 V for the Q steps
vstepdrivep stepdrivep vcm dc 0 ac 0.5
vstepdriven stepdriven vcm dc 0 ac -0.5
rstepinp stepdrivep stepinp 1k
rstepinn stepdriven stepinn 1k
vstepq0 stepq0 0 0
vstepq1 stepq1 0 0
vstepq2 stepq2 0 0
xsteps vdd 0 stepinp stepinn stepoutp stepoutn stepoutp stepoutn vcm stepq0 stepq1 stepq2 pbias pcas ncas nbias
+ ntail vtune booquad_gm2
xsteps_inside stepinp stepinn stepoutp stepoutn stepoutp stepoutn 0 booquad_gm2_inside
vstepholdp stepoutp vcm 0
vstepholdn stepoutn vcm 0

* one slice alone, its drains held near the fold nodes' level
rsliceinp stepdrivep sliceinp 1k
rsliceinn stepdriven sliceinn 1k
vsliceen sliceen 0 0
xslice vdd 0 sliceinp sliceinn slicexp slicexn sliceen pbias nbias vtune booquad_gm2_slice
vslicexp slicexp 0 1.3
vslicexn slicexn 0 1.3

.control
set num_threads=1

* solve the base
op
let supply = v(vdd)
set supply = "$&supply"
let cm_base = (v(outp)+v(outn))/2
let i_base = -i(vcore)
let src_base = v(xgm2.xslice4a.sp)
set cm_base = "$&cm_base"
set i_base = "$&i_base"
set src_base = "$&src_base"

* toggle each bit alone from code 0
foreach bit 0 1 2
  alter vq$bit dc = $supply
  op
  let dcm = 1e6*((v(outp)+v(outn))/2 - $cm_base)
  let di = 1e9*(-i(vcore) - $i_base)
  let dsrc = 1e6*(v(xgm2.xslice4a.sp) - $src_base)
  echo output_cm_change_uv_bit$bit = $&dcm
  echo supply_change_na_bit$bit = $&di
  echo slice_source_change_uv_bit$bit = $&dsrc
  alter vq$bit dc = 0
end

* an off slice against an on slice, and every Q step, at the tuning levels of codes 0, 64 and 127
foreach name 0 64 127
  if $name = 0
    alter vvtoverdrive dc = 0.0325
  end
  if $name = 64
    alter vvtoverdrive dc = 0.13
  end
  if $name = 127
    alter vvtoverdrive dc = 0.512
  end
  alter vsliceen dc = 0
  ac lin 1 10k 10k
  let gm_off = abs(i(vslicexp)-i(vslicexn))/abs(v(sliceinp)-v(sliceinn))
  set gm_off = "$&gm_off"
  alter vsliceen dc = $supply
  ac lin 1 10k 10k
  let gm_on = abs(i(vslicexp)-i(vslicexn))/abs(v(sliceinp)-v(sliceinn))
  let off_pct = 100*$gm_off/gm_on
  let gm_on_us = 1e6*gm_on
  echo slice_on_us_tune{$name} = $&gm_on_us
  echo slice_off_pct_tune{$name} = $&off_pct
  set worst = 0
  foreach code 0 1 2 3 4 5 6 7
    let c = $code
    let s0 = (c - 2*floor(c/2))*$supply
    let s1 = (floor(c/2) - 2*floor(c/4))*$supply
    let s2 = floor(c/4)*$supply
    alter vstepq0 dc = $&s0
    alter vstepq1 dc = $&s1
    alter vstepq2 dc = $&s2
    ac lin 1 10k 10k
    let gm = 1e6*abs(i(vstepholdn)-i(vstepholdp))/abs(v(stepinp)-v(stepinn))
    echo gm2_us_q{$code}_tune{$name} = $&gm
    if $code > 0
      let step = 100*(gm/$previous - 1)
      echo step_pct_q{$code}_tune{$name} = $&step
      let error = abs(step - 1.25)
      if error > $worst
        set worst = "$&error"
      end
    end
    set previous = "$&gm"
  end
  echo step_error_pct_tune{$name} = $worst
end
alter vvtoverdrive dc = 0.13
alter vsliceen dc = 0

* step the MSB in a transient
tran 2n 10u 0 2n
let cm = (v(outp)+v(outn))/2
let idd = -i(vcore)
meas tran cm_before avg cm from=4u to=4.99u
meas tran cm_after avg cm from=9u to=10u
meas tran cm_peak max cm from=5u to=6u
meas tran cm_dip min cm from=5u to=6u
meas tran i_before avg idd from=4u to=4.99u
meas tran i_after avg idd from=9u to=10u
let cm_step_uv = 1e6*(cm_after - cm_before)
let cm_glitch_mv = 1e3*max(abs(cm_peak - cm_before), abs(cm_dip - cm_before))
let supply_step_na = 1e9*(i_after - i_before)
let supply_ua = 1e6*i_before
echo supply_ua = $&supply_ua
echo tran_cm_step_uv = $&cm_step_uv
echo tran_cm_glitch_mv = $&cm_glitch_mv
echo tran_supply_step_na = $&supply_step_na
.endc
.end
