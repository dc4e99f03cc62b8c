.subckt lna_core rfin outp outn vb1 vb2 vbc vbs r2hp_b vdd vss

* INPUT STAGE
* gm1 + gmb1 = 20 mS at 1.35 mA sets Rin = 50 ohm, near gm/Id 15. Each instance is one
* RF cell of 10 fingers with its own gate ring, because the RF model adds its gate
* offset once per instance.
xm1_0 s1 vb1 rfin vss sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
xm1_1 s1 vb1 rfin vss sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
xm1_2 s1 vb1 rfin vss sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
xm1c vd1 vbc s1 vss sg13_lv_nmos w=100u l=0.13u ng=20     ; shields vd1 from M1's Cgd

* R1 and R2 are parallel units of one rppd cell in one array, so their ratio tracks and
* the balance is trimmed a unit at a time on the extracted core. Each unit is its own
* instance, so each draws its own mismatch.
xr1_00 vdd vd1 vss rppd w=1u l=20u                         ; 17 units, 306 ohm
xr1_01 vdd vd1 vss rppd w=1u l=20u
xr1_02 vdd vd1 vss rppd w=1u l=20u
xr1_03 vdd vd1 vss rppd w=1u l=20u
xr1_04 vdd vd1 vss rppd w=1u l=20u
xr1_05 vdd vd1 vss rppd w=1u l=20u
xr1_06 vdd vd1 vss rppd w=1u l=20u
xr1_07 vdd vd1 vss rppd w=1u l=20u
xr1_08 vdd vd1 vss rppd w=1u l=20u
xr1_09 vdd vd1 vss rppd w=1u l=20u
xr1_10 vdd vd1 vss rppd w=1u l=20u
xr1_11 vdd vd1 vss rppd w=1u l=20u
xr1_12 vdd vd1 vss rppd w=1u l=20u
xr1_13 vdd vd1 vss rppd w=1u l=20u
xr1_14 vdd vd1 vss rppd w=1u l=20u
xr1_15 vdd vd1 vss rppd w=1u l=20u
xr1_16 vdd vd1 vss rppd w=1u l=20u

* LOW-POWER CAPACITOR ON VD1
* R2 rises in low-power mode and the vd2 pole falls, so vd1 is slowed towards it. The
* switch sits between the capacitor and vss, which leaves little on vd1 when open. A
* larger capacitor cuts M1's share further but costs more vd1 gain than it saves noise.
xclp vd1 nclp cap_cmim w=8u l=8u                           ; 0.1 pF
xmlp nclp r2hp_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2       ; Ron 63 ohm at tt, a tenth of Clp at 2 GHz

* AUXILIARY STAGE
* Cc is about ten times M2's input capacitance, so k = v(g2)/v(rfin) is 0.90 to 0.92
* (ac_hp, extracted).
xcc rfin g2 cap_cmim w=80u l=80u                           ; 9.6 pF, drawn as four units
xrb2 vb2 g2 vss rppd w=0.5u l=9.5u                         ; 5 kohm, corner with Cc at 3 MHz
* Twenty RF cells of four fingers keep M2's gate resistance low (2.1 ohm on the
* schematic, 0.63 ohm extracted).
xm2_00 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_01 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_02 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_03 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_04 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_05 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_06 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_07 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_08 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_09 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_10 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_11 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_12 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_13 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_14 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_15 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_16 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_17 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_18 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2_19 s2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 rfmode=1
xm2c vd2 vbc s2 vss sg13_lv_nmos w=300u l=0.13u ng=60     ; 450 um put more C on vd2 for no stack headroom

