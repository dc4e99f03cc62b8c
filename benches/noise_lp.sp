noise_lp: noise figure at 2 GHz and M1 share, low-power mode
.param mode_hi=0
.include benches/lib/noise_body.sp
.end
