sp_hp: input match with the mixer load, high mode
.param mode_hi=1
.include benches/lib/sp_body.sp
.end
