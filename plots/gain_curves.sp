gain_curves: gain from rfin to the differential output against frequency, both modes
.param mode_hi=1
.include benches/lib/rf_setup.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HIGH MODE
op
ac lin 126 0.5e9 3e9
let gain = db((v(outp)-v(outn))/v(rfin))
meas ac gain_min_hp_db min gain from=0.7e9 to=2.7e9
wrdata gain_hp.txt gain

* LOW-POWER MODE
alter vmode dc = 0
op
ac lin 126 0.5e9 3e9
let gain = db((v(outp)-v(outn))/v(rfin))
meas ac gain_min_lp_db min gain from=0.7e9 to=2.7e9
wrdata gain_lp.txt gain
.endc
.end
