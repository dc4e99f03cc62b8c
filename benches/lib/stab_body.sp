* S-parameters from the single-ended input to both outputs for K and Delta in either
* mode. The ports are the load, so there is no mixer here.
.include circuits/lna.sp
.include benches/lib/iref.sp
.include benches/lib/probe.sp

vdd vdd 0 {vdd}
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

* FOLLOWER PROBES
* The follower currents must equal those of the ac benches, which shows that the ports
* draw no DC current.
xpfp vdd xdut.xcore.gfp outp nmos_probe wf=5u
xpfn vdd xdut.xcore.gfn outn nmos_probe wf=5u

.control
set num_threads=1
op
let id_fp = 1e3*20*@n.xpfp.xm.nsg13_lv_nmos[ids]
let id_fn = 1e3*20*@n.xpfn.xm.nsg13_lv_nmos[ids]
echo "follower_p_ma = $&id_fp"
echo "follower_n_ma = $&id_fn"

sp dec 50 0.1e9 10e9
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
