Design review
=============

The plan was reviewed before design work for faults that show in a worked case, and a
second reading of the plan and the specification added three more (DR-13 to DR-15). The
table keeps each finding, its severity, what the design does about it, and the test or
run that covers it. Unless a line says otherwise, every figure comes from one whole run
of ``signoff run signoff/lna.toml`` on the schematic view (kit devices with junction
areas, estimated wire loads, Ls as a lumped L with Q = 10). Nothing here has been run on
an extracted layout, because the core is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - An M2 wide enough for 80 mS loads g2 so much that a Cc of 5 Cgs2 gives
       k = v(g2)/v(rfin) of only 0.74 to 0.83, and the balance
       (gm1 R1 = gm2 R2) is off by up to a quarter.
     - serious
     - Cc is 9.6 pF of cap_cmim, so k = 0.93 at 2 GHz. The balance is written
       (gm1 + gmb1) R1 = k gm2 R2 and R2 was set by the least M1 share.
     - ac_hp at tt: k = 0.930, vd1 14.2 dB, vd2 14.8 dB. noise_hp: M1 share 0.07 % at
       tt, 0.33 % at worst (ss_hot). gain_hp at ss_hot: 15.8 dB.
   * - DR-2
     - With k near 0.9, Cin is about 1 pF and the -10 dB stretch over 0.6 to 3 GHz is
       at risk.
     - minor
     - Ls is 14 nH. M2 stays at 400 um, because 600 um left only 0.2 dB on the -8 dB
       rows at tt (see the design notes).
     - sp_hp and sp_lp: -11.9 and -11.6 dB at tt, -11.7 and -11.5 dB at ss_hot. The
       stretch rows are met at tt by a narrow margin (-10.3 and -10.2 dB).
   * - DR-3
     - Low-power noise at ss_hot, with devices at 358 K against a 290 K source, could
       exceed 5.5 dB.
     - serious
     - M2 keeps 2.0 mA in low-power mode. ac_lp at tt prints gm2 = 31.5 mS and
       R2 = 206 ohm.
     - noise_lp at ss_hot, recorded in doc/runs/noise_lp_ss_hot.txt: 4.24 dB, M1 share
       3.2 %.
   * - DR-4
     - In low-power mode R2 rises while vd2 keeps the capacitance of the high mode, so
       the vd2 pole falls and M1's noise is no longer cancelled at 2 GHz.
     - serious
     - No switched capacitor has been added. The measured remainder is small, so the
       drain time constants are left unequal in this mode for now.
     - ac_lp at tt: vd1 14.2 dB, vd2 12.2 dB at 2 GHz, gain 17.0 dB at 2 GHz and
       16.0 dB at 2.7 GHz. noise_lp: M1 share 2.6 % at tt, 3.2 % at ss_hot.
   * - DR-5
     - A follower fed at DC from vd1 leaves its sink without headroom, and a bleeder
       adds uncancelled noise.
     - serious
     - Follower gates are AC-coupled through 1.5 pF. Their bias resistors (20 kohm)
       go to vdd, not to a vbf line, because a line referenced to vss cannot reach the
       level that the sinks need (see the design notes). No bleeder.
     - ac_hp: sink Vds - Vdsat 0.30 V at tt, 0.15 V at ss_cold (own rows
       sink_headroom_p and sink_headroom_n, at least 0.05 V at every corner).
   * - DR-6
     - A mixer load with both gates at vdd halves the follower gain and fails gain_hp
       at ss_hot.
     - serious
     - The bench load has one switch on and one off, as a 50 % LO leaves it, each on
       4 pF. The gain budget aims for 17 dB at tt.
     - ac_hp at tt: v(outp)/v(vd1) = 0.77 and gain 17.8 dB. gain_hp at ss_hot: 15.8 dB.
   * - DR-7
     - Followers, sinks and mixer switches add about 0.15 to F - 1, three times the
       plan's budget.
     - minor
     - Sinks run at gm/Id 7.5 (ac_hp at tt), where the plan asked for about 5. The
       drain gain is 14 dB.
     - noise_hp at tt: followers 3.8 %, sinks 3.3 % of the output noise, NF 2.35 dB.
       ss_hot: NF 3.14 dB.
   * - DR-8
     - An ngspice port holds its 50 ohm to ground in the operating point, so the
       stability bench draws milliamps from the outputs.
     - serious
     - Every port of stab_hp and stab_lp sits behind 1 nF.
     - stab_hp and stab_lp at tt print 2.9987 mA per follower, as ac_hp does.
   * - DR-9
     - A .sp deck with one port does not run.
     - minor
     - sp_hp and sp_lp use the input and both DC-blocked outputs as three ports.
     - sp_hp and sp_lp run at every corner.
   * - DR-10
     - The model referred to the source instead of the pin, and with the source's noise
       in n, misses model_gain.
     - serious
     - To be answered by the model, which is not built yet.
     - Covered by the model later. The row model_gain is pending.
   * - DR-11
     - A clocked mode sequencer starts every operating point in reset, never lets the
       supply current settle and can stop half-switched.
     - serious
     - No clock and no registers. The mode pin switches M2's current at once and opens
       Msw through an asymmetric RC delay of the same rppd and cap_cmim as the vb2
       filter. It closes Msw within about 10 ns. A weak pull-down makes an open pin
       the low-power mode.
     - mode_change at tt: Msw opens 4.4 us after the pin falls, vb2 has settled within
       5 % after 2.4 us (own row msw_late, least margin 1.5 us at ff_cold). Least vd2
       during both changes 0.50 V at ss_cold (own row vd2_mode_change). bad_inputs: an
       open pin gives 1.96 mA in M2 at tt (own row mode_open_lp).
   * - DR-12
     - func at a 10 ps step needs millions of points.
     - minor
     - tmax of 1 ns, amplitude over the last 20 periods.
     - signoff sim, wall time on this machine: func 15.7 s at tt and 12.5 s at ss_cold,
       startup 5.6 s at tt and 4.1 s at ss_cold. The whole signoff run took 28 s.
   * - DR-13
     - Every bench drove rfin from a DC-coupled port, so part of M1's current left
       through the port. With a DC short at the input M1's current rises about
       0.4 mA and the stack loses saturation at ss_cold, while every row still passes.
     - serious
     - The bench port has 1 nF in series, M1's bias replica carries 30 times the DC
       resistance of Ls in its source, so all of M1's current is set for Ls alone, and
       the README states that rfin needs an external DC block.
     - ac_hp: M1 Vds - Vdsat 0.145 V at tt and 0.097 V at ss_hot, M1c 0.30 V at tt and
       0.25 V at ss_cold (own rows m1_headroom and m1c_headroom).
   * - DR-14
     - The model's low-power mode has no source for its parameters and is never
       compared with the transistors, so a model that keeps the high-mode drain poles
       reads about 1.5 dB high in that mode.
     - serious
     - The model is not built. Its rule is kept in signoff/pending (model_low_power):
       every parameter per mode from block benches run in that mode, and a row on the
       low-power gain at 2 GHz within 1 dB. ac_lp now exists as the low-power block
       bench for gain and drain poles.
     - Not built yet.
   * - DR-15
     - No line from lna_bias can bias the follower sinks. vbf would put the outputs
       below the sinks' Vdsat, and vb2 drops in low-power mode.
     - serious
     - A port vbs on both blocks, from its own replica diode of one sink finger,
       filtered, referenced to vss and independent of the mode.
     - ac_hp and ac_lp at tt: 2.9987 mA per follower in both modes. Sink headroom rows
       as for DR-5.
