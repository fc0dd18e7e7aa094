booquad capacitor array over codes
.include header.spice
.include circuits/booquad_capbank.spice
.include circuits/wires/booquad_capbank_inside.spice
.include circuits/wires/booquad_capbank_between.spice

* take the code level from the supply
.csparam supply = {vdd}

* drive differentially at 0.9 V through 1 kohm per side
vdrivep sourcep 0 dc 0.9 ac 0.5
vdriven sourcen 0 dc 0.9 ac 0.5 180
rsourcep sourcep outp 1k
rsourcen sourcen outn 1k

* drive the code bits through a driver resistance
vcode0 drive0 0 dc 0
vcode1 drive1 0 dc 0
vcode2 drive2 0 dc 0
vcode3 drive3 0 dc 0
vcode4 drive4 0 dc 0
rcode0 drive0 cap_code0 200
rcode1 drive1 cap_code1 200
rcode2 drive2 cap_code2 200
rcode3 drive3 cap_code3 200
rcode4 drive4 cap_code4 200

* place the array with its wire loads
xarray outp outn 0 cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank
xarray_inside outp outn 0 booquad_capbank_inside
xarray_between 0 cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank_between

.control
set num_threads=1
setplot const
let omega = 2*pi*1e6
let nominal_pf = 32
let capacitance_p = vector(32)
let capacitance_n = vector(32)
let loss_angle = vector(32)
let code = 0

* sweep every code at 1 MHz
while code < 32
  let level = supply*(code - 2*floor(code/2))
  alter vcode0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vcode1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vcode2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vcode3 dc = $&level
  let level = supply*floor(code/16)
  alter vcode4 dc = $&level
  ac lin 1 1e6 1e6
  let admittance_p = (v(sourcep) - v(outp))/1e3/v(outp)
  let admittance_n = (v(sourcen) - v(outn))/1e3/v(outn)
  let cp = imag(admittance_p)/omega*1e12
  let cn = imag(admittance_n)/omega*1e12
  let ratio = cp/nominal_pf
  let phase_deg = cph(admittance_p)*180/pi
  let loss_mrad = (pi/2 - cph(admittance_p))*1e3
  let esr_ohm = real(1/admittance_p)
  let tau_ps = loss_mrad*1e-3/omega*1e12
  let mismatch_ppm = (cp - cn)/cp*1e6
  let const.capacitance_p[code] = real(cp)
  let const.capacitance_n[code] = real(cn)
  let const.loss_angle[code] = real(loss_mrad)
  echo "code $&code c_p_pf = $&cp c_n_pf = $&cn ratio = $&ratio phase_deg = $&phase_deg loss_mrad = $&loss_mrad esr_ohm = $&esr_ohm tau_ps = $&tau_ps mismatch_ppm = $&mismatch_ppm"
  destroy all
  let const.code = const.code + 1
end

* summarize range, steps and balance
setplot const
let steps = capacitance_p[1,31] - capacitance_p[0,30]
let c_code0_pf = capacitance_p[0]
let c_code14_pf = capacitance_p[14]
let c_code31_pf = capacitance_p[31]
let ratio_code0 = c_code0_pf/nominal_pf
let ratio_code31 = c_code31_pf/nominal_pf
let step_min_pf = minimum(steps)
let step_max_pf = maximum(steps)
let balance_worst_ppm = maximum(abs(capacitance_p - capacitance_n)/capacitance_p)*1e6
let loss_worst_mrad = maximum(loss_angle)
print c_code0_pf c_code14_pf c_code31_pf ratio_code0 ratio_code31
print step_min_pf step_max_pf balance_worst_ppm loss_worst_mrad

* measure the switch resistance with every bit on
op
let ron_lsb_ohm = 1/@m.xarray.xswitch0p.msky130_fd_pr__nfet_01v8[gds]
let ron_msb_ohm = 1/@m.xarray.xswitch4p.msky130_fd_pr__nfet_01v8[gds]
let tau_lsb_ns = ron_lsb_ohm*0.68e-3
let tau_msb_ns = ron_msb_ohm*10.88e-3
let bottom_msb_on_v = v(xarray.bottom4p)
print ron_lsb_ohm ron_msb_ohm tau_lsb_ns tau_msb_ns bottom_msb_on_v

* read the bottom plates with every bit off
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let bottom_lsb_off_v = v(xarray.bottom0p)
let bottom_msb_off_v = v(xarray.bottom4p)
print bottom_lsb_off_v bottom_msb_off_v
.endc
.end
