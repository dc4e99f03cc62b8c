.subckt lna_bias iref mode vb1 vb2 vbc vbs r2hp_b vdd vss

* NMOS REFERENCE
* The reference enters the cascode gate line iref and crosses xrn to the diode ng, so
* the output mirror devices sit above their Vdsat without a bias leg of their own. xrn
* is split between xmn1 and xmnc1, whose drain sits one xrg drop below pg. They keep
* 0.056 V (xmn1, ss_hot) and 0.059 V (xmnc1, tt at 1.08 V, 85 C, wcs). The iref pin sits
* at 0.69 V at tt.
xrn iref ng vss rppd w=0.5u l=10u                          ; 5.2 kohm
xmn0 ng ng vss vss sg13_lv_nmos w=8u l=1u ng=2
xmn1 nn1 ng vss vss sg13_lv_nmos w=8.93u l=1u ng=2         ; 53.4 uA at tt, trimmed for the sinks
xmnc1 pd iref nn1 vss sg13_lv_nmos w=20u l=0.3u ng=4
xmn3 vcp ng vss vss sg13_lv_nmos w=1.6u l=1u ng=1          ; 9.0 uA

* PMOS CASCODE BIAS
* vcp sits one cascode Vsg below the drop across xrp and xmpr, and that drop is the Vsd
* of every PMOS mirror device (0.245 V at tt). xmpr is a mirror device in triode with its
* gate on vcp, so its part of the drop follows the mirrors' Vdsat, while xrp's part
* follows the res corner as the old resistor line did. The sink leg's simple mirror then
* stays within 0.6 % of its old current. The drop runs from 0.213 V (ss_cold) to 0.283 V
* (ff at 1.08 V, 85 C, wcs).
xrp vdd npr vss rppd w=0.5u l=35u                          ; 18 kohm, 0.16 V at tt
xmpr npb vcp npr vdd sg13_lv_pmos w=14u l=1u ng=4
xmpb vcp vcp npb vdd sg13_lv_pmos w=32u l=0.3u ng=4

* PMOS MIRRORS
* One finger of 4 um carries 2.4 uA. The cascodes are twice as wide as their mirror
* devices and run at the density of xmpb.
* The master cascode's drain sits below pg by the drop of xmpg's current across xrg
* (0.089 V at tt), which xmpc0 needs when hot, where the PMOS Vsg falls. It keeps
* 0.057 V at ff, 1.08 V, 85 C, wcs, where the drop is 0.101 V.
xmp0 np0 pg vdd vdd sg13_lv_pmos w=80u l=1u ng=20
xmpc0 pd vcp np0 vdd sg13_lv_pmos w=160u l=0.3u ng=20
xmpg pg pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2            ; 5.0 uA
xrg pg pd vss rppd w=0.5u l=35u                            ; 18 kohm
xmp1 np1 pg vdd vdd sg13_lv_pmos w=77.66u l=1u ng=20      ; 47.1 uA, 1.35 mA in M1
xmpc1 nx1 vcp np1 vdd sg13_lv_pmos w=155.32u l=0.3u ng=20
xmp4 np4 pg vdd vdd sg13_lv_pmos w=49.25u l=1u ng=12      ; 29.8 uA, 2.21 mA in M2 low-power
xmpc4 nx2 vcp np4 vdd sg13_lv_pmos w=98.5u l=0.3u ng=12
xmp5 np5 pg vdd vdd sg13_lv_pmos w=78.8u l=1u ng=20       ; 47.7 uA more, 5.89 mA in M2 high
xmpc5 nx2 ncg np5 vdd sg13_lv_pmos w=157.6u l=0.3u ng=20
xmp7 nx pg vdd vdd sg13_lv_pmos w=16u l=1u ng=4           ; 10 uA, vbc loop
xmp8 nt pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1            ; 2.6 uA, replica shifts
* nbs sits 0.32 V below vdd at ss_cold and 0.37 V at ss_hot, where a cascode leg would
* need about 0.41 V (Vdsat 0.17 V and 0.14 V, and 0.05 V each), so the sink leg keeps
* a simple mirror.
xmp2 nbs pg vdd vdd sg13_lv_pmos w=88u l=1u ng=22         ; 55.2 uA, 3.04 mA a sink

