.subckt lna rfin outp outn mode iref vdd vss
xbias iref mode vb1 vb2 vbc vbs r2hp_b vdd vss lna_bias
xcore rfin outp outn vb1 vb2 vbc vbs r2hp_b vdd vss lna_core
xls rfin vss lna_ls
.ends lna
