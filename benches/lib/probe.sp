* One finger of a core device, held at the terminal voltages of the real one by
* controlled sources. Its Vdsat, current and gm stand for the real device's on any view,
* because the extracted core renames its devices, and it loads no node of the circuit.
.subckt nmos_probe d g s wf=5u
ed dp 0 d 0 1
eg gp 0 g 0 1
es sp 0 s 0 1
xm dp gp sp 0 sg13_lv_nmos w={wf} l=0.13u ng=1
.ends nmos_probe

* M1's three RF cells at M1's DC terminal voltages, from independent sources that the
* bench sets after its operating point, so no noise of the circuit reaches them. Their
* short-circuit noise currents at drain, gate and source are copied into d, g and s
* through noiseless high-pass paths when inject is 1: the output then holds each probe
* device's contribution as M1 itself makes it, bulk currents and correlations included.
* The DC current never reaches the circuit.
.subckt m1_noise_probe d g s inject=0
vd dp 0 dc 0
vg gp 0 dc 0
vs sp 0 dc 0
vsd dp dq 0
vsg gp gq 0
vss sp sq 0
x0 dq gq sq 0 sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
x1 dq gq sq 0 sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
x2 dq gq sq 0 sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
hd ad 0 vsd 1
hg ag 0 vsg 1
hs as 0 vss 1
cd ad bd 1
cg ag bg 1
cs as bs 1
rd bd 0 1 noisy=0
rg bg 0 1 noisy=0
rs bs 0 1 noisy=0
gd d 0 bd 0 {inject}
gg g 0 bg 0 {inject}
gs s 0 bs 0 {inject}
.ends m1_noise_probe

* One rppd unit of R1 and R2 at the terminal voltages of a real unit. vsense carries the
* current of one unit, which the bench scales by the unit count.
.subckt rppd_probe a b
ea ap 0 a 0 1
eb bp 0 b 0 1
vsense ap aq 0
xr aq bp 0 rppd w=1u l=20u
.ends rppd_probe
