core_balance: drain gains of the drawn core from the input pin at 2 GHz, high mode
* The bias and Ls are not drawn in this configuration, so their schematics are included.
.param mode_hi=1
.include benches/lib/rf_setup.sp
.include circuits/lna_bias.sp
.include circuits/lna_ls.sp

.control
set num_threads=1
op
let vd1_dc = v(xdut.xcore.vd1)
let vd2_dc = v(xdut.xcore.vd2)
echo "vd1_v = $&vd1_dc"
echo "vd2_v = $&vd2_dc"

* BALANCE
* Cancellation needs (gm1 + gmb1) R1 = k gm2 R2, so the drain gains nearly agree.
ac dec 20 1e9 3e9
let gain_d1 = db(v(xdut.xcore.vd1)/v(rfin))
let gain_d2 = db(v(xdut.xcore.vd2)/v(rfin))
meas ac gain_vd1_db find gain_d1 at=2e9
meas ac gain_vd2_db find gain_d2 at=2e9
let balance = abs(gain_vd1_db - gain_vd2_db)
echo "balance_db = $&balance"
.endc
.end
