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

* input at common mode through 1 kohm per side
vsigp sigp 0 0.9
vsign sign 0 0.9
rsrcp sigp inp 1k
rsrcn sign inn 1k

* q code bits; the MSB steps at 5 us with a 1 ns edge
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 pwl(0 0 5u 0 5.001u {vdd})

xgm2 vddgm2 0 inp inn outp outn outp outn vcm q0 q1 q2 pbias pcas ncas nbias ntail booquad_gm2
x_inside inp inn outp outn outp outn 0 booquad_gm2_inside
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=126 l=126
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=126 l=126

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
