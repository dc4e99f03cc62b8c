.subckt lna_bias iref mode vb1 vb2 vbc vbs r2hp_b vdd vss

* NMOS REFERENCE
* The reference enters the cascode gate line iref and crosses xrn to the diode ng, so
* the output mirror devices sit 0.11 to 0.18 V above their Vdsat without a bias leg of
* their own. The iref pin then sits at 0.74 V at tt.
xrn iref ng vss rppd w=0.5u l=12u                          ; 6.2 kohm
xmn0 ng ng vss vss sg13_lv_nmos w=8u l=1u ng=2
xmn1 nn1 ng vss vss sg13_lv_nmos w=8.12u l=1u ng=2         ; 48.7 uA at tt, trimmed for M1 and M2
xmnc1 pg iref nn1 vss sg13_lv_nmos w=20u l=0.3u ng=4
xmn3 vcp ng vss vss sg13_lv_nmos w=1.6u l=1u ng=1          ; 8.9 uA

* PMOS CASCODE BIAS
* vcp sits one cascode Vsg below the drop across xrp, and that drop is the Vsd of every
* PMOS mirror device (0.28 V at tt). It is sized between the mirror devices at ss_hot
* (0.067 V above Vdsat) and the master cascode xmpc0 at tt (0.062 V).
xrp vdd npb vss rppd w=0.5u l=62u
xmpb vcp vcp npb vdd sg13_lv_pmos w=32u l=0.3u ng=4

* PMOS MIRRORS
* One finger of 4 um carries 2.4 uA. The cascodes are twice as wide as their mirror
* devices and run at the density of xmpb.
xmp0 np0 pg vdd vdd sg13_lv_pmos w=80u l=1u ng=20
xmpc0 pg vcp np0 vdd sg13_lv_pmos w=160u l=0.3u ng=20
xmp1 np1 pg vdd vdd sg13_lv_pmos w=72.8u l=1u ng=18       ; 44.3 uA, 1.35 mA in M1
xmpc1 nb1 vcp np1 vdd sg13_lv_pmos w=145.6u l=0.3u ng=18
xmp4 np4 pg vdd vdd sg13_lv_pmos w=40u l=1u ng=10         ; 24.3 uA, 2.25 mA in M2 low-power
xmpc4 nb2 vcp np4 vdd sg13_lv_pmos w=80u l=0.3u ng=10
xmp5 np5 pg vdd vdd sg13_lv_pmos w=82.6u l=1u ng=20       ; 50.2 uA more, 6.0 mA in M2 high
xmpc5 nb2 ncg np5 vdd sg13_lv_pmos w=165.2u l=0.3u ng=20
xmp7 nx pg vdd vdd sg13_lv_pmos w=16u l=1u ng=4           ; 10 uA, vbc loop
* nbs sits 0.32 V below vdd at ss_cold and 0.36 V at ss_hot, where a cascode leg would
* need about 0.41 V (Vdsat 0.17 V and 0.14 V, and 0.05 V each), so the sink leg keeps
* a simple mirror.
xmp2 nbs pg vdd vdd sg13_lv_pmos w=88u l=1u ng=22         ; 55.2 uA, 3.04 mA a sink

* MODE SWITCHES
* The high-mode leg is switched at its cascode gate, so no switch sits in series with
* the leg. In low-power mode xmq2d is also cut off and leaves the narrow xmq2c, whose
* higher Vgs keeps it 0.057 V above Vdsat at M2's low current (tt).
xmsa ncg modebuf vcp vss sg13_lv_nmos w=1u l=0.13u
xmsb ncg modebuf vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsc ncd modeb nbc vdd sg13_lv_pmos w=1u l=0.13u
xmsd ncd modeb vss vss sg13_lv_nmos w=1u l=0.13u

