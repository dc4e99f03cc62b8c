ac_lp: gain from rfin to the differential output, low-power mode
.param mode_hi=0
.include benches/lib/ac_body.sp
.end
