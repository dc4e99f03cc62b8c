nf_curves: noise figure against frequency, both modes
.param mode_hi=1
.include benches/lib/rf_setup.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HIGH MODE
* As in the noise benches, the source resistor sits at the circuit's temperature, so its
* share is replaced by that of a 290 K source. noise leaves its integrated plot current,
* so the densities are read from the plot before it. Point 15 of the sweep is 2 GHz.
op
noise v(outp,outn) vsrc lin 26 0.5e9 3e9 1
setplot previous
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let source = 4*1.380649e-23*290*50*gain2
let total = onoise_spectrum^2 - onoise_r.xport.rs^2 + source
let nf = 10*log10(total/source)
let nf_2g_hp_db = nf[15]
echo "nf_2g_hp_db = $&nf_2g_hp_db"
wrdata nf_hp.txt nf

* LOW-POWER MODE
alter vmode dc = 0
op
noise v(outp,outn) vsrc lin 26 0.5e9 3e9 1
setplot previous
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let source = 4*1.380649e-23*290*50*gain2
let total = onoise_spectrum^2 - onoise_r.xport.rs^2 + source
let nf = 10*log10(total/source)
let nf_2g_lp_db = nf[15]
echo "nf_2g_lp_db = $&nf_2g_lp_db"
wrdata nf_lp.txt nf
.endc
.end
