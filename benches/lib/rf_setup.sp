* Supply, mode pin, reference, 50-ohm port and mixer loads of the small-signal benches.
* mode_hi is 1 for the high mode and 0 for low-power mode.
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp
.include benches/lib/probe.sp

vdd vdd 0 {vdd}
vlo lo 0 {vdd}
vmode mode_drv 0 {mode_hi*vdd}
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0 ac 1
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load
