mode_change: M2 and its cascode while the mode pin goes low and back high
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp
.include benches/lib/probe.sp

vdd vdd 0 {vdd}
vlo lo 0 {vdd}
vmode mode_drv 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 14u 0 14.001u {vdd})
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load
xpm2 xdut.xcore.s2 xdut.xcore.g2 0 nmos_probe wf=5.5u
xpm2c xdut.xcore.vd2 xdut.vbc xdut.xcore.s2 nmos_probe wf=5u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(xdut.xcore.vd2) v(xdut.r2hp_b) v(xdut.vb2) @n.xpm2.xm.nsg13_lv_nmos[vds] @n.xpm2.xm.nsg13_lv_nmos[vdss] @n.xpm2c.xm.nsg13_lv_nmos[vds] @n.xpm2c.xm.nsg13_lv_nmos[vdss]
tran 5n 24u 0 20n

* LEAST HEADROOM IN EACH CHANGE
let hr_2c = @n.xpm2c.xm.nsg13_lv_nmos[vds] - @n.xpm2c.xm.nsg13_lv_nmos[vdss]
let hr_2 = @n.xpm2.xm.nsg13_lv_nmos[vds] - @n.xpm2.xm.nsg13_lv_nmos[vdss]
meas tran vd2_hp_v avg v(xdut.xcore.vd2) from=1u to=2u
meas tran vd2_lp_v avg v(xdut.xcore.vd2) from=13u to=14u
meas tran m2c_min_to_lp min hr_2c from=2u to=14u
meas tran m2c_min_to_hp min hr_2c from=14u to=24u
meas tran m2_min_to_lp min hr_2 from=2u to=14u
meas tran m2_min_to_hp min hr_2 from=14u to=24u
let worst = m2c_min_to_lp
if m2c_min_to_hp lt worst
  let worst = m2c_min_to_hp
end
echo "m2c_vds_vdsat_min_v = $&worst"
let worst = m2_min_to_lp
if m2_min_to_hp lt worst
  let worst = m2_min_to_hp
end
echo "m2_vds_vdsat_min_v = $&worst"

* MSW OPENS LATE, CLOSES EARLY
* The threshold is computed first, because a brace expression on a meas line is read as
* the vector v(vdd), which holds only while vdd is constant.
let half = 0.5*vecmax(v(vdd))
meas tran t_open when v(xdut.r2hp_b)=$&half rise=1
meas tran t_close when v(xdut.r2hp_b)=$&half fall=1
let open_delay_us = 1e6*(t_open - 2.001u)
let close_delay_ns = 1e9*(t_close - 14.001u)
echo "msw_open_delay_us = $&open_delay_us"
echo "msw_close_delay_ns = $&close_delay_ns"

* M2'S CURRENT HAS FALLEN BEFORE MSW OPENS
* vb2 within 5% of its low-power level counts as fallen, which takes 3 taus.
meas tran vb2_hp avg v(xdut.vb2) from=1u to=2u
meas tran vb2_lp avg v(xdut.vb2) from=13u to=14u
let level = vb2_lp + 0.05*(vb2_hp - vb2_lp)
meas tran t_vb2 when v(xdut.vb2)=$&level fall=1
let vb2_fall_us = 1e6*(t_vb2 - 2.001u)
let margin = open_delay_us - vb2_fall_us
echo "vb2_fall_us = $&vb2_fall_us"
echo "msw_margin_us = $&margin"
.endc
.end