* REPLICAS
* Each replica is one finger of its device under a cascode at the density of M1c or
* M2c with its gate on vbc, so the replica's drain sits at s1 or s2. M1's carries 30
* times the DC resistance of Ls in its source, so that it sees M1's body effect.
xmq1c nb1 vbc nq1 vss sg13_lv_nmos w=3.33u l=0.13u ng=1
xmq1 nq1 nb1 sq1 vss sg13_lv_nmos w=5u l=0.13u ng=1       ; 1 of 30 fingers
xrq1 sq1 vss vss rppd w=2u l=3.8u                          ; 528 ohm, 30 x 17.6 ohm
xmq2c nb2 vbc nq2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xmq2d nb2 ncd nq2 vss sg13_lv_nmos w=4.025u l=0.13u ng=1
xmq2 nq2 nb2 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1     ; 1 of 80 fingers
xmqs nbs nbs vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1     ; one sink finger at 1.3 um

* VBC
* vbc is the Vgs of xmr, a copy of M2c at its density, above nr, and the loop holds nr
* at V(nbs) less the Vgs of xmg at 10 uA. xmg's width sets the offset. At 3.2 um it
* gives vbc = 0.869 V at tt and leaves M1 and M2 0.085 to 0.127 V above Vdsat at the
* four corners. xmh is a pass device and may leave saturation at 1.08 V, since the loop
* sets its gate, so no PMOS source works near vdd.
xmr nbc nbc nr vss sg13_lv_nmos w=2.75u l=0.13u ng=1      ; 55 uA
xmk nr nb1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xmg nx nbs nr vss sg13_lv_nmos w=2.0u l=0.3u ng=1
xmh nbc nx vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

* GATE LINE FILTERS
* One unit is 50 kohm and 5 pF. vb1, vbc and vbs get four units of R, for a tau of 1.4 to
* 2 us with the core's decoupling. vb2 gets one unit, because Cc hangs on it through Rb2
* and sets its tau near 0.8 us.
xrf1 nb1 vb1 vss rppd w=0.5u l=384u
xcf1 vb1 vss cap_cmim w=58u l=58u
xrf2 nb2 vb2 vss rppd w=0.5u l=96u
xcf2 vb2 vss cap_cmim w=58u l=58u
xrfc nbc vbc vss rppd w=0.5u l=384u
xcfc vbc vss cap_cmim w=58u l=58u
xrfs nbs vbs vss rppd w=0.5u l=384u
xcfs vbs vss cap_cmim w=58u l=58u

* MODE INPUT
* A floating pin is pulled low, to the low-power mode. The pull-down takes 9 uA from a
* pin held high.
xmpd mode vdd vss vss sg13_lv_nmos w=0.3u l=5u
xmia modeb mode vss vss sg13_lv_nmos w=1u l=0.13u
xmib modeb mode vdd vdd sg13_lv_pmos w=2u l=0.13u
xmic modebuf modeb vss vss sg13_lv_nmos w=1u l=0.13u
xmid modebuf modeb vdd vdd sg13_lv_pmos w=2u l=0.13u

* MSW DELAY
* Entering low-power mode, nd rises through 16 units of R on 2 of C (8 us), so Msw opens
* about 5 vb2 taus after the current starts to fall. Entering high mode, xmdd empties
* the capacitor within about 10 ns.
xrda modeb ndr vss rppd w=0.5u l=768u
xrdb ndr nd vss rppd w=0.5u l=768u
xcd1 nd vss cap_cmim w=58u l=58u
xcd2 nd vss cap_cmim w=58u l=58u
xmdd nd modebuf vss vss sg13_lv_nmos w=2u l=0.13u
* Long channels limit the crowbar current while nd passes the threshold slowly.
xmie ndb nd vss vss sg13_lv_nmos w=0.5u l=1u
xmif ndb nd vdd vdd sg13_lv_pmos w=1u l=1u
xmig r2hp_b ndb vss vss sg13_lv_nmos w=2u l=0.13u
xmih r2hp_b ndb vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends lna_bias
