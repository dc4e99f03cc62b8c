Design notes
============

Each failure that we met while building the first circuit, with its cause and its fix.
Figures are from ``signoff sim`` runs of single benches on the schematic view unless a
note says otherwise.

Input match with a wide M2
--------------------------

With M2 at 600 um (same current as now), sp_hp at tt gave S11 of -8.2 dB over 0.7 to
2.7 GHz and -7.4 dB over 0.6 to 3 GHz. The cause is Cin: k (Cgs2 + 2 Cgd2) dominates the
capacitance on rfin, and the low-Q match only holds -8 dB while Cin stays below about
1.4 pF. M2 went back to 400 um (80 fingers), which gives -11.9 dB and a noise figure
of 2.35 dB against 2.30 dB at 600 um.

Follower gate bias above the supply
-----------------------------------

The plan biased the AC-coupled follower gates from a line vbf referenced to vss. With
the gates at vdd, ac_hp at tt puts the outputs at 0.53 V, a follower Vgs of 0.67 V, and
the sinks have 0.30 V above Vdsat. Every volt that a gate line sits below vdd comes off
that headroom. At ss_cold (1.08 V) the sinks have 0.15 V, so a line would have to sit
within 0.1 V of vdd to keep the 0.05 V of the headroom rows, and a mirror line from vss
gains nothing there over vdd itself. The gate resistors (20 kohm of rppd) now go to vdd,
and the port vbf is gone from both blocks. Ripple on vdd then reaches both follower
gates equally, so it stays common mode, and the ripple row is met with 9.7 dB to spare
in the whole run.

Noise temperature of the source resistor
----------------------------------------

ngspice 45 reads a resistor's instance temperature wrongly in .noise: ``temp=16.85``
gave a noise temperature of 317 K instead of 290 K. The source resistor therefore stays
at the circuit's temperature, and the noise benches replace its output share by
4 k 290 K Rs times the squared gain. The same benches subtract the resistor's own
reported share, so the figure follows the definition at every corner.

Comparisons in ngspice control blocks
-------------------------------------

``<`` and ``>`` in a control block are taken as redirection. A line such as
``let x = v(a) < 0.5`` defines nothing and reports no error, so a following ``print x``
prints nothing. The benches use ``lt`` and ``gt``.

Operating point after a supply ramp
-----------------------------------

The first bad_inputs bench ran ``op`` after its transient and read M2's current as zero
with the mode pin open. The operating point takes the pwl sources at t = 0, where vdd is
0 V. The bench now averages the device current over the last 5 us of the transient.

Operating point at -40 C
------------------------

In the first whole signoff run, five benches reached their operating point at ss_cold
only through ngspice's transient fallback. The capacitor on the open switch of each mixer load had no DC path, and at
-40 C its leakage is too small for Newton to settle the node. 10 Mohm from that capacitor
to the output holds it at the level that a running LO gives, and the fallback no longer
occurs.

Bias mirrors
------------

The reference enters the NMOS cascode gate line and crosses 6.2 kohm of rppd to the
diode, which sets the NMOS output mirrors 0.11 to 0.18 V above Vdsat without a bias leg.
The PMOS side is a low-voltage cascode mirror whose cascode line comes from a diode
under 31 kohm of rppd. That drop is the Vsd of every PMOS mirror device (0.28 V at tt),
and it is set between two limits: the mirror devices at ss_hot (0.067 V above Vdsat)
and the master cascode at tt (0.062 V). The figures below are from ``signoff sim`` of
ac_hp and bias on the schematic, except the bcs and wcs currents and the replica
cascode before the split, which came from an operating-point deck run by hand and not
kept in the project.

- Replicas. M1's and M2's replicas are one finger under a cascode with its gate on vbc
  and at the density of M1c or M2c, so the replica's drain sits at s1 or s2 and the
  mirror ratio does not depend on vbc to first order. M1 takes 1.35 mA at tt, 1.32 mA
  at ss_cold, 1.30 mA at ss_hot and 1.31 mA at ff_cold, and moves -0.9 % to +0.8 %
  over 1.08 to 1.32 V at the four corners (+12.6 % with the simple mirrors).
- M1's replica still carries 30 times the DC resistance of Ls as rppd. At tt M1 takes
  1.311 mA with bcs and 1.394 mA with wcs passives, and at ff, 1.08 V, 85 C 1.360 and
  1.439 mA. We keep it, because without it M1 would lose Ls's 24 mV of Vgs in a way that
  changes with gm/Id.
- M2 in low-power mode. With the full cascode replica, the replica cascode was 0.003 V
  below Vdsat at M2's low current (tt). The cascode is split in two and the wide part
  is cut off in low-power mode, which leaves 0.057 V. M2 then takes 2.25 mA at tt.
- Sink leg. nbs sits 0.32 V below vdd at ss_cold and 0.36 V at ss_hot, while a cascode
  leg needs about 0.41 V there, so the sink leg keeps a simple mirror. The sinks move
  -6 % to +5 % over the supply range at tt.
- vbc. A PMOS source into a diode stack would sit within 0.16 V of vdd at ss_cold. vbc
  is instead the Vgs of a copy of M2c above a node that a loop holds at V(nbs) less the
  Vgs of a small NMOS, and a PMOS pass device closes the loop. Its gate is set by the
  loop, so it may leave saturation at 1.08 V. The NMOS width sets the offset. At 3.2 um
  vbc is 0.869 V at tt (0.911 V before), and M1 and M2 stay 0.085 to 0.127 V above
  Vdsat at the four corners. The two headrooms stay within 0.011 V of each other at
  every corner, because s1 and s2 both follow the replica node.

Msw opened too early
--------------------

With eight units of rppd (400 kohm) on 10 pF the delay node crossed the inverter
threshold 2.2 us after the mode pin fell, while vb2 needed 2.4 us to settle within 5 %
of its low-power level. Cc hangs on vb2 through Rb2, so its tau is 0.8 us rather than
the 0.25 us of the filter alone. The delay resistor is now 16 units, Msw opens after
4.4 us, and the own row msw_late holds the margin at every corner (least 1.5 us, at
ff_cold).

Intercept at two levels
-----------------------

At tt the IM3 slope between -30 and -25 dBm per tone is 3.5 dB/dB rather than 3, so the
intercept depends on the level: -0.9 dBm from the lower level, -2.2 dBm from the upper.
The cancellation removes much of the third-order term, so higher orders show early. The
row is judged at the lower level, which is the weakly nonlinear one, and iip3.tcl refuses
a slope outside 2 to 4.
