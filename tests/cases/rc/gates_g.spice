* gates.spice with the gate nets g merged by scripts/runs/rc_gates.tcl
.subckt core a g vss
X0 d g s__label3xt0 vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1
X1 s__label3xt1 g d vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1
X2 a__label2xt0 g cap_cmim l=40u w=40u
X3 d g2__label4xt0 vss vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
Rw4 a a__label2xt0 2.5
Rw5 s__label3xt0 s__label3xt1 0.7
Rw6 g2 g2__label4xt0 8.5
Cw0 g vss 1e-15
Cw1 g a__label2xt0 2e-16
Cw3 g2__label4xt0 g 3e-18
Rfloat0 net_1_2_3 0 1e15
.ends core
