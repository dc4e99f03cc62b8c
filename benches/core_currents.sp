core_currents: branch currents of the drawn core for its current-density check, high mode
* The bias and Ls are not drawn in this configuration, so their schematics are included.
* The extracted core renames its devices, so M1's current comes from the pin, M2's from
* its cascode fingers found by their nets, and the others from one-unit probes at a real
* device's terminal voltages.
.param mode_hi=1
.include benches/lib/rf_setup.sp
.include circuits/lna_bias.sp
.include circuits/lna_ls.sp

* PROBES
xpfp vdd xdut.xcore.gfp outp nmos_probe wf=5u
xpfn vdd xdut.xcore.gfn outn nmos_probe wf=5u
xpkp outp xdut.vbs 0 nmos_probe wf=5u
xpkn outn xdut.vbs 0 nmos_probe wf=5u
xpr1 vdd xdut.xcore.vd1 rppd_probe
xpr2l vdd xdut.xcore.vd2 rppd_probe
xpr2h xdut.xcore.r2x xdut.xcore.vd2 rppd_probe

.control
set num_threads=1
op

* UNIT AND FINGER COUNTS
let n_r1 = 17
let n_r2lp = 28
let n_r2hp = 40
let n_follower = 20
let n_sink = 12

* BRANCHES
* M1's current is read from Ls, which carries all of it. R1's unit probe gives the same
* branch a second time, as a check of the probes against the pin. M2's is the sum of its
* cascode fingers' currents, as ac_hp reads it.
shell tclsh $ROOT/scripts/bench/finger_current.tcl cells.spice m2c_current.ctl m2c_ids vbc vd2 s2
source m2c_current.ctl
let i_m1 = 1e3*v(rfin)/@r.xdut.xls.rloss[resistance]
let i_r1 = 1e3*n_r1*i(v.xpr1.vsense)
let i_r2l = 1e3*n_r2lp*i(v.xpr2l.vsense)
let i_r2h = 1e3*n_r2hp*i(v.xpr2h.vsense)
let i_m2 = 1e3*m2c_ids
let i_fp = 1e3*n_follower*@n.xpfp.xm.nsg13_lv_nmos[ids]
let i_fn = 1e3*n_follower*@n.xpfn.xm.nsg13_lv_nmos[ids]
let i_kp = 1e3*n_sink*@n.xpkp.xm.nsg13_lv_nmos[ids]
let i_kn = 1e3*n_sink*@n.xpkn.xm.nsg13_lv_nmos[ids]
let r1_probe_error = 100*(i_r1 - i_m1)/i_m1
echo "current_m1_ma = $&i_m1"
echo "current_m2_ma = $&i_m2"
echo "current_r2l_ma = $&i_r2l"
echo "current_r2h_ma = $&i_r2h"
echo "current_fp_ma = $&i_fp"
echo "current_fn_ma = $&i_fn"
echo "current_kp_ma = $&i_kp"
echo "current_kn_ma = $&i_kn"
echo "r1_probe_error_pct = $&r1_probe_error"
.endc
.end
