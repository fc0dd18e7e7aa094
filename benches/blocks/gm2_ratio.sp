* booquad gm2 against the gm cell at every q code and tuning level

.include header.spice
.include circuits/booquad_bias.spice
.include circuits/booquad_cmfb.spice
.include circuits/booquad_ota.spice
.include circuits/booquad_gmcell.spice
.include circuits/booquad_gm2_slice.spice
.include circuits/booquad_gm2.spice
.include circuits/wires/booquad_gmcell_inside.spice
.include circuits/wires/booquad_gm2_inside.spice

* supplies and one bias generator for both cells
vdd vdd 0 {vdd}
vcm vcm 0 0.9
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

* differential drive through 1 kohm per side
vdrivep drivep vcm dc 0 ac 0.5
vdriven driven vcm dc 0 ac -0.5

* gm cell with its outputs held at 0.9 V
rgminp drivep gminp 1k
rgminn driven gminn 1k
xgmcell vdd 0 gminp gminn gmoutp gmoutn gmoutp gmoutn vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
xgmcell_inside gminp gminn gmoutp gmoutn gmoutp gmoutn vcm 0 booquad_gmcell_inside
vgmholdp gmoutp vcm 0
vgmholdn gmoutn vcm 0

* gm2 with its outputs held at 0.9 V
rgm2inp drivep gm2inp 1k
rgm2inn driven gm2inn 1k
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
xgm2 vdd 0 gm2inp gm2inn gm2outp gm2outn gm2outp gm2outn vcm q0 q1 q2 pbias pcas ncas nbias ntail vtune
+ booquad_gm2
xgm2_inside gm2inp gm2inn gm2outp gm2outn gm2outp gm2outn 0 booquad_gm2_inside
vgm2holdp gm2outp vcm 0
vgm2holdn gm2outn vcm 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* tuning levels of codes 0, 32, 64, 96 and 127
foreach name 0 32 64 96 127
  if $name = 0
    alter vvtoverdrive dc = 0.0325
  end
  if $name = 32
    alter vvtoverdrive dc = 0.065
  end
  if $name = 64
    alter vvtoverdrive dc = 0.13
  end
  if $name = 96
    alter vvtoverdrive dc = 0.26
  end
  if $name = 127
    alter vvtoverdrive dc = 0.512
  end
  foreach code 0 1 2 3 4 5 6 7
    let c = $code
    let s0 = (c - 2*floor(c/2))*$supply
    let s1 = (floor(c/2) - 2*floor(c/4))*$supply
    let s2 = floor(c/4)*$supply
    alter vq0 dc = $&s0
    alter vq1 dc = $&s1
    alter vq2 dc = $&s2
    ac lin 1 10k 10k
    let gm = 1e6*abs(i(vgmholdn)-i(vgmholdp))/abs(v(gminp)-v(gminn))
    let gm2 = 1e6*abs(i(vgm2holdn)-i(vgm2holdp))/abs(v(gm2inp)-v(gm2inn))
    let ratio = gm2/gm
    if $code = 0
      echo gmcell_us_tune{$name} = $&gm
    end
    echo gm2_us_q{$code}_tune{$name} = $&gm2
    echo ratio_q{$code}_tune{$name} = $&ratio
  end
end
.endc
.end
