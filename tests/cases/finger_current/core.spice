* lna_core as Magic extracts it, cut down: three fingers of M2's cascode, two in one
* orientation and one reversed with RC-split net names, beside devices that must not count
.subckt lna_core rfin outp outn vb1 vb2 vbc vbs r2hp_b vdd vss
X0 vd2 vbc s2 vss sg13_lv_nmos w=5u l=0.13u
X1 s2__label4xt1 vbc__label2xt1 vd2__label3xt2 vss sg13_lv_nmos w=5u l=0.13u
X2 VD2 VBC S2 vss sg13_lv_nmos
+ w=5u l=0.13u
X3 vd1 vbc s1 vss sg13_lv_nmos w=5u l=0.13u
X4 vd2 vb2 s2 vss sg13_lv_nmos w=5u l=0.13u
X5 vd2 vbc s2 vdd sg13_lv_pmos w=5u l=0.13u
X6 vd2 vbc s2x vss sg13_lv_nmos w=5u l=0.13u
R0 vd2 vdd 100
.ends lna_core
.subckt lna_bias iref mode vb1 vb2 vbc vbs r2hp_b vdd vss
X0 vd2 vbc s2 vss sg13_lv_nmos w=5u l=0.13u
.ends lna_bias
