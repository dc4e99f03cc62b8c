func: the whole circuit from power-up, low-power mode first, then high mode and a 2 GHz tone
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

* The mode pin comes from a logic output with a 1 ns edge through 1 kohm. The tone
* (-30 dBm available) starts 10 us after the mode change, once the high-mode bias has
* settled, and is measured from 10 to 20 ns after it starts. There it agrees with ac_hp's
* gain at 2 GHz within 0.035 dB at the four corners.
vdd vdd 0 pwl(0 0 1u {vdd})
vlo lo 0 {vdd}
vmode mode_drv 0 pwl(0 0 10u 0 10.001u {vdd})
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0 sin(0 0.02 2e9 20u)
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load

* STEP CONTROL
* A repeating ramp with a corner every 25 ps over the measured window only, because the
* step control alone missed the tone at ss_cold with a 20 ns step limit.
vstep nstep 0 pwl(0 0 25p 1 50p 0) r=0 td=19.995u
rstep nstep 0 1k

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(rfin) v(xdut.xcore.vd2) vdd#branch
tran 1n 20.02u 0 20n uic

* AMPLITUDES OVER THE LAST 20 PERIODS
let vout = v(outp)-v(outn)
meas tran out_pp pp vout from=20.01u to=20.02u
meas tran in_pp pp v(rfin) from=20.01u to=20.02u
let gain = 20*log10(out_pp/in_pp)
echo "gain_hp_db = $&gain"

* BIAS BEFORE AND AFTER THE MODE CHANGE
meas tran vd2_lp avg v(xdut.xcore.vd2) from=9u to=10u
meas tran vd2_hp avg v(xdut.xcore.vd2) from=19u to=20u
meas tran vd2_min_v min v(xdut.xcore.vd2) from=10u to=20u
meas tran i_lp avg i(vdd) from=9u to=10u
meas tran i_hp avg i(vdd) from=19u to=20u
let i_lp_ma = -1e3*i_lp
let i_hp_ma = -1e3*i_hp
echo "i_lp_ma = $&i_lp_ma"
echo "i_hp_ma = $&i_hp_ma"
.endc
.end
