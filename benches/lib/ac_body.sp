* Operating point and gain of either mode. Every device figure comes from a one-finger
* probe at the real device's terminal voltages, and every node is a labelled net of the
* core, so the bench reads the same on the schematic and on the extracted core.
.include benches/lib/rf_setup.sp

* PROBES
xpm1 xdut.xcore.s1 xdut.vb1 rfin nmos_probe wf=5u
xpm1c xdut.xcore.vd1 xdut.vbc xdut.xcore.s1 nmos_probe wf=5u
xpm2 xdut.xcore.s2 xdut.xcore.g2 0 nmos_probe wf=5.5u
xpm2c xdut.xcore.vd2 xdut.vbc xdut.xcore.s2 nmos_probe wf=5u
xpfp vdd xdut.xcore.gfp outp nmos_probe wf=5u
xpfn vdd xdut.xcore.gfn outn nmos_probe wf=5u
xpkp outp xdut.vbs 0 nmos_probe wf=5u
xpkn outn xdut.vbs 0 nmos_probe wf=5u
xpr2l vdd xdut.xcore.vd2 rppd_probe
xpr2h xdut.xcore.r2x xdut.xcore.vd2 rppd_probe

* TEST CURRENTS INTO THE FOLLOWER GATES
itp 0 xdut.xcore.gfp dc 0 ac 0
itn 0 xdut.xcore.gfn dc 0 ac 0

.control
set num_threads=1
op

* FINGER COUNTS
let n_m1 = 30
let n_m2 = 80
let n_follower = 20
let n_sink = 12
let n_r2lp = 28
let n_r2hp = 40

* FOLLOWERS AND SINKS
let id_fp = 1e3*n_follower*@n.xpfp.xm.nsg13_lv_nmos[ids]
let id_fn = 1e3*n_follower*@n.xpfn.xm.nsg13_lv_nmos[ids]
let hr_fp = @n.xpfp.xm.nsg13_lv_nmos[vds]-@n.xpfp.xm.nsg13_lv_nmos[vdss]
let hr_fn = @n.xpfn.xm.nsg13_lv_nmos[vds]-@n.xpfn.xm.nsg13_lv_nmos[vdss]
let hr_kp = @n.xpkp.xm.nsg13_lv_nmos[vds]-@n.xpkp.xm.nsg13_lv_nmos[vdss]
let hr_kn = @n.xpkn.xm.nsg13_lv_nmos[vds]-@n.xpkn.xm.nsg13_lv_nmos[vdss]
let gmid_k = @n.xpkp.xm.nsg13_lv_nmos[gm]/@n.xpkp.xm.nsg13_lv_nmos[ids]
echo "follower_p_ma = $&id_fp"
echo "follower_n_ma = $&id_fn"
echo "follower_p_vds_vdsat_v = $&hr_fp"
echo "follower_n_vds_vdsat_v = $&hr_fn"
echo "sink_p_vds_vdsat_v = $&hr_kp"
echo "sink_n_vds_vdsat_v = $&hr_kn"
echo "sink_gm_id = $&gmid_k"

* M2'S CURRENT
* The sum of M2's cascode fingers' drain currents, which scripts/bench/finger_current.tcl
* finds by their nets (gate on vbc, channel between vd2 and s2) in the run's netlist. R2's
* drop through the unit probes is printed beside it: it takes its voltages at the labels,
* so on an RC view it reads the wiring's drop as well. PSP's ids is positive in either
* orientation of a finger.
shell tclsh $ROOT/scripts/bench/finger_current.tcl cells.spice m2c_current.ctl m2c_ids vbc vd2 s2
source m2c_current.ctl

