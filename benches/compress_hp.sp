compress_hp: single-tone compression at 2 GHz from the 50-ohm port, high mode, -30 to +5 dBm
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

vdd vdd 0 {vdd}
vlo lo 0 {vdd}
vmode mode_drv 0 {vdd}
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load

.include benches/lib/compress.sp
.end
