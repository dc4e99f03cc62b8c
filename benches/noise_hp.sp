noise_hp: noise figure at 2 GHz and M1 share, high mode
.param mode_hi=1
.include benches/lib/noise_body.sp
.end
