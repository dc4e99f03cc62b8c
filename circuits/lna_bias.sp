.subckt lna_bias iref mode vb1 vb2 vbc vbs r2hp_b vdd vss
vb1 vb1 vss 0.55
eb2 vb2 vss vol='0.47+0.095*(v(mode)>0.6)'
vbc vbc vss 0.95
vbs vbs vss 0.68
esw r2hp_b vss vol='v(vdd)*(v(mode)<0.6)'
rin iref vss 10k
.ends lna_bias
