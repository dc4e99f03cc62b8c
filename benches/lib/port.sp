.subckt rf_port rfin src
* ngspice mis-reads a resistor's temp in .noise (temp=16.85 gave 317 K), so rs stays at
* the circuit's temperature and the noise benches rescale its share to 290 K.
rs src blk 50
cblk blk rfin 1n                   ; DC block, so M1's current all flows in Ls
.ends rf_port
