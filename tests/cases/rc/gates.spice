* core, extracted by Magic
.subckt core a g vss
X0 d g__label1xt1 s__label3xt0 vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1
X1 s__label3xt1 g__label1xt2 d vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1
X2 a__label2xt0 g__label1xt0 cap_cmim l=40u w=40u
X3 d g2__label4xt0 vss vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
Rw0 g g__label1xt0 3.5
Rw1 g__label1xt0 g__label1xn7 10
Rw2 g__label1xn7 g__label1xt1 12
Rw3 g__label1xt1 g__label1xt2 4.25
Rw4 a a__label2xt0 2.5
Rw5 s__label3xt0 s__label3xt1 0.7
Rw6 g2 g2__label4xt0 8.5
Cw0 g__label1xt1 vss 1e-15
Cw1 g__label1xt2 a__label2xt0 2e-16
Cw2 g__label1xt0 g__label1xt2 1e-17
Cw3 g2__label4xt0 g__label1xn7 3e-18
Rfloat0 net_1_2_3 0 1e15
.ends core
