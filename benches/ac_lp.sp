ac_lp: gain from rfin to the differential output, low-power mode
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

vdd vdd 0 {vdd}
vmode mode_drv 0 0
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0 ac 1
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp vdd 0 mixer_load
xloadn outn vdd 0 mixer_load

.control
set num_threads=1
op

* FOLLOWERS AND SINKS
let id_fp = 1e3*@n.xdut.xcore.xmfp.nsg13_lv_nmos[ids]
let id_fn = 1e3*@n.xdut.xcore.xmfn.nsg13_lv_nmos[ids]
let hr_fp = @n.xdut.xcore.xmfp.nsg13_lv_nmos[vds]-@n.xdut.xcore.xmfp.nsg13_lv_nmos[vdss]
let hr_fn = @n.xdut.xcore.xmfn.nsg13_lv_nmos[vds]-@n.xdut.xcore.xmfn.nsg13_lv_nmos[vdss]
let hr_kp = @n.xdut.xcore.xmkp.nsg13_lv_nmos[vds]-@n.xdut.xcore.xmkp.nsg13_lv_nmos[vdss]
let hr_kn = @n.xdut.xcore.xmkn.nsg13_lv_nmos[vds]-@n.xdut.xcore.xmkn.nsg13_lv_nmos[vdss]
echo "follower_p_ma = $&id_fp"
echo "follower_n_ma = $&id_fn"
echo "follower_p_vds_vdsat_v = $&hr_fp"
echo "follower_n_vds_vdsat_v = $&hr_fn"
echo "sink_p_vds_vdsat_v = $&hr_kp"
echo "sink_n_vds_vdsat_v = $&hr_kn"

* INPUT AND AUXILIARY STACKS
let hr_1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
let hr_1c = @n.xdut.xcore.xm1c.nsg13_lv_nmos[vds]-@n.xdut.xcore.xm1c.nsg13_lv_nmos[vdss]
let hr_2 = @n.xdut.xcore.xm2.nsg13_lv_nmos[vds]-@n.xdut.xcore.xm2.nsg13_lv_nmos[vdss]
let hr_2c = @n.xdut.xcore.xm2c.nsg13_lv_nmos[vds]-@n.xdut.xcore.xm2c.nsg13_lv_nmos[vdss]
let gm_1 = 1e3*(@n.xdut.xcore.xm1.nsg13_lv_nmos[gm]+@n.xdut.xcore.xm1.nsg13_lv_nmos[gmb])
let id_1 = 1e3*@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let id_2 = 1e3*@n.xdut.xcore.xm2.nsg13_lv_nmos[ids]
echo "m1_vds_vdsat_v = $&hr_1"
echo "m1c_vds_vdsat_v = $&hr_1c"
echo "m2_vds_vdsat_v = $&hr_2"
echo "m2c_vds_vdsat_v = $&hr_2c"
echo "m1_gm_gmb_ms = $&gm_1"
echo "m1_ma = $&id_1"
echo "m2_ma = $&id_2"

* DC LEVELS AND SMALL-SIGNAL FIGURES
let gm_2 = 1e3*@n.xdut.xcore.xm2.nsg13_lv_nmos[gm]
let r2 = (v(vdd) - v(xdut.xcore.vd2))/@n.xdut.xcore.xm2c.nsg13_lv_nmos[ids]
let gmid_k = @n.xdut.xcore.xmkp.nsg13_lv_nmos[gm]/@n.xdut.xcore.xmkp.nsg13_lv_nmos[ids]
let out_dc = v(outp)
let iref_dc = v(iref)
echo "m2_gm_ms = $&gm_2"
echo "r2_ohm = $&r2"
echo "sink_gm_id = $&gmid_k"
echo "out_dc_v = $&out_dc"
echo "iref_v = $&iref_dc"

ac dec 40 0.5e9 3e9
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
.endc
.end
