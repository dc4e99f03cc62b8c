stab_lp: Rollett K and |Delta| from the single-ended input to the differential output, low-power mode
.param mode_hi=0
.include benches/lib/stab_body.sp
.end
