Design review
=============

The plan was reviewed before design work for faults that show in a worked case, and a
second reading of the plan and the specification added three more (DR-13 to DR-15). The
findings DR-16 to DR-27 come from a review of the first circuit and of the revised plan.
The table keeps each finding, its severity, what the design does about it, and the test
or run that covers it.

The figures of DR-1 to DR-15 come from the whole run of ``signoff run signoff/lna.toml``
on the first circuit's schematic view (estimated wire loads, no layout), except where
DR-4, DR-10, DR-11 and DR-14 point to later rows. DR-10 and DR-14 give the model bench's
figures from ``signoff run signoff/lna.toml --release`` on the extracted core. The
figures of DR-16 to DR-27 come from the whole run of ``signoff run signoff/lna.toml`` in
CI, which simulates lna_core as extracted from its layout (lna_bias and lna_ls as
schematics), from the whole run of ``signoff run signoff/lna_schematic.toml`` (schematic
view at thirteen corners), and from doc/runs/crossings.txt (``make crossings``), as each
line says. Ls is a lumped L with Q = 10 in every view.

DR-28 to DR-37, DR-43 and DR-44 come from a review of the signed-off build. The figures
of DR-32 to DR-36, which concern the real-number model, come from ``signoff sim
signoff/lna.toml model`` at tt and ss_hot on the extracted core and from tests/model.test.
The others come from doc/runs/rc.txt (``make rc``, Magic's extraction with wire and via
resistance beside the capacitance-only view), doc/runs/m1_share.txt (``make m1-share``)
and the CI run of signoff/lna.toml, as each line says.

