.subckt lna_core rfin outp outn vb1 vb2 vbc vbs r2hp_b vdd vss

* INPUT STAGE
* gm1 + gmb1 = 20 mS at 1.35 mA sets Rin = 50 ohm, near gm/Id 15.
xm1 s1 vb1 rfin vss sg13_lv_nmos w=150u l=0.13u ng=30
xm1c vd1 vbc s1 vss sg13_lv_nmos w=100u l=0.13u ng=20     ; shields vd1 from M1's Cgd
xr1 vdd vd1 vss rppd w=5u l=5.5u                           ; 300 ohm, gm1 R1 near 6

* AUXILIARY STAGE
* Cc is about 13 times M2's input capacitance, so k = v(g2)/v(rfin) is 0.93.
xcc rfin g2 cap_cmim w=80u l=80u                           ; 9.6 pF
xrb2 vb2 g2 vss rppd w=0.5u l=9.5u                         ; 5 kohm, corner with Cc at 3 MHz
* At 600 um, M2 loaded rfin until S11 reached -8.2 dB at tt, so it stays at 400 um.
xm2 s2 g2 vss vss sg13_lv_nmos w=400u l=0.13u ng=80       ; 5.9 mA high, 2.0 mA low power
xm2c vd2 vbc s2 vss sg13_lv_nmos w=300u l=0.13u ng=60     ; leaves M2 0.11 V above Vdsat at tt

* R2 AND ITS HIGH-MODE LEG
* R2 is 205 ohm in low-power mode and 104 ohm with Msw closed, which keeps
* (gm1 + gmb1) R1 = k gm2 R2 as gm2 changes with M2's current.
xr2lp vdd vd2 vss rppd w=5u l=3.7u
xmsw r2x r2hp_b vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20  ; Ron about a tenth of its leg
xr2hp r2x vd2 vss rppd w=5u l=3.4u

* FOLLOWERS
* The gates sit at vdd through 20 kohm, so vdd ripple on them is common mode. Cf is
* ten times the follower's Cgs.
xcfp vd1 gfp cap_cmim w=32u l=32u                          ; 1.5 pF
xrfp vdd gfp vss rppd w=0.5u l=38u
xmfp vdd gfp outp vss sg13_lv_nmos w=100u l=0.13u ng=20   ; 3 mA, Af 0.77 into the mixer
xmkp outp vbs vss vss sg13_lv_nmos w=60u l=0.13u ng=12    ; 3 mA at gm/Id 7.5
xcfn vd2 gfn cap_cmim w=32u l=32u
xrfn vdd gfn vss rppd w=0.5u l=38u
xmfn vdd gfn outn vss sg13_lv_nmos w=100u l=0.13u ng=20
xmkn outn vbs vss vss sg13_lv_nmos w=60u l=0.13u ng=12

* GATE DECOUPLING
* vb1 must be M1's AC ground, and vbc and vbs the cascodes' and sinks'.
xcb1 vb1 vss cap_cmim w=58u l=58u                          ; 5 pF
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
