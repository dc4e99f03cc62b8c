sp_lp: input match with the mixer load, low-power mode
.param mode_hi=0
.include benches/lib/sp_body.sp
.end
