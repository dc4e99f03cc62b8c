.subckt lna_bias iref mode vb1 vb2 vbc vbs r2hp_b vdd vss

* REFERENCE MIRRORS
* Long channels for output resistance and matching. Cascodes do not fit, because the vbc
* leg sits within 0.15 V of vdd at ss_cold (1.08 V). Currents are the nominal ratios to
* the 50 uA reference.
xmr0 iref iref vss vss sg13_lv_nmos w=10u l=1u ng=2
xmr1 pd iref vss vss sg13_lv_nmos w=10u l=1u ng=2
xmp0 pd pd vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmp1 nb1 pd vdd vdd sg13_lv_pmos w=38u l=1u ng=8          ; 47 uA, trimmed for 1.35 mA in M1
xmp2 nbs pd vdd vdd sg13_lv_pmos w=40u l=1u ng=8          ; 50 uA, I(sink) / 60
xmp3 nbc pd vdd vdd sg13_lv_pmos w=20u l=1u ng=4          ; 25 uA
xmp4 nb2 pd vdd vdd sg13_lv_pmos w=20u l=1u ng=4          ; 25 uA, low-power M2 current
xmp5 nsw pd vdd vdd sg13_lv_pmos w=48u l=1u ng=8          ; 60 uA more in high mode
xmp5s nb2 modeb nsw vdd sg13_lv_pmos w=2u l=0.13u

* REPLICAS
* M1's and M2's replicas are one finger of their device. M1's carries 30 times the DC
* resistance of Ls in its source, so that it sees M1's body effect.
xmq1 nb1 nb1 sq1 vss sg13_lv_nmos w=5u l=0.13u ng=1
xrq1 sq1 vss vss rppd w=2u l=3.8u                          ; 528 ohm, 30 x 17.6 ohm
xmq2 nb2 nb2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1       ; 1 of 80 fingers
xmqs nbs nbs vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1     ; trimmed to 3.0 mA a sink
* vbc is a cascode Vgs plus 0.34 V, which leaves M1 and M2 their Vdsat and margin.
xmqc ndc ndc vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; about M1c's current density
xrqc nbc ndc vss rppd w=0.5u l=26u                         ; 13.6 kohm at 25 uA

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
