stab_hp: Rollett K and |Delta| from the single-ended input to the differential output, high mode
.param mode_hi=1
.include benches/lib/stab_body.sp
.end
