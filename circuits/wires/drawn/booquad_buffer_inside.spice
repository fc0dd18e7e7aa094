* booquad follower wiring inside the drawn followers

.subckt booquad_buffer_inside vss out vdd

* add the pocket's junction to the deep n-well
* The extraction carries the cell's own wiring but not this junction, so it stays here.
* The pocket (about 130 um2 and 50 um of edge) faces the deep n-well, which sits at vdd.
* The kit's pw2dn diode gives its body rs = 900e-12 per um2 of area, 7 pohm here, and
* ngspice cannot resolve the node behind it: the follower bench lost 1.1 uA at the output.
* The junction is written below with the kit's pw2dn parameters and no series resistance.
dpocket out vdd pocket_junction area=130 pj=50
.model pocket_junction d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110

.ends booquad_buffer_inside
