Design notes
============

Each failure that we met while building the first circuit, with its cause and its fix.
Figures are from ``signoff sim`` runs of single benches on the schematic view unless a
note says otherwise. The bias mirror figures came from an operating-point deck run by
hand at tt and ss_cold while the mirrors were sized, which is not kept in the project.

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

- Sink replica. One sink finger at 1.0 um width gave 3.8 mA per sink instead of 3.0 mA,
  because the narrow device needs a higher Vgs at the same current density. The replica
  is trimmed to 1.3 um.
- PMOS headroom. The vbc leg sits within 0.3 V of vdd. At 20 um per 50 uA its PMOS had
  only 0.07 V above Vdsat at tt, so every mirror PMOS width was doubled, which gives
  0.10 V at tt. At ss_cold (vbc 0.95 V on 1.08 V) the leg is still 0.03 V short of
  saturation and vbc droops a little. The cascode headroom rows hold there (M1c 0.25 V,
  M2c 0.08 V above Vdsat).
- M2's ratio. M2's replica diode sits at Vds = 0.57 V while M2 sees about 0.27 V, so
  the mirror gives about 70 instead of 80 times its input in the high mode. The
  high-mode leg is sized from the simulated current (60 uA) rather than from the ratio.
- Cascode mirrors do not fit. The vbc leg sits within 0.15 V of vdd at ss_cold, so the
  mirrors are simple ones with 1 um channels. vdd ripple that they pass is filtered by
  the gate line filters (tau 0.8 to 2 us).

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
