* booquad code pins driven by the trim register

* host lines through the host's output resistance
* The bench drives host_rst_n, host_sclk, host_sdi and host_sload with its frames.
rhost_rst_n host_rst_n rst_n 100
rhost_sclk host_sclk sclk 100
rhost_sdi host_sdi sdi 100
rhost_sload host_sload sload 100

* register under d_cosim, inputs sliced at half the supply
* The bench supplies the booquad_trim model, which names the compiled register.
.model register_inputs adc_bridge in_low={vdd/2} in_high={vdd/2}
.model register_outputs dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
ainputs [rst_n sclk sdi sload] [rst_n_d sclk_d sdi_d sload_d] register_inputs
aregister [rst_n_d sclk_d sdi_d sload_d]
+ [sdo_d cap4_d cap3_d cap2_d cap1_d cap0_d q2_d q1_d q0_d observe_d] booquad_trim
aoutputs [sdo_d cap4_d cap3_d cap2_d cap1_d cap0_d q2_d q1_d q0_d observe_d]
+ [sdo_a cap4_a cap3_a cap2_a cap1_a cap0_a q2_a q1_a q0_a observe_a] register_outputs

* standard-cell buffers on the filter's supply, through an ammeter
vcells vdd vdd_cells 0
xbuffer_cap4 cap4_a vss vss vdd_cells vdd_cells cap_code4 sky130_fd_sc_hd__buf_2
xbuffer_cap3 cap3_a vss vss vdd_cells vdd_cells cap_code3 sky130_fd_sc_hd__buf_2
xbuffer_cap2 cap2_a vss vss vdd_cells vdd_cells cap_code2 sky130_fd_sc_hd__buf_2
xbuffer_cap1 cap1_a vss vss vdd_cells vdd_cells cap_code1 sky130_fd_sc_hd__buf_2
xbuffer_cap0 cap0_a vss vss vdd_cells vdd_cells cap_code0 sky130_fd_sc_hd__buf_2
xbuffer_q2 q2_a vss vss vdd_cells vdd_cells q_code2 sky130_fd_sc_hd__buf_2
xbuffer_q1 q1_a vss vss vdd_cells vdd_cells q_code1 sky130_fd_sc_hd__buf_2
xbuffer_q0 q0_a vss vss vdd_cells vdd_cells q_code0 sky130_fd_sc_hd__buf_2
xbuffer_sdo sdo_a vss vss vdd_cells vdd_cells sdo sky130_fd_sc_hd__buf_2
* observe, to the filter's observe pin, which the top level connects to this net
xbuffer_observe observe_a vss vss vdd_cells vdd_cells observe sky130_fd_sc_hd__buf_2

* sdo pin into the host's input, about 0.2 pF
xload_sdo sdo 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
