s11_curves: S11 against frequency with the mixer load, both modes
.param mode_hi=1
.include circuits/lna.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

* The same ports and loads as the sp_hp and sp_lp benches.
vdd vdd 0 {vdd}
vlo lo 0 {vdd}
vmode mode_drv 0 {mode_hi*vdd}
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
xdut rfin outp outn mode iref vdd 0 lna

* PORTS BEHIND DC BLOCKS
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cb1 p1 rfin 1n
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cb2 p2 outp 1n
vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
cb3 p3 outn 1n
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HIGH MODE
op
sp lin 126 0.5e9 3e9
let s11 = db(S_1_1)
meas sp s11_max_hp_db max s11 from=0.7e9 to=2.7e9
wrdata s11_hp.txt s11

* LOW-POWER MODE
alter vmode dc = 0
op
sp lin 126 0.5e9 3e9
let s11 = db(S_1_1)
meas sp s11_max_lp_db max s11 from=0.7e9 to=2.7e9
wrdata s11_lp.txt s11
.endc
.end
