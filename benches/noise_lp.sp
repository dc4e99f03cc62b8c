noise_lp: noise figure at 2 GHz and each device's share, low-power mode
.include circuits/lna.sp
.include benches/lib/port.sp
.include benches/lib/iref.sp
.include benches/lib/mixer.sp

vdd vdd 0 {vdd}
vmode mode_drv 0 0
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
vsrc src 0 dc 0 ac 1
xport rfin src rf_port
xdut rfin outp outn mode iref vdd 0 lna
xloadp outp vdd 0 mixer_load
xloadn outn vdd 0 mixer_load

.control
set num_threads=1
op

* NOISE AT 2 GHZ
noise v(outp,outn) vsrc lin 1 2e9 2e9 1

* F is the total output noise over the source's share, with the source at 290 K
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let source = 4*1.380649e-23*290*50*gain2
let total = onoise_spectrum^2 - onoise_r.xport.rs^2 + source
let nf = 10*log10(total/source)
let m1 = 100*onoise_n.xdut.xcore.xm1.nsg13_lv_nmos^2/total
echo "nf_2g_db = $&nf"
echo "m1_share_pct = $&m1"

* SHARES OF THE OUTPUT NOISE
let listed = 0
let share = 100*(onoise_n.xdut.xcore.xm1.nsg13_lv_nmos^2)/total
let listed = listed + share
echo "share_m1_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xm1c.nsg13_lv_nmos^2)/total
let listed = listed + share
echo "share_m1c_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xm2.nsg13_lv_nmos^2)/total
let listed = listed + share
echo "share_m2_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xm2c.nsg13_lv_nmos^2)/total
let listed = listed + share
echo "share_m2c_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xmsw.nsg13_lv_pmos^2)/total
let listed = listed + share
echo "share_msw_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xr1.nr1^2)/total
let listed = listed + share
echo "share_r1_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xr2lp.nr1^2)/total
let listed = listed + share
echo "share_r2lp_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xr2hp.nr1^2)/total
let listed = listed + share
echo "share_r2hp_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xrb2.nr1^2)/total
let listed = listed + share
echo "share_rb2_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xmfp.nsg13_lv_nmos^2+onoise_n.xdut.xcore.xmfn.nsg13_lv_nmos^2)/total
let listed = listed + share
echo "share_followers_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xmkp.nsg13_lv_nmos^2+onoise_n.xdut.xcore.xmkn.nsg13_lv_nmos^2)/total
let listed = listed + share
echo "share_sinks_pct = $&share"
let share = 100*(onoise_n.xdut.xcore.xrfp.nr1^2+onoise_n.xdut.xcore.xrfn.nr1^2)/total
let listed = listed + share
echo "share_follower_gate_r_pct = $&share"
let share = 100*source/total
let listed = listed + share
echo "share_source_pct = $&share"
let share = 100*onoise_r.xdut.xls.rloss^2/total
let listed = listed + share
echo "share_ls_loss_pct = $&share"

* The rest is every source not listed: the bias block, the mixer loads and the bench's
* reference.
let share = 100 - listed
echo "share_rest_pct = $&share"
.endc
.end
