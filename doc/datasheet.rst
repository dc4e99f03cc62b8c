hagband-nclna datasheet
=======================

hagband-nclna is a wideband noise-cancelling low-noise amplifier on IHP SG13G2 for 0.7 to
2.7 GHz. It takes a single-ended 50-ohm input and drives a differential output into a
mixer from a 1.2 V supply. A common-gate stage sets the input match, and a common-source
stage senses the same input, so that the common-gate device's noise cancels at the
differential output while the signal adds. A mode pin selects the high mode, with full
noise cancellation, or the low-power mode, in which the auxiliary branch runs at a lower
current and the input match is kept.

Ports
-----

========== ========= ===========================================================
Port       Direction Function
========== ========= ===========================================================
rfin       input     RF input, 50 ohm. It must be DC-blocked outside the IP.
outp, outn output    Differential output from source followers, 0.53 V DC
mode       input     Selects the high mode at vdd, the low-power mode at vss or
                     open
iref       input     50 uA reference current, sunk into the bias at 0.69 V
vdd        supply    Supply
vss        supply    Ground
========== ========= ===========================================================

The DC levels of outp and iref are those of the ac_hp bench at tt in
``signoff run signoff/lna.toml`` (extracted core).

Operating conditions
--------------------

================================ ========================================
Condition                        Range
================================ ========================================
Supply vdd                       1.08 to 1.32 V
Temperature                      -40 to 85 C
Reference current into iref      50 uA
mode, high mode                  driven to vdd
mode, low-power mode             driven to vss, or left open
Source and load                  50-ohm source behind a DC block, mixer
                                 switches on outp and outn
================================ ========================================

The corners of the runs below span the supply and temperature ranges. The mode input is a CMOS
inverter on vdd, so it must be driven from the same supply domain.

Application notes
-----------------

DC block on rfin
~~~~~~~~~~~~~~~~

rfin sits at vss through the source inductor Ls, which carries all of the common-gate
device's bias current to vss. A source or filter with a DC path to ground (a balun, a
shunt inductor) would take part of that current and move the bias, and with it the
input match. A series capacitor must therefore be placed between the source and rfin.
Every bench uses 1 nF in series with its 50-ohm port.

Mode pin
~~~~~~~~

The mode pin drives an inverter with a weak long-channel pull-down to vss, so an open
pin gives the low-power mode. With the pin open, the auxiliary device carries 2.21 mA at
tt and the whole IP draws 9.96 mA (bad_inputs in ``signoff run signoff/lna.toml``,
extracted core). With the pin driven, the auxiliary device carries 5.90 mA in the high
mode and 2.21 mA in the low-power mode (ac_hp and ac_lp at tt, same run).

A mode change takes effect without a clock. When the pin goes low, the auxiliary current
falls at once and the high-mode switch Msw opens only after a delay of its own, so that
the auxiliary stack keeps its headroom while the current moves. At tt the bias line vb2
settles within 5 % after 2.4 us and Msw opens after 4.4 us (mode_change in
``signoff run signoff/lna.toml``, extracted core). When the pin goes high, Msw closes
before the current rises. The low-power figures were simulated with Msw open, which at tt
it is from 4.4 us after the pin falls.

Reference current
~~~~~~~~~~~~~~~~~

Every bias line is mirrored from the 50 uA at iref. Without it the IP stays off rather
than biasing itself: with iref held to vss by 1 Mohm only and the mode pin high, the
supply current after power-up is 0.13 uA at tt (bad_inputs in
``signoff run signoff/lna.toml``, extracted core). The reference must therefore be
present whenever the amplifier is expected to work. After power-up the supply current
settles within 5 % in 5.4 us at tt (startup, same run).

Results
-------

The tables give each row of the specification and of the project's own checks with its
limit, and its least, typical (tt) and greatest value over the corners of its run. A row
with mismatch samples gives each corner's worst sample. The views are:

- extracted core: ``signoff run signoff/lna.toml`` or ``signoff run signoff/lna_core.toml``.
  lna_core is simulated as Magic extracts it from its layout (capacitance only), while
  lna_bias and Ls stay schematic. signoff's own tables call these rows "on the schematic"
  for that reason.
- schematic: ``signoff run signoff/lna_schematic.toml``, with one RF-model instance per
  drawn gate-ring cell of the input devices. It reads more gate resistance than the
  extracted core, so the noise rows are held on both views.
- model against transistors: the real-number model's rows, which have no figure until
  the model bench runs.

The tables are generated by ``make datasheet`` (scripts/datasheet.tcl) after a whole
``make test``. The curves are generated by ``make plots`` at tt on the extracted core.

High mode
~~~~~~~~~

.. include:: datasheet_tables.rst
   :start-after: .. begin high table
   :end-before: .. end high table

At tt the high mode draws 13.7 mA, 16.4 mW (power in ``signoff run signoff/lna.toml``,
extracted core).

Low-power mode
~~~~~~~~~~~~~~

.. include:: datasheet_tables.rst
   :start-after: .. begin low table
   :end-before: .. end low table

The low-power gain row is reported only. Its least value lies at the top of the band,
where the pole at the auxiliary drain takes the gain below 12 dB.

Both modes
~~~~~~~~~~

.. include:: datasheet_tables.rst
   :start-after: .. begin both table
   :end-before: .. end both table

Curves
~~~~~~

The curves are from ``signoff sim plots/lna_plots.toml`` at tt (process tt, 1.2 V,
27 C) on the extracted core. Gain is taken from the input pin to the differential output
with the mixer load, S11 at a 50-ohm port behind 1 nF with 50-ohm ports on both outputs,
and the noise figure with the source at 290 K. The shaded area is the 0.7 to 2.7 GHz
band.

.. figure:: plot_gain_s11.png
   :alt: Gain and S11 against frequency, both modes

   Gain and S11 against frequency (gain_curves and s11_curves, tt, extracted core).

.. figure:: plot_nf.png
   :alt: Noise figure against frequency, both modes

   Noise figure against frequency (nf_curves, tt, extracted core).

The curve benches step by 20 MHz and include both band edges. Their least in-band gain
is 14.90 dB in the high mode and 11.65 dB in the low-power mode (gain_curves), against
14.98 and 11.77 dB in the tables (ac_hp and ac_lp at tt in ``signoff run
signoff/lna.toml``, extracted core). The ac_hp and ac_lp benches sweep 40 points per decade
from 0.5 GHz, and their last point inside the band is at 2.654 GHz, so the tables read
the gain slightly high at the top edge. S11 (-10.21 and -11.28 dB) and the noise figure
at 2 GHz (2.668 and 3.726 dB) agree with the tables at tt.

Layout
------

.. figure:: lna_core.png
   :alt: Layout of lna_core

   The drawn core, lna_core (make render).

The drawn core is 250 by 186 um, 46,500 um2. The generator reads this from the bounding
box of lna_core in build/layout/lna_core.gds (make layout), and it equals signoff's
figure lna_core.area_um2 in ``signoff run signoff/lna_core.toml``, which passes the
kit's DRC and LVS on the same file. lna_bias and Ls are not drawn yet, so the area of the
whole IP is not known.

Real-number model
-----------------

.. This section is reserved for the real-number model, which is being written.

This section is reserved for the real-number model of the amplifier, which is not built
yet. Its row model_gain stands in the high-mode table with no figure until the model
bench runs in ``signoff run signoff/lna.toml``.
