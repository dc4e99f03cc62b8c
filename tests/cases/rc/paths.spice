* paths, in the form of Magic's RC extraction
.subckt paths src gt gs vss
X0 dr gt__label2xt1 src__label1xt1 src__label1xn0 sg13_lv_nmos w=5u l=0.13u rfmode=1
X1 src__label1xt2 gt__label2xt2 dr src__label1xn0 sg13_lv_nmos w=5u l=0.13u rfmode=1
X2 dr gs__label6xt1 vss vss sg13_lv_nmos w=5u l=0.13u
X3 vss gs__label6xt1 dr vss sg13_lv_nmos w=5u l=0.13u
X4 dr gs__label6xt2 vss vss sg13_lv_nmos w=5u l=0.13u
X5 gt__label2xt1 vss cap_cmim l=10u w=10u
X6 dr gi src__label1xt9 vss sg13_lv_nmos w=5u l=0.13u
Rw0 src src__label1xn0 1.0
Rw1 src__label1xn0 src__label1xt1 2.0
Rw2 src__label1xn0 src__label1xt2 2.0
Rw3 gt gt__label2xt1 4.0
Rw4 gt gt__label2xt2 8.0
Rw5 gs gs__label6xt1 1.0
Rw6 gs gs__label6xt2 3.0
Rw7 src__label1xt8 src__label1xt9 0.5
Rw8 dr vss 1.0
Cw0 src__label1xt1 vss 1e-15
Rfloat0 net_1_2_3 0 1e15
.ends paths