* R2 AND ITS HIGH-MODE LEG
* R2 is R2lp alone in low-power mode and R2lp in parallel with R2hp and Msw in the high
* mode, which keeps (gm1 + gmb1) R1 = k gm2 R2 as gm2 changes. R2 sits below the least
* M1 share in high mode, where the optimum is flat, because I2 R2 sets M2's stack
* headroom at 1.08 V with wcs rppd.
xr2l_00 vdd vd2 vss rppd w=1u l=20u                        ; 28 units, 186 ohm
xr2l_01 vdd vd2 vss rppd w=1u l=20u
xr2l_02 vdd vd2 vss rppd w=1u l=20u
xr2l_03 vdd vd2 vss rppd w=1u l=20u
xr2l_04 vdd vd2 vss rppd w=1u l=20u
xr2l_05 vdd vd2 vss rppd w=1u l=20u
xr2l_06 vdd vd2 vss rppd w=1u l=20u
xr2l_07 vdd vd2 vss rppd w=1u l=20u
xr2l_08 vdd vd2 vss rppd w=1u l=20u
xr2l_09 vdd vd2 vss rppd w=1u l=20u
xr2l_10 vdd vd2 vss rppd w=1u l=20u
xr2l_11 vdd vd2 vss rppd w=1u l=20u
xr2l_12 vdd vd2 vss rppd w=1u l=20u
xr2l_13 vdd vd2 vss rppd w=1u l=20u
xr2l_14 vdd vd2 vss rppd w=1u l=20u
xr2l_15 vdd vd2 vss rppd w=1u l=20u
xr2l_16 vdd vd2 vss rppd w=1u l=20u
xr2l_17 vdd vd2 vss rppd w=1u l=20u
xr2l_18 vdd vd2 vss rppd w=1u l=20u
xr2l_19 vdd vd2 vss rppd w=1u l=20u
xr2l_20 vdd vd2 vss rppd w=1u l=20u
xr2l_21 vdd vd2 vss rppd w=1u l=20u
xr2l_22 vdd vd2 vss rppd w=1u l=20u
xr2l_23 vdd vd2 vss rppd w=1u l=20u
xr2l_24 vdd vd2 vss rppd w=1u l=20u
xr2l_25 vdd vd2 vss rppd w=1u l=20u
xr2l_26 vdd vd2 vss rppd w=1u l=20u
xr2l_27 vdd vd2 vss rppd w=1u l=20u
xmsw r2x r2hp_b vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20  ; Ron 14 % of its leg at tt
xr2h_00 r2x vd2 vss rppd w=1u l=20u                        ; 40 units, 130 ohm
xr2h_01 r2x vd2 vss rppd w=1u l=20u
xr2h_02 r2x vd2 vss rppd w=1u l=20u
xr2h_03 r2x vd2 vss rppd w=1u l=20u
xr2h_04 r2x vd2 vss rppd w=1u l=20u
xr2h_05 r2x vd2 vss rppd w=1u l=20u
xr2h_06 r2x vd2 vss rppd w=1u l=20u
xr2h_07 r2x vd2 vss rppd w=1u l=20u
xr2h_08 r2x vd2 vss rppd w=1u l=20u
xr2h_09 r2x vd2 vss rppd w=1u l=20u
xr2h_10 r2x vd2 vss rppd w=1u l=20u
xr2h_11 r2x vd2 vss rppd w=1u l=20u
xr2h_12 r2x vd2 vss rppd w=1u l=20u
xr2h_13 r2x vd2 vss rppd w=1u l=20u
xr2h_14 r2x vd2 vss rppd w=1u l=20u
xr2h_15 r2x vd2 vss rppd w=1u l=20u
xr2h_16 r2x vd2 vss rppd w=1u l=20u
xr2h_17 r2x vd2 vss rppd w=1u l=20u
xr2h_18 r2x vd2 vss rppd w=1u l=20u
xr2h_19 r2x vd2 vss rppd w=1u l=20u
xr2h_20 r2x vd2 vss rppd w=1u l=20u
xr2h_21 r2x vd2 vss rppd w=1u l=20u
xr2h_22 r2x vd2 vss rppd w=1u l=20u
xr2h_23 r2x vd2 vss rppd w=1u l=20u
xr2h_24 r2x vd2 vss rppd w=1u l=20u
xr2h_25 r2x vd2 vss rppd w=1u l=20u
xr2h_26 r2x vd2 vss rppd w=1u l=20u
xr2h_27 r2x vd2 vss rppd w=1u l=20u
xr2h_28 r2x vd2 vss rppd w=1u l=20u
xr2h_29 r2x vd2 vss rppd w=1u l=20u
xr2h_30 r2x vd2 vss rppd w=1u l=20u
xr2h_31 r2x vd2 vss rppd w=1u l=20u
xr2h_32 r2x vd2 vss rppd w=1u l=20u
xr2h_33 r2x vd2 vss rppd w=1u l=20u
xr2h_34 r2x vd2 vss rppd w=1u l=20u
xr2h_35 r2x vd2 vss rppd w=1u l=20u
xr2h_36 r2x vd2 vss rppd w=1u l=20u
xr2h_37 r2x vd2 vss rppd w=1u l=20u
xr2h_38 r2x vd2 vss rppd w=1u l=20u
xr2h_39 r2x vd2 vss rppd w=1u l=20u

* FOLLOWERS
* The gates sit at vdd through 20 kohm, so vdd ripple on them is common mode. Cf is
* ten times the follower's Cgs.
* A follower with a capacitive load shows negative resistance at its gate above 10 GHz
* (-0.31 ohm at 32 GHz, extracted, tt). 10 ohm of rsil in series with each gate keeps the
* real part at gfp and gfn positive up to 40 GHz. Its noise reaches the output through the
* follower, so 20 ohm cost 0.12 dB of nf_hp and 10 ohm costs 0.06 dB.
xcfp vd1 gfp cap_cmim w=32u l=32u                          ; 1.5 pF
xrfp vdd gfp vss rppd w=0.5u l=38u
xrsp gfp gfp_gate vss rsil w=2u l=1.6u                     ; 10 ohm at tt
xmfp vdd gfp_gate outp vss sg13_lv_nmos w=100u l=0.13u ng=20  ; 3 mA, Af 0.75 into the mixer (extracted)
xmkp outp vbs vss vss sg13_lv_nmos w=60u l=0.13u ng=12    ; 3 mA at gm/Id 7.5
xcfn vd2 gfn cap_cmim w=32u l=32u
xrfn vdd gfn vss rppd w=0.5u l=38u
xrsn gfn gfn_gate vss rsil w=2u l=1.6u
xmfn vdd gfn_gate outn vss sg13_lv_nmos w=100u l=0.13u ng=20
xmkn outn vbs vss vss sg13_lv_nmos w=60u l=0.13u ng=12

* GATE DECOUPLING
* vb1 must be M1's AC ground, and vbc and vbs the cascodes' and sinks'.
xcb1 vb1 vss cap_cmim w=58u l=58u                          ; 5 pF
xcbc vbc vss cap_cmim w=36u l=36u
xcbs vbs vss cap_cmim w=36u l=36u
.ends lna_core
