bad_inputs: power-up with no reference current, and with the mode pin left open
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp
.include benches/lib/probe.sp

* Two copies of the whole circuit run side by side. Copy a has only the 1 Mohm on iref
* and its mode pin driven high. Copy b has its reference, and its mode pin connects to
* nothing else.
vdda vdda 0 pwl(0 0 1u {vdd})
vlo lo 0 {vdd}
rrefa irefa 0 1meg
vmodea modea_drv 0 pwl(0 0 1u {vdd})
rmodea modea_drv modea 1k
vsrca srca 0 dc 0
xporta rfina srca rf_port
xduta rfina outpa outna modea irefa vdda 0 lna
xloadpa outpa lo 0 mixer_load
xloadna outna lo 0 mixer_load

vddb vddb 0 pwl(0 0 1u {vdd})
xrefb irefb vddb 0 iref_src
vsrcb srcb 0 dc 0
xportb rfinb srcb rf_port
xdutb rfinb outpb outnb modeb irefb vddb 0 lna
xloadpb outpb lo 0 mixer_load
xloadnb outnb lo 0 mixer_load

* M2 PROBES
xpm2a xduta.xcore.s2 xduta.xcore.g2 0 nmos_probe wf=5.5u
xpm2b xdutb.xcore.s2 xdutb.xcore.g2 0 nmos_probe wf=5.5u

.option method=gear reltol=1e-4
.control
set num_threads=1

* POWER-UP
save vdda#branch vddb#branch v(modeb) @n.xpm2a.xm.nsg13_lv_nmos[ids] @n.xpm2b.xm.nsg13_lv_nmos[ids]
tran 10n 40u 0 50n uic
meas tran ia avg i(vdda) from=35u to=40u
meas tran ib avg i(vddb) from=35u to=40u
meas tran m2a avg @n.xpm2a.xm.nsg13_lv_nmos[ids] from=35u to=40u
meas tran m2b avg @n.xpm2b.xm.nsg13_lv_nmos[ids] from=35u to=40u
meas tran mode_float_v avg v(modeb) from=35u to=40u
let i_no_iref_ua = -1e6*ia
* M2 has 80 fingers of the probe's size.
let m2_no_iref_ua = 80e6*m2a
let i_float_ma = -1e3*ib
let m2_float_ma = 80e3*m2b
echo "i_no_iref_ua = $&i_no_iref_ua"
echo "m2_no_iref_ua = $&m2_no_iref_ua"
echo "i_float_ma = $&i_float_ma"
echo "m2_float_ma = $&m2_float_ma"
.endc
.end
