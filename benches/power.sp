power: supply power in high mode, from a transient after power-up
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

vdd vdd 0 pwl(0 0 1u {vdd})
vlo lo 0 {vdd}
rmode vdd mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 30u 0 50n uic
let supply = -i(vdd)
meas tran i_idle avg supply from=25u to=30u
meas tran v_idle avg v(vdd) from=25u to=30u
let i_ma = 1e3*i_idle
let p = 1e3*v_idle*i_idle
echo "i_hp_ma = $&i_ma"
echo "p_hp_mw = $&p"
.endc
.end
