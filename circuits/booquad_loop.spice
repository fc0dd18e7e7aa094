* booquad two-integrator loop

.subckt booquad_loop vdd vss inp inn bp_p bp_n lp_p lp_n
+ sense1p_gm1 sense1n_gm1 sense1p_gm2 sense1n_gm2 sense1p_gm4 sense1n_gm4 sense2p_gm3 sense2n_gm3
+ vcm cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 q_code0 q_code1 q_code2
+ pbias pcas ncas nbias ntail vtune

* input integrator, node 1 (bandpass)
xgm1 vdd vss inp inn bp_p bp_n sense1p_gm1 sense1n_gm1 vcm pbias pcas ncas nbias ntail vtune booquad_gmcell
xgm2 vdd vss bp_p bp_n bp_n bp_p sense1p_gm2 sense1n_gm2 vcm q_code0 q_code1 q_code2
+ pbias pcas ncas nbias ntail vtune booquad_gm2
xgm4 vdd vss lp_p lp_n bp_n bp_p sense1p_gm4 sense1n_gm4 vcm pbias pcas ncas nbias ntail vtune booquad_gmcell

* second integrator, node 2 (lowpass)
xgm3 vdd vss bp_p bp_n lp_p lp_n sense2p_gm3 sense2n_gm3 vcm pbias pcas ncas nbias ntail vtune booquad_gmcell

* both arrays, C1 on node 1 and C2 on node 2
xarrays bp_p bp_n lp_p lp_n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_arrays

* estimated wiring
* A drawn block keeps the routes between blocks and loses its inside part to its extraction.
xgm1_inside inp inn bp_p bp_n sense1p_gm1 sense1n_gm1 vcm vss booquad_gmcell_inside
xgm1_between inp inn bp_p bp_n sense1p_gm1 sense1n_gm1 vcm vss booquad_gmcell_between
xgm2_inside bp_p bp_n bp_n bp_p sense1p_gm2 sense1n_gm2 vss booquad_gm2_inside
xgm4_inside lp_p lp_n bp_n bp_p sense1p_gm4 sense1n_gm4 vcm vss booquad_gmcell_inside
xgm4_between lp_p lp_n bp_n bp_p sense1p_gm4 sense1n_gm4 vcm vss booquad_gmcell_between
xgm3_inside bp_p bp_n lp_p lp_n sense2p_gm3 sense2n_gm3 vcm vss booquad_gmcell_inside
xgm3_between bp_p bp_n lp_p lp_n sense2p_gm3 sense2n_gm3 vcm vss booquad_gmcell_between
xc1_inside bp_p bp_n vss booquad_capbank_inside
xc1_between vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank_between
xc2_inside lp_p lp_n vss booquad_capbank_inside
xc2_between vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank_between

.ends booquad_loop