DR-45 to DR-51 come from a review of the wiring repair, which found where the IP still fell
short for a radio team: the model at large signals, bad input samples, M2's current on the
RC view, current density, antenna rules and stale figures. Their figures come from the CI
run of this revision (``signoff run`` on signoff/lna.toml and signoff/lna_core.toml, with
lna_core extracted from its layout and lna_bias and lna_ls as schematics), from the
recorded runs doc/runs/rc.txt, doc/runs/compress_long.txt and doc/runs/antenna_ratios.txt,
and from the tests, as each line says.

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
     - Answered under DR-26: a switched capacitor on vd1 in low-power mode.
     - See DR-26.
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
     - The model takes x = v(rfin) and has one pole for each drain path, fitted in
       magnitude to the drain and follower transfers of the extracted core. n is the
       added share (F - 1)/F of the output density, from .noise less the source's own
       share. The input network (Rs, Ls with its loss, Rin and Cin) is a separate block,
       lna_input. func was already pin-referred.
     - The model bench at the four corners, from ``signoff run signoff/lna.toml
       --release``: the gain at 2 GHz lies within 0.032 dB of the whole circuit's in the
       high mode (row model_gain) and within 0.027 dB in the low-power mode. The worst
       difference at 0.7, 2 and 2.7 GHz in both modes is 0.119 dB (ss_hot). The model's
       noise figure with lna_input and the source's noise lies 0.04 to 0.07 dB below
       noise_hp's (row model_nf_err_hp).
   * - DR-11
     - A clocked mode sequencer starts every operating point in reset, never lets the
       supply current settle and can stop half-switched.
     - serious
     - No clock and no registers. The mode pin switches M2's current at once and opens
       Msw through an asymmetric RC delay of the same rppd and cap_cmim as the vb2
       filter. It closes Msw within about 10 ns. A weak pull-down makes an open pin
       the low-power mode.
     - mode_change at tt: Msw opens 4.4 us after the pin falls, vb2 has settled within
       5 % after 2.4 us (own row msw_late, least margin 1.5 us at ff_cold). The
       headroom during both changes is held by the rows of DR-20. bad_inputs: an open
       pin gives 1.96 mA in M2 at tt (own row mode_open_lp).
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
     - Every parameter of the model is held per mode, and the model bench runs each
       block in each mode: the low-power mode's drain poles at tt are 1.49 and 1.20 GHz,
       against 2.03 and 3.58 GHz in the high mode. Our own row model_gain_lp holds the
       low-power gain at 2 GHz within 1 dB of the whole circuit's.
     - The model bench at the four corners (``signoff run signoff/lna.toml --release``):
       model_gain_lp from 0.021 dB (ss_cold) to 0.027 dB (ff_cold). The mode pin
       switching both ways is a test of the model (tests/model.test).
   * - DR-15
     - No line from lna_bias can bias the follower sinks. vbf would put the outputs
       below the sinks' Vdsat, and vb2 drops in low-power mode.
     - serious
     - A port vbs on both blocks, from its own replica diode of one sink finger,
       filtered, referenced to vss and independent of the mode.
     - ac_hp and ac_lp at tt: 2.9987 mA per follower in both modes. Sink headroom rows
       as for DR-5.
   * - DR-16
     - M2's cascode leaves saturation at crossings that the specification allows
       (-0.025 V at tt, 1.08 V, 27 C with wcs passives; -0.121 V at ff, 1.08 V, 85 C,
       wcs), because vd2 = vdd - I2 R2 falls with supply and rppd while vbc does not.
     - serious
     - R2 in high mode is lower than the least M1 share asks (R2hp 40 units, R2 83 ohm
       at tt), because that optimum is flat and I2 R2 sets the stack. M2c is 300 um.
       vbc's offset trim shares the stack between M2 and M2c. See the design notes
       (M2's cascode out of saturation at the crossings).
     - lna_schematic.toml, own rows m2_headroom and m2c_headroom at thirteen corners,
       among them every crossing: least M2 0.056 V (tt, 1.08 V, 85 C, wcs), least M2c
       0.063 V (ff, 1.08 V, 85 C, wcs). lna.toml at the locked corners (extracted):
       M2 0.060 V (ss_hot), M2c 0.162 V (ss_cold). doc/runs/crossings.txt: every headroom row met.
   * - DR-17
     - No gate resistance anywhere: the default model has none and capacitance-only
       extraction adds none.
     - serious
     - The kit's RF model (rfmode=1) on M1 and M2, drawn as gate-ring cells (M1 three
       cells of ten fingers, M2 twenty cells of four), one schematic instance per cell.
       The design notes give M2's gate resistance in each view (Gate resistance of M1
       and M2).
     - nf_hp on the schematic (lna_schematic.toml): 2.58 dB at tt, 3.27 dB at ss_hot,
       worst 3.28 dB (ff, 1.08 V, 85 C, bcs). On the extracted core (lna.toml): 2.67 dB at
       tt, 3.40 dB at ss_hot. The aim of 3.3 dB at ss_hot is met on the schematic and
       not on the extracted core, where the wiring capacitance lowers the drain gains.
   * - DR-18
     - Simple mirrors where the specification asks for cascode mirrors; M1's current
       moved +12.6 % over the supply; two PMOS devices of the vbc and high-mode legs left
       saturation at ss_cold.
     - serious
     - Low-voltage cascode mirrors on the PMOS legs and the replicas, a cascode line that
       follows the PMOS devices, and a vbc loop with no PMOS source near vdd. The sink leg
       keeps a simple mirror, which has no room for a cascode at ss_cold. See the design
       notes (Bias mirrors).
     - bias bench, own rows m1_supply_change (at 1.08 and 1.32 V) and bias_headroom:
       M1 moves -0.93 % to +0.83 % over the supply range, least bias headroom 0.056 V
       (ss_hot) (lna.toml).
       The thirteen corners of the schematic configuration: least 0.056 V (ss_hot).
   * - DR-19
     - The extracted core renames its devices, so device probes and per-device noise
       names of the core fail there.
     - serious
     - Inner nets s1, s2, g2, vd1, vd2, gfp, gfn, r2x and nclp are labelled in the core's
       top cell. Every device figure of the core comes from a one-finger probe held at
       the labelled nets' voltages. M1's share is the transfer of a test current from s1
       to rfin times the drain noise of a probe of M1's three cells, stated in the noise
       bench.
     - The whole run of lna.toml in CI: every row prints on the extracted core at every
       corner.
   * - DR-20
     - The mode-change row held vd2 above 0.35 V, which passes with M2c in triode.
     - minor
     - The rows hold M2c's and M2's own headroom during both changes.
     - mode_change, own rows m2c_mode_change (least 0.162 V, ss_cold) and m2_mode_change (least
       0.060 V, ss_hot), extracted.
   * - DR-21
     - The mixer load's on-gate was the LNA's own vdd, so the ripple bench rippled the
       mixer too.
     - minor
     - A bench LO-high source (vlo) at the corner's supply level drives the on-gate.
     - ripple, 10 mismatch samples at four corners: worst -25.4 dB (ss_cold, sample 4, extracted).
   * - DR-22
     - M1's replica carries 30 times Ls's resistance as rppd, which follows the res corner
       while Ls does not.
     - minor
     - Kept and stated: at tt M1 takes 1.313 mA with bcs and 1.394 mA with wcs passives,
       at ff, 1.08 V, 85 C 1.360 and 1.436 mA. Without it M1 would lose Ls's 24 mV of
       Vgs in a way that changes with gm/Id.
     - Design notes (Bias mirrors). These figures come from a scratch operating-point
       deck that is not kept in the project, not from signoff.
   * - DR-23
     - Comments and notes disagreed with the runs.
     - minor
     - The bias was redesigned, and its comments give the figures of its runs. The
       design notes and this table name the run behind each figure.
     - Reading.
   * - DR-24
     - The extracted view gives every finger the RF model's 40-ohm offset, so it reads
       far less gate resistance than the drawn cells.
     - serious
     - Both views are held: the locked rows on the extracted core, and nf_hp and nf_lp at
       the same limits on the schematic view with one instance per drawn cell.
     - lna_schematic.toml: nf_hp worst 3.28 dB, nf_lp worst 4.22 dB (ss_hot). lna.toml:
       nf_hp worst 3.40 dB, nf_lp worst 4.59 dB (ss_hot). Design notes: M2 reads
       2.1 ohm on the schematic, 0.63 ohm extracted, 0.13 ohm of drawn poly.
   * - DR-25
     - At ff, 1.08 V, 85 C with wcs passives vd2 was 145 mV short of what M2 and M2c
       need, and vbc tracking only moves s2.
     - serious
     - Mended: the lower R2 of DR-16 costs 0.04 dB of nf_hp at tt on the extracted core
       against the least-share trim. Routes tried and their costs are in the design
       notes (a wider M2c, a wider M2, a PMOS bleeder).
     - lna_schematic.toml corner ff_hot_lo_wcs: M2 0.058 V, M2c 0.063 V.
       doc/runs/crossings.txt.
   * - DR-26
     - Of DR-4's options, a smaller Msw barely moves the low-power vd2 pole and a smaller
       M2c costs stack headroom.
     - minor
     - Clp (8 by 8 um, about 0.1 pF) switched onto vd1 in low-power mode, with its switch
       between the capacitor and vss. A larger Clp lowers M1's share further but raises
       nf_lp, so the aim of a share below 1 % is not reached (design notes, Low-power
       cancellation).
     - noise_lp, M1 share at tt 6.6 % (extracted), nf_lp at tt 3.73 dB.
   * - DR-27
     - The per-finger extracted core makes the transients about 13 times slower.
     - minor
     - Step limits of 20 to 50 ns, breakpoints only over func's measured window, few
       saved nets. See the design notes (Transient run time on the extracted core).
     - CI wall time in the README.
   * - DR-28
     - Every via stack of the core was one cut and M2's sources returned through a strip
       and Cb1's plate. With wire and via resistance extracted, nf_hp read 3.52 dB at tt
       and 4.37 dB at ss_hot, nf_lp 5.68 dB at ss_hot.
     - serious
     - Via arrays that fill their pads, M1's source feed and M2's return on thick metal
       with arrays, taps on arrays and thick risers, the drain buses doubled on Metal4
       and Metal5 (vd2 on TopMetal1 too) from the cascodes to Cf's taps. The design notes
       give each path from the drawn geometry before and after.
     - doc/runs/rc.txt: every row met on the RC view, nf_hp 2.96 dB at tt and 3.73 dB at
       ss_hot, nf_lp 5.02 dB at ss_hot, 0.154 dB above the capacitance-only nf_hp at tt
       (aim 0.15). Taps 1.2 to 2.0 ohm (budget 2). M1's source path 0.52 ohm and M2's
       0.22 ohm with the cells' own columns, against 0.3 and 0.2 ohm: missed as
       measured, see the design notes.
   * - DR-29
     - M2's current was read from a one-finger probe with its source on node 0, so a
       source return resistance never showed.
     - moderate
     - ac_hp, ac_lp and bias read M2's current from R2's drop: one rppd unit held at the
       voltages of R2lp's and R2hp's units, times their counts. The probe's figure stays
       beside it as m2_probe_ma.
     - doc/runs/rc.txt, ac_hp at tt: 5.83 mA from R2 against 5.89 mA from the probe on
       the RC view, 5.90 mA on both on the capacitance-only view.
   * - DR-30
     - M1's share copied the circuit's noise into the probe through its controlled
       sources (0.84 % where M1's 30 extracted fingers give 0.43 %).
     - moderate
     - M1's share is the sum of M1's own devices' contributions as the view has them
       (scripts/bench/m1_share.tcl finds them in the run's netlist). A probe of M1's schematic
       cells at M1's DC voltages, from independent sources, injects its short-circuit
       noise currents into M1's nodes in a second run and is printed beside it.
     - doc/runs/m1_share.txt: 1.069 % by both methods on the schematic view at tt. On the
       extracted core 0.333 % (fingers) against 0.660 % (probe), which keeps the
       schematic cells' gate resistance. tests/m1_share.test.
   * - DR-31
     - R1's, R2lp's and R2hp's units sat in blocks with centroids at -61, -21 and +41 um.
     - minor
     - The units are spread on a common centroid (all three at 0.000 um, R1's odd unit in
       the middle). The unit counts were swept on the extracted core and kept at 17, 28
       and 40.
     - build/layout/magic.log prints the centroids. Design notes (Balance retrim after the
       common centroid): M1's share 0.434 % before, 0.333 % after at tt.
   * - DR-32
     - The model's noise figure was one draw with about 0.2 dB of spread, so
       model_nf_err_hp and the planted fault's miss of model_nf_hp (at ss_hot alone, by
       0.28 dB) rested on one seed.
     - minor
     - The added density is the noisy model's output less a noiseless copy's over 20 us,
       the source's share comes from the gain of a clean tone, and the bench prints the
       spread as the standard error over 20 groups. The planted fault now narrows M2's
       low-power leg (xmp4 at l = 3.5 um) and is aimed at model_nf_lp.
     - Model bench at tt: nf_hp 2.684 +- 0.027 dB, nf_lp 3.714 +- 0.033 dB (transistors
       2.668 and 3.726 dB). These figures predate the redrawn core. The fault on a patched
       copy of the final core: model_nf_lp 5.87 dB at tt and 7.20 dB at ss_hot against
       5.5 dB, failed in the CI run's fault rerun. tests/model.test model-4.5
       to model-4.7 and model-4.11.
   * - DR-33
     - The low-power a3 is expansive (+1.60 V^-2 at tt, +3.56 V^-2 at ff_cold), and the
       cubic was bounded only for a compressive a3: 10 dB above the pin intercept the
       low-power model gave 34.5 dB of gain and a peak of 161 V.
     - serious
     - The input to the cubic is held at sqrt(1/(3 abs(a3))) for either sign.
     - tests/model.test model-3.7 to model-3.17: both signs in both modes at 1 V, the
       bench's tt parameters 10 dB above the intercept in both modes and with the ff_cold
       a3 (2.2 dB and a 4.0 V peak in the low-power mode), the small-signal gains of the
       bench's run unchanged within 0.002 dB.
   * - DR-34
     - The model's phase led the transistors' by 3 to 17 degrees over the band, and the
       datasheet called it a lag.
     - moderate
     - A delay per mode, fitted to the phase of the paths' sum against the fitted poles,
       delays the model's input. The bench prints the phase error at 2 GHz and the worst
       over the band, and the datasheet gives them.
     - Own rows model_phase_hp and model_phase_lp (at most 5 degrees at 2 GHz, every
       corner). Model bench at tt: 0.02 and 0.05 degrees at 2 GHz, 0.65 and 0.89 degrees
       over the band. tests/model.test model-2.5 to model-2.7, tests/model_fit.test
       model_fit-2.3 to model_fit-2.8.
   * - DR-35
     - lna and lna_input both defaulted to SEED = 1, so placed with defaults their noise
       was correlated (4.38 dB against 2.62 dB with the tt parameters).
     - moderate
     - lna_input defaults to SEED = 2, the seed that the testbench gives it for +seed=1.
     - tests/model.test model-4.8 to model-4.10: the whole output of the chain placed
       with defaults gives the noise figure in both modes (7.0 dB against 3.84 dB with
       one seed), and the defaults equal +seed=1.
   * - DR-36
     - The model changed mode at once, while Msw opens 4.4 us after the pin falls and
       closes within nanoseconds after it rises.
     - minor
     - The bench measures Msw's delays in transients of lna_bias with lna_core from the
       operating point of each mode and carries them in the parameter file
       (entry_delay_s_hp and entry_delay_s_lp). The model takes a new mode after its
       entry delay and loses a shorter pulse of the pin.
     - Model bench at tt: 4.40 us and 10.8 ns (ss_hot 4.51 us and 19.0 ns), which the
       model's own run shows within 0.1 ns, the settling of its drain poles.
       tests/model.test model-7.1 to model-7.12 and model-8.12 to model-8.14.
   * - DR-37
     - ``make main`` failed on a fresh clone because func needs the drawn core.
     - minor
     - main and bench depend on layout.
     - ``make main`` on a fresh clone with an empty HOME, before the final CI run.
   * - DR-43
     - The least real part at the follower gates fell to -0.31 ohm at 32 GHz (extracted,
       tt), above the rows' 10 GHz.
     - moderate
     - 10 ohm of rsil in series with each follower gate. The rows sweep 0.1 to 40 GHz in
       both modes. 20 ohm cost 0.12 dB of nf_hp, 10 ohm 0.06 dB.
     - follower_gate_hp and follower_gate_lp at every corner: at least 0.61 ohm
       (ss_cold, high mode) in the CI run.
   * - DR-44
     - No row or table gave the output balance.
     - minor
     - ac_hp and ac_lp print the worst amplitude and phase balance over 0.7 to 2.7 GHz
       and both at 2 GHz (scripts/bench/balance.tcl). Stretch rows hold the high mode to 1 dB
       and 10 degrees, and the datasheet gives both modes. The aim is missed: the vd1
       pole lies near 2.4 GHz and vd2's near 4.4 GHz, so the ratio slopes by 2.6 dB over
       the band (design notes, Output balance).
     - balance_amp_hp 1.52 dB and balance_phase_hp 16.1 degrees at tt, missed stretch
       rows in the CI run. tests/balance.test.
   * - DR-45
     - The low-power a3 is expansive, so the model's gain rose with level (+0.84 dB at
       0 dBm at tt, where the transistors are 6.3 dB down) and a -3 dBm blocker at
       2.4 GHz raised its gain for a -40 dBm tone by 0.8 dB.
     - serious
     - compress_hp and compress_lp step one 2 GHz tone from -30 to +5 dBm on the
       extracted core. A saturation c / (1 + abs(c / vsat)^(2p))^(1 / (2p)) follows the
       held cubic c, with vsat and p fitted per mode by the model bench to its own run of
       the same deck at the same corner, the pin's compression folded in, and p held at
       2 or more so that the cubic keeps small-signal IM3. The output is bounded at
       (abs(g1) + abs(g2)) vsat. The rows' P1dB is the compression over the first 2 ns at
       each level, the onset of a blocker. Held 50 ns a level the transistors' P1dB is
       higher (design notes, Short and long compression runs), so for a continuous tone
       the model states more compression than the circuit has. A settled
       continuous-wave P1dB is not in the sign-off.
     - Own rows model_p1db_lp and model_loss3_lp at every corner: at most 0.14 dB
       and 0.13 dB (limits 0.5 and 1 dB). model_blocker_lp at tt:
       0.77 dB, with the change of the tone's gain -3.36 dB on the
       model against -2.59 dB on the transistors (model_blocker_sign_lp
       1.30, same sign). doc/runs/compress_long.txt (``make
       compress-long``). tests/compress.test, tests/model.test model-10.1 to model-11.5,
       tests/model_fit.test.
   * - DR-46
     - The high-mode model lost 0.51 dB at the transistors' input P1dB (-8.9 dBm at tt)
       and 1 dB only at about -6.1 dBm, so blocker budgets run on it were 2 to 3 dB
       optimistic.
     - serious
     - As DR-45. The transistors' P1dB is reported per mode (p1db_hp, p1db_lp).
     - Own rows model_p1db_hp and model_loss3_hp at every corner: at most 0.34 dB
       and 0.19 dB. p1db_hp -9.03 dBm at tt, -12.56 dBm at
       worst (ss_cold). model_blocker_hp at tt: 0.33 dB
       (-2.38 dB on the model against -2.05 dB).
   * - DR-47
     - One NaN sample on the model's input left its output at NaN for the rest of the
       run, with no message.
     - moderate
     - lna and lna_input take a sample of x, v_ripple or the source EMF that is not
       finite as 0 before it reaches the delay line or a state, and warn once per
       instance and input.
     - tests/model.test model-12.1 to model-12.15: NaN and both infinities on both
       modules, one warning, every output step finite and the output back on the clean
       run's within 2 ns.
   * - DR-48
     - M2's current from R2's drop read 5.831 mA on the RC view where M2's fingers
       carried 5.765 mA, because the unit probe takes its voltages at the labels.
     - moderate
     - ac_hp, ac_lp, bias and core_currents read M2's current as the sum of its cascode
       fingers' drain currents. scripts/bench/finger_current.tcl finds the fingers by
       their nets in the run's netlist and writes an ngspice script that the deck
       sources after its operating point. R2's drop and the one-finger probe stay beside
       it.
     - doc/runs/rc.txt at tt: 5.765 mA from the 60 fingers on the RC view against
       5.824 mA from R2's drop and 5.891 mA from the probe, 5.895 mA on all three on the
       capacitance-only view. tests/finger_current.test, with 1 mA through two fingers
       written each way round in ngspice.
   * - DR-49
     - Current density was checked nowhere. At ff_cold vd2's 1.2 um Metal3 bus carried
       2.955 mA left of M2c's first strap (1.23 of its limit) and r2x's 2.403 mA (1.00).
     - serious
     - layout/lna_core.tcl lists every DC path with its width or via area and its share
       of the branch currents, and ``make layout`` counts the cuts in the GDS. The
       core_currents bench prints the branch currents of one operating point and
       scripts/bench/current_density.tcl holds each path to the SG13G2 Process
       Specification (section 2.15). r2x's bus is 2 um wide along its length and vd2's
       left of M2c's straps. gain_hp lost 0.032 dB at ss_hot.
     - Own row current_density in signoff/lna_core.toml: 0 of 348 paths over
       at ff_cold, the worst at 0.906 of its limit. The table is in the design
       notes (Current density of the drawn core). tests/current_density.test.
   * - DR-50
     - Antenna rules were checked nowhere, and M1's gates reached a cumulative ratio of
       175 to 190 against 200.
     - moderate
     - scripts/bench/rule_decks.tcl runs the kit's antenna deck on the drawn cell beside
       the own decks, and ``make antenna-ratios`` records every gate net's ratio per
       metal.
     - Own row antenna: 0 violations in the CI run. doc/runs/antenna_ratios.txt:
       the worst ratio is 185.15 on vb1 (M1's gates) at TopMetal1 and TopMetal2 against
       200, and 131.6 on g2 at Metal5. tests/rule_decks.test holds a layout with one
       violation.
   * - DR-51
     - Stale figures in the datasheet's model table, the design notes (a3, vd1 to vd2)
       and the about text of m1_share_hp_mismatch.
     - minor
     - The figures follow this revision's CI run, and the about text names the method
       in use.
     - doc/datasheet_tables.rst from ``make datasheet`` on the CI run, the datasheet's
       model table and the README's results from the same run.
   * - DR-52
     - The start-up figure did not name its 1 us VDD ramp, and the no-reference figure
       left out the mode pin's 9 uA pull-down.
     - minor
     - The datasheet, the README and both about texts now name them.
     - Documents only, no run.
