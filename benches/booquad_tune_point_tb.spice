* booquad transconductors at one tune code, outputs held

* codes, changed by alterparam
.param tune_b0=0 tune_b1=0 tune_b2=0 tune_b3=0 tune_b4=0 tune_b5=0 tune_b6=1
.param q_b0=0 q_b1=0 q_b2=1

* supply, reference and common mode, as in the filter's testbench
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
iref_source vdd iref dc 10u
rref_source vdd iref 100Meg
vcm_source vcm_ideal 0 dc 0.9
rcm vcm_ideal vcm 1k

* code bits at the rails
vtune0 tune_code0 0 {vdd*tune_b0}
vtune1 tune_code1 0 {vdd*tune_b1}
vtune2 tune_code2 0 {vdd*tune_b2}
vtune3 tune_code3 0 {vdd*tune_b3}
vtune4 tune_code4 0 {vdd*tune_b4}
vtune5 tune_code5 0 {vdd*tune_b5}
vtune6 tune_code6 0 {vdd*tune_b6}
vq0 q_code0 0 {vdd*q_b0}
vq1 q_code1 0 {vdd*q_b1}
vq2 q_code2 0 {vdd*q_b2}

xbias vdd vss iref vcm vdd pbias pcas ncas nbias ntail booquad_bias
xdac vdd vss vcm vdd tune_code0 tune_code1 tune_code2 tune_code3 tune_code4 tune_code5 tune_code6
+ nbias ntail vtune booquad_tune_dac
xdac_between vss vtune booquad_tune_dac_between

* differential drive at 0.9 V through 1 kohm a side
vdrive_p drive_p vcm_ideal dc 0 ac 0.5
vdrive_n drive_n vcm_ideal dc 0 ac -0.5
rgm_p drive_p gm_inp 1k
rgm_n drive_n gm_inn 1k
rgm2_p drive_p gm2_inp 1k
rgm2_n drive_n gm2_inn 1k

* gm cell and gm2, outputs held at 0.9 V through ammeters
xgm vdd vss gm_inp gm_inn gm_outp gm_outn gm_outp gm_outn vcm pbias pcas ncas nbias ntail vtune
+ booquad_gmcell
vgm_p gm_outp vcm_ideal 0
vgm_n gm_outn vcm_ideal 0
xgm2 vdd vss gm2_inp gm2_inn gm2_outp gm2_outn gm2_outp gm2_outn vcm q_code0 q_code1 q_code2
+ pbias pcas ncas nbias ntail vtune booquad_gm2
vgm2_p gm2_outp vcm_ideal 0
vgm2_n gm2_outn vcm_ideal 0