* INPUT AND AUXILIARY STACKS
* M1's current is read from Ls, which carries all of it, so a resistance in its source
* return shows on any view. m2_probe_ma is the one-finger probe's current times the
* finger count, with its source on vss itself.
let hr_1 = @n.xpm1.xm.nsg13_lv_nmos[vds]-@n.xpm1.xm.nsg13_lv_nmos[vdss]
let hr_1c = @n.xpm1c.xm.nsg13_lv_nmos[vds]-@n.xpm1c.xm.nsg13_lv_nmos[vdss]
let hr_2 = @n.xpm2.xm.nsg13_lv_nmos[vds]-@n.xpm2.xm.nsg13_lv_nmos[vdss]
let hr_2c = @n.xpm2c.xm.nsg13_lv_nmos[vds]-@n.xpm2c.xm.nsg13_lv_nmos[vdss]
let id_1 = 1e3*v(rfin)/@r.xdut.xls.rloss[resistance]
let gm_1 = 1e3*n_m1*(@n.xpm1.xm.nsg13_lv_nmos[gm]+@n.xpm1.xm.nsg13_lv_nmos[gmb])
let id_2 = 1e3*m2c_ids
let id_2_drop = 1e3*(n_r2lp*i(v.xpr2l.vsense) + n_r2hp*i(v.xpr2h.vsense))
let id_2_probe = 1e3*n_m2*@n.xpm2.xm.nsg13_lv_nmos[ids]
let gm_2 = 1e3*n_m2*@n.xpm2.xm.nsg13_lv_nmos[gm]
let r2 = 1e3*(v(vdd) - v(xdut.xcore.vd2))/id_2
let msw_share = (v(vdd) - v(xdut.xcore.r2x))/(v(vdd) - v(xdut.xcore.vd2))
echo "m1_vds_vdsat_v = $&hr_1"
echo "m1c_vds_vdsat_v = $&hr_1c"
echo "m2_vds_vdsat_v = $&hr_2"
echo "m2c_vds_vdsat_v = $&hr_2c"
echo "m1_ma = $&id_1"
echo "m1_gm_gmb_ms = $&gm_1"
echo "m2_ma = $&id_2"
echo "m2_probe_ma = $&id_2_probe"
echo "m2_r2_drop_ma = $&id_2_drop"
echo "m2c_devices = $&m2c_ids_devices"
echo "m2_gm_ms = $&gm_2"
echo "r2_ohm = $&r2"
echo "msw_share_of_leg = $&msw_share"

* DC LEVELS
let vd1_dc = v(xdut.xcore.vd1)
let vd2_dc = v(xdut.xcore.vd2)
let vbc_dc = v(xdut.vbc)
let out_dc = v(outp)
let iref_dc = v(iref)
echo "vd1_v = $&vd1_dc"
echo "vd2_v = $&vd2_dc"
echo "vbc_v = $&vbc_dc"
echo "out_dc_v = $&out_dc"
echo "iref_v = $&iref_dc"

* GAIN
* A 20 MHz step puts points on both band edges, which meas min reads only on the grid.
ac lin 126 0.5e9 3e9
let gain = db((v(outp)-v(outn))/v(rfin))
let gain_d1 = db(v(xdut.xcore.vd1)/v(rfin))
let gain_d2 = db(v(xdut.xcore.vd2)/v(rfin))
let divider = mag(v(xdut.xcore.g2)/v(rfin))
let follower = mag(v(outp)/v(xdut.xcore.vd1))
meas ac gain_min_db min gain from=0.7e9 to=2.7e9
meas ac gain_2g_db find gain at=2e9
meas ac gain_2g7_db find gain at=2.7e9
meas ac gain_vd1_2g_db find gain_d1 at=2e9
meas ac gain_vd2_2g_db find gain_d2 at=2e9
meas ac k_2g find divider at=2e9
meas ac outp_over_vd1_2g find follower at=2e9

* OUTPUT BALANCE
* scripts/bench/balance.tcl takes the amplitude and phase of outp against outn over the band.
set wr_singlescale
set wr_vecnames
wrdata balance.txt v(outp) v(outn)

* FOLLOWER GATES
* A source follower with a capacitive load shows negative resistance at its gate up to
* its fT. The real part of the impedance at each gate node, with the mixer load on the
* outputs and the input on its port, must stay positive from 0.1 to 40 GHz.
alter @vsrc[acmag] = 0
alter @itp[acmag] = 1
ac dec 50 0.1e9 40e9
let re_p = vecmin(real(v(xdut.xcore.gfp)))
set re_p_min = "$&re_p"
alter @itp[acmag] = 0
alter @itn[acmag] = 1
ac dec 50 0.1e9 40e9
let re_n = real(v(xdut.xcore.gfn))
let least = vecmin(re_n)
if $re_p_min lt least
  let least = $re_p_min
end
echo "follower_gate_re_min_ohm = $&least"
.endc
