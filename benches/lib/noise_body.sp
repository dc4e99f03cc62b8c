* Noise figure at 2 GHz in either mode, and M1's share of the output noise. The share is
* the sum of M1's own devices' contributions at the output, as the view has them:
* scripts/bench/m1_share.tcl finds M1's fingers in the run's netlist (gate on vb1, channel
* between s1 and rfin) and reads their contributions from noise_2g.txt. A probe of M1's
* three schematic RF cells, injected into M1's nodes in a second run, gives the same
* share on the schematic view. On the extracted view the probe keeps the schematic cells'
* gate resistance, which the extracted fingers lack, so it reads higher there.
.include benches/lib/rf_setup.sp

* M1 NOISE PROBE
xpn1 xdut.xcore.s1 xdut.vb1 rfin m1_noise_probe

.control
set num_threads=1
op
let m1_drain = v(xdut.xcore.s1)
let m1_gate = v(xdut.vb1)
let m1_source = v(rfin)

* NOISE AT 2 GHZ
* F is the total output noise over the source's share, with the source at 290 K.
noise v(outp,outn) vsrc lin 1 2e9 2e9 1
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let source = 4*1.380649e-23*290*50*gain2
let output_total = onoise_spectrum^2 - onoise_r.xport.rs^2 + source
let nf = 10*log10(output_total/source)
let share_source = 100*source/output_total
let share_ls = 100*onoise_r.xdut.xls.rloss^2/output_total
echo "nf_2g_db = $&nf"
echo "share_source_pct = $&share_source"
echo "share_ls_loss_pct = $&share_ls"
print all > noise_2g.txt
* Plain variables carry figures across the analyses' plots.
set noise_total = "$&output_total"

* M1'S SHARE FROM THE PROBE
setplot op1
alter @v.xpn1.vd[dc] = m1_drain
alter @v.xpn1.vg[dc] = m1_gate
alter @v.xpn1.vs[dc] = m1_source
alter @g.xpn1.gd[gain] = 1
alter @g.xpn1.gg[gain] = 1
alter @g.xpn1.gs[gain] = 1
noise v(outp,outn) vsrc lin 1 2e9 2e9 1
let probe = onoise_n.xpn1.x0.nsg13_lv_nmos^2 + onoise_n.xpn1.x1.nsg13_lv_nmos^2 + onoise_n.xpn1.x2.nsg13_lv_nmos^2
let probe_share = 100*probe/$noise_total
echo "m1_share_probe_pct = $&probe_share"
.endc
