* One finger of a core device, held at the terminal voltages of the real one by
* controlled sources. Its Vdsat, current and gm stand for the real device's on any view,
* because the extracted core renames its devices, and it loads no node of the circuit.
.subckt nmos_probe d g s wf=5u
ed dp 0 d 0 1
eg gp 0 g 0 1
es sp 0 s 0 1
xm dp gp sp 0 sg13_lv_nmos w={wf} l=0.13u ng=1
.ends nmos_probe

* M1's three RF cells at M1's terminal voltages. Drain and source are held by ideal
* sources, so the short-circuit drain noise current flows in vsense, and out carries it
* as a voltage (1 V per A).
.subckt m1_noise_probe d g s out
ed dp 0 d 0 1
eg gp 0 g 0 1
es sp 0 s 0 1
vsense dp dq 0
x0 dq gp sp 0 sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
x1 dq gp sp 0 sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
x2 dq gp sp 0 sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
hsense out 0 vsense 1
.ends m1_noise_probe
