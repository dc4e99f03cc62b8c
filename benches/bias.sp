bias: bias currents over the supply, and the headroom of the bias mirrors
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp
.include benches/lib/probe.sp

vdd vdd 0 {vdd}
vlo lo 0 {vdd}
vmode mode_drv 0 {vdd}
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load

* PROBES
* Each sink has 12 fingers of 5 um. M1's current is read from Ls, which carries all of
* it, and M2's as the sum of its cascode fingers' currents, as ac_hp reads it.
xpkp outp xdut.vbs 0 nmos_probe wf=5u

.option method=gear reltol=1e-4
.control
set num_threads=1
* bias.tcl reads bias_op.txt: one line per figure or device, tagged with its operating
* point, and each device line holds Vds and Vdsat.
echo "* bias operating points" > bias_op.txt

* HIGH MODE AT THE RUN'S SUPPLY
* xmpr works in triode by design and xmt3 is switched off in this mode, so both are left out.
op
shell tclsh $ROOT/scripts/bench/finger_current.tcl cells.spice m2c_current.ctl m2c_ids vbc vd2 s2
let m1 = 1e3*v(rfin)/@r.xdut.xls.rloss[resistance]
source m2c_current.ctl
let m2 = 1e3*m2c_ids
let sink = 12e3*@n.xpkp.xm.nsg13_lv_nmos[ids]
let vbc = v(xdut.vbc)
let supply = v(vdd)
echo "run_hp vdd_v $&supply" >> bias_op.txt
echo "run_hp m1_ma $&m1" >> bias_op.txt
echo "run_hp m2_ma $&m2" >> bias_op.txt
echo "run_hp sink_ma $&sink" >> bias_op.txt
echo "run_hp vbc_v $&vbc" >> bias_op.txt
echo "run_hp device xmpb $&@n.xdut.xbias.xmpb.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpb.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmp0 $&@n.xdut.xbias.xmp0.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp0.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmpc0 $&@n.xdut.xbias.xmpc0.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpc0.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmp1 $&@n.xdut.xbias.xmp1.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmpc1 $&@n.xdut.xbias.xmpc1.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpc1.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmp4 $&@n.xdut.xbias.xmp4.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp4.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmpc4 $&@n.xdut.xbias.xmpc4.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpc4.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmp5 $&@n.xdut.xbias.xmp5.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp5.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmpc5 $&@n.xdut.xbias.xmpc5.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpc5.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmp2 $&@n.xdut.xbias.xmp2.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmp7 $&@n.xdut.xbias.xmp7.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp7.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmpg $&@n.xdut.xbias.xmpg.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpg.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmp8 $&@n.xdut.xbias.xmp8.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp8.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_hp device xmn0 $&@n.xdut.xbias.xmn0.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmn0.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmn1 $&@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmnc1 $&@n.xdut.xbias.xmnc1.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmnc1.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmn3 $&@n.xdut.xbias.xmn3.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmn3.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmq1 $&@n.xdut.xbias.xmq1.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq1.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmq1c $&@n.xdut.xbias.xmq1c.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq1c.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmq2 $&@n.xdut.xbias.xmq2.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq2.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmq2c $&@n.xdut.xbias.xmq2c.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq2c.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmq2d $&@n.xdut.xbias.xmq2d.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq2d.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmqs $&@n.xdut.xbias.xmqs.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmqs.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmt0 $&@n.xdut.xbias.xmt0.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmt0.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmt1 $&@n.xdut.xbias.xmt1.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmt1.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmt2 $&@n.xdut.xbias.xmt2.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmt2.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmr $&@n.xdut.xbias.xmr.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmr.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmk $&@n.xdut.xbias.xmk.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmk.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_hp device xmg $&@n.xdut.xbias.xmg.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmg.nsg13_lv_nmos[vdss]" >> bias_op.txt

* LOW-POWER MODE AT THE RUN'S SUPPLY
* The high-mode leg and its replica cascode carry no current here, so they are left out.
alter vmode dc=0
op
source m2c_current.ctl
let m2 = 1e3*m2c_ids
echo "run_lp m2_ma $&m2" >> bias_op.txt
echo "run_lp device xmpb $&@n.xdut.xbias.xmpb.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpb.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmp0 $&@n.xdut.xbias.xmp0.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp0.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmpc0 $&@n.xdut.xbias.xmpc0.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpc0.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmp1 $&@n.xdut.xbias.xmp1.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmpc1 $&@n.xdut.xbias.xmpc1.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpc1.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmp4 $&@n.xdut.xbias.xmp4.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp4.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmpc4 $&@n.xdut.xbias.xmpc4.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpc4.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmp2 $&@n.xdut.xbias.xmp2.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmp7 $&@n.xdut.xbias.xmp7.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp7.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmpg $&@n.xdut.xbias.xmpg.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmpg.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmp8 $&@n.xdut.xbias.xmp8.nsg13_lv_pmos[vds] $&@n.xdut.xbias.xmp8.nsg13_lv_pmos[vdss]" >> bias_op.txt
echo "run_lp device xmn0 $&@n.xdut.xbias.xmn0.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmn0.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmn1 $&@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmnc1 $&@n.xdut.xbias.xmnc1.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmnc1.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmn3 $&@n.xdut.xbias.xmn3.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmn3.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmq1 $&@n.xdut.xbias.xmq1.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq1.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmq1c $&@n.xdut.xbias.xmq1c.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq1c.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmq2 $&@n.xdut.xbias.xmq2.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq2.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmq2c $&@n.xdut.xbias.xmq2c.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmq2c.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmqs $&@n.xdut.xbias.xmqs.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmqs.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmt0 $&@n.xdut.xbias.xmt0.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmt0.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmt1 $&@n.xdut.xbias.xmt1.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmt1.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmt2 $&@n.xdut.xbias.xmt2.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmt2.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmt3 $&@n.xdut.xbias.xmt3.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmt3.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmr $&@n.xdut.xbias.xmr.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmr.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmk $&@n.xdut.xbias.xmk.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmk.nsg13_lv_nmos[vdss]" >> bias_op.txt
echo "run_lp device xmg $&@n.xdut.xbias.xmg.nsg13_lv_nmos[vds] $&@n.xdut.xbias.xmg.nsg13_lv_nmos[vdss]" >> bias_op.txt

* HIGH MODE AT 1.2 V
alter vmode dc=1.2
alter vdd dc=1.2
alter vlo dc=1.2
op
let m1 = 1e3*v(rfin)/@r.xdut.xls.rloss[resistance]
let supply = v(vdd)
echo "ref_hp vdd_v $&supply" >> bias_op.txt
echo "ref_hp m1_ma $&m1" >> bias_op.txt
.endc
.end
