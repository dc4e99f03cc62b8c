.subckt lna_core rfin outp outn vb1 vb2 vbc vbs r2hp_b vdd vss

* INPUT STAGE
xm1 s1 vb1 rfin vss sg13_lv_nmos w=150u l=0.13u ng=30
xm1c vd1 vbc s1 vss sg13_lv_nmos w=100u l=0.13u ng=20
xr1 vdd vd1 vss rppd w=5u l=5.5u

* AUXILIARY STAGE
xcc rfin g2 cap_cmim w=80u l=80u
xrb2 vb2 g2 vss rppd w=0.5u l=9.5u
xm2 s2 g2 vss vss sg13_lv_nmos w=400u l=0.13u ng=80
xm2c vd2 vbc s2 vss sg13_lv_nmos w=300u l=0.13u ng=60
xr2lp vdd vd2 vss rppd w=5u l=3.7u
xmsw r2x r2hp_b vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
xr2hp r2x vd2 vss rppd w=5u l=3.4u

* FOLLOWERS
xcfp vd1 gfp cap_cmim w=32u l=32u
xrfp vdd gfp vss rppd w=0.5u l=38u
xmfp vdd gfp outp vss sg13_lv_nmos w=100u l=0.13u ng=20
xmkp outp vbs vss vss sg13_lv_nmos w=60u l=0.13u ng=12
xcfn vd2 gfn cap_cmim w=32u l=32u
xrfn vdd gfn vss rppd w=0.5u l=38u
xmfn vdd gfn outn vss sg13_lv_nmos w=100u l=0.13u ng=20
xmkn outn vbs vss vss sg13_lv_nmos w=60u l=0.13u ng=12

* GATE DECOUPLING
xcb1 vb1 vss cap_cmim w=58u l=58u
xcbc vbc vss cap_cmim w=36u l=36u
xcbs vbs vss cap_cmim w=36u l=36u

* WIRE LOADS
xwin rfin vss cparasitic c=20f
xwg2 g2 vss cparasitic c=10f
xwd1 vd1 vss cparasitic c=10f
xwd2 vd2 vss cparasitic c=10f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends lna_core
