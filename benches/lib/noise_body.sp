* Noise figure at 2 GHz in either mode, and M1's share of the output noise by a method
* that needs no device name of the core: the transfer of a test current from s1 to rfin
* (M1's drain to its source) to the output, times the drain noise density of a probe of
* M1's three schematic RF cells at M1's terminal voltages. On the extracted core the
* probe keeps the schematic's gate resistance, which the extracted fingers lack.
.include benches/lib/rf_setup.sp

* M1 NOISE PROBE
xpn1 xdut.xcore.s1 xdut.vb1 rfin m1_out m1_noise_probe
itest xdut.xcore.s1 rfin dc 0 ac 0

.control
set num_threads=1
op

* NOISE AT 2 GHZ
* F is the total output noise over the source's share, with the source at 290 K.
noise v(outp,outn) vsrc lin 1 2e9 2e9 1
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let source = 4*1.380649e-23*290*50*gain2
let total = onoise_spectrum^2 - onoise_r.xport.rs^2 + source
let nf = 10*log10(total/source)
let share_source = 100*source/total
let share_ls = 100*onoise_r.xdut.xls.rloss^2/total
echo "nf_2g_db = $&nf"
echo "share_source_pct = $&share_source"
echo "share_ls_loss_pct = $&share_ls"
* Plain variables carry figures across the analyses' plots.
set noise_total = "$&total"

* M1'S SHARE
alter @vsrc[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 2e9 2e9
let m1_transfer2 = mag(v(outp)-v(outn))^2
set m1_transfer2 = "$&m1_transfer2"
noise v(m1_out) vsrc lin 1 2e9 2e9 1
let m1_density2 = onoise_spectrum^2
let m1 = 100*m1_density2*$m1_transfer2/$noise_total
echo "m1_share_pct = $&m1"
.endc
