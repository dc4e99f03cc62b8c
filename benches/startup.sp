startup: settling of the supply current after power-up, both modes
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

vdd vdd 0 pwl(0 0 1u {vdd})
vlo lo 0 {vdd}
vmode mode_drv 0 pwl(0 0 1u {vdd})
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load

.option method=gear reltol=1e-4
.control
set num_threads=1

* The settling time runs from vdd at 90% to the last moment the supply current lies
* outside 5% of its mean over the last 5 us.
tran 10n 40u 0 50n uic
let supply = -i(vdd)
let below = v(vdd) lt 0.9*vecmax(v(vdd))
let t90 = vecmax(time*below)
meas tran i_final avg supply from=35u to=40u
let outside = abs(supply - i_final) gt 0.05*abs(i_final)
let t_last = vecmax(time*outside)
let hp = 1e6*(t_last - t90)
let i_ma = 1e3*i_final
echo "settle_hp_us = $&hp"
echo "i_hp_ma = $&i_ma"

alter vmode pwl = [ 0 0 40u 0 ]
tran 10n 40u 0 50n uic
let supply = -i(vdd)
let below = v(vdd) lt 0.9*vecmax(v(vdd))
let t90 = vecmax(time*below)
meas tran i_final avg supply from=35u to=40u
let outside = abs(supply - i_final) gt 0.05*abs(i_final)
let t_last = vecmax(time*outside)
let lp = 1e6*(t_last - t90)
let i_ma = 1e3*i_final
echo "settle_lp_us = $&lp"
echo "i_lp_ma = $&i_ma"

let worst = tran1.hp
if lp gt tran1.hp
  let worst = lp
end
echo "settle_us = $&worst"
.endc
.end