* MODE SWITCHES
* The high-mode leg is switched at its cascode gate, so no switch sits in series with
* the leg. In low-power mode xmq2d is also cut off and leaves the narrow xmq2c, whose
* higher Vgs keeps nq2 low at M2's low current.
xmsa ncg modebuf vcp vss sg13_lv_nmos w=1u l=0.13u
xmsb ncg modebuf vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsc ncd modeb nbc vdd sg13_lv_pmos w=1u l=0.13u
xmsd ncd modeb vss vss sg13_lv_nmos w=1u l=0.13u

* REPLICAS
* Each replica is one finger of its device under a cascode with its gate on vbc, so
* the replica's drain follows s1 or s2. At tt in high mode it sits 18 mV below s1 and
* 15 mV above s2, and in low-power mode 83 mV below s2. M1's cascode runs at M1c's
* density. M2's pair runs at 13 uA/um, two thirds of M2c's since M2c went to 300 um,
* and the legs were trimmed with it in place. M1's replica carries 30 times the DC
* resistance of Ls in its source, so that it sees M1's body effect.
* The replica cascode's drain can't be the replica's gate. When hot, M1's and M2's Vgs
* fall while s1 and s2 stay, and the cascodes were left 0.007 V (M1) and -0.054 V (M2
* in low-power mode) above Vdsat at ff, 1.08 V, 85 C. The drain is lifted
* instead by a sink's current in xrt1 or xrt2, which the PMOS leg also supplies, so the
* legs are trimmed for what is left. xmt3 doubles M2's lift in low-power mode.
xmq1c nx1 vbc nq1 vss sg13_lv_nmos w=3.33u l=0.13u ng=1
xrt1 nx1 nb1 vss rppd w=0.5u l=46u                         ; 24 kohm, 0.061 V at tt
xmq1 nq1 nb1 sq1 vss sg13_lv_nmos w=5u l=0.13u ng=1       ; 1 of 30 fingers
xrq1 sq1 vss vss rppd w=2u l=3.8u                          ; 528 ohm, 30 x 17.6 ohm
xmq2c nx2 vbc nq2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xmq2d nx2 ncd nq2 vss sg13_lv_nmos w=4.025u l=0.13u ng=1
xrt2 nx2 nb2 vss rppd w=0.5u l=48u                         ; 25 kohm, 0.064 V high, 0.125 V low-power
xmq2 nq2 nb2 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1     ; 1 of 80 fingers
xmqs nbs nbs vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1     ; one sink finger at 1.3 um

* SHIFT SINKS
* The sinks copy a PMOS finger through a diode of their own size, so each takes a fixed
* share of its leg. Sinks of 0.3 um width mirrored from ng moved by -28 to +23 % over the
* corners.
xmt0 nt nt vss vss sg13_lv_nmos w=1u l=4u ng=1
xmt1 nb1 nt vss vss sg13_lv_nmos w=1u l=4u ng=1
xmt2 nb2 nt vss vss sg13_lv_nmos w=1u l=4u ng=1
xmt3 nb2 nt nte vss sg13_lv_nmos w=1u l=4u ng=1
xmte nte modeb vss vss sg13_lv_nmos w=1u l=0.13u

* VBC
* vbc is the Vgs of xmr, a copy of M2c at its density, above nr, and the loop holds nr
* at V(nbs) less the Vgs of xmg at 10 uA. xmg's width sets the offset. At 2.0 um it
* gives vbc = 0.865 V at tt and leaves M1 and M2 0.060 to 0.125 V above Vdsat at the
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
