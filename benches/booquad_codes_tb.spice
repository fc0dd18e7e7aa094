* booquad code pins held at the rails

* codes, changed by alterparam
.param cap_b0=0 cap_b1=1 cap_b2=1 cap_b3=1 cap_b4=0
.param q_b0=0 q_b1=0 q_b2=1 observe_b=0

* code bits
vcap0 cap_code0 0 {vdd*cap_b0}
vcap1 cap_code1 0 {vdd*cap_b1}
vcap2 cap_code2 0 {vdd*cap_b2}
vcap3 cap_code3 0 {vdd*cap_b3}
vcap4 cap_code4 0 {vdd*cap_b4}
vq0 q_code0 0 {vdd*q_b0}
vq1 q_code1 0 {vdd*q_b1}
vq2 q_code2 0 {vdd*q_b2}

* service or trim mode
vobserve observe 0 {vdd*observe_b}
