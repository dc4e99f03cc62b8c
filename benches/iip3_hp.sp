iip3_hp: two tones at 2.0 and 2.2 GHz from the 50-ohm port, high mode, two input levels
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

* EMF amplitude of each tone, sqrt(8 Rs P) for an available power P of -30 dBm
.param amp=0.02

vdd vdd 0 {vdd}
vlo lo 0 {vdd}
vmode mode_drv 0 {vdd}
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vtone1 src mid dc 0 sin(0 {amp} 2e9)
vtone2 mid 0 dc 0 sin(0 {amp} 2.2e9)
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The window holds two periods of the 200 MHz spacing, after 15 ns of settling. With a
* window from 5 to 15 ns IIP3 read 0.08 dB lower at tt, so the shorter run was not kept.
echo "pin_lo_dbm = -30" > twotone.txt
echo "pin_hi_dbm = -25" >> twotone.txt
echo "f1 = 2e9" >> twotone.txt
echo "f2 = 2.2e9" >> twotone.txt
echo "t_start = 15e-9" >> twotone.txt
echo "t_stop = 25e-9" >> twotone.txt

save v(outp) v(outn)
tran 10p 25n 0 10p
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
wrdata twotone_lo.txt vout

alterparam amp = 0.0355656          ; -25 dBm
reset
save v(outp) v(outn)
tran 10p 25n 0 10p
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
wrdata twotone_hi.txt vout
.endc
.end
