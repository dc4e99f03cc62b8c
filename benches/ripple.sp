ripple: gain from a 1 to 100 MHz ripple on vdd to the differential output, both modes
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

vdd vdd 0 dc {vdd} ac 1
vlo lo 0 {vdd}
vmode mode_drv 0 {vdd}
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0 ac 0
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load

.control
set num_threads=1
op
ac dec 20 1e6 100e6
let hp = vecmax(db(v(outp)-v(outn)))
echo "gain_hp_db = $&hp"

alter vmode dc = 0
op
ac dec 20 1e6 100e6
let lp = vecmax(db(v(outp)-v(outn)))
echo "gain_lp_db = $&lp"

let worst = ac1.hp
if lp gt ac1.hp
  let worst = lp
end
echo "gain_max_db = $&worst"
.endc
.end
