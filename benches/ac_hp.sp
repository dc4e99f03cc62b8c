ac_hp: gain from rfin to the differential output, high mode
.param mode_hi=1
.include benches/lib/ac_body.sp
.end
