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
pin gives the low-power mode. The pull-down takes 9 uA at tt from a pin held high, the
figure given beside the device in the schematic of lna_bias. No bench of the sign-off
measures the pin's current. With the pin open, the auxiliary device carries 2.21 mA at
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
than biasing itself: with iref held to vss by 1 Mohm only and the mode pin high, vdd's
current after power-up is 0.13 uA at tt (bad_inputs in ``signoff run signoff/lna.toml``,
extracted core). That figure is vdd's current alone. While the pin is high, the mode
pin's pull-down draws its 9 uA from the pin's driver besides. The reference must
therefore be present whenever the amplifier is expected to work. After power-up from a
1 us VDD ramp the supply current settles within 5 % in 5.4 us at tt, counted from VDD at
90 % (startup, same run).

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
- model against transistors: the real-number model's rows, from the model bench in
  ``signoff run signoff/lna.toml``, which compares the model with the extracted core at
  the same corner.

The tables were generated by ``make datasheet`` (scripts/doc/datasheet.tcl) from the values of
``signoff run --release`` on the three configurations, each of which ended in SIGNOFF PASS. The curves are generated by ``make plots`` at tt on the extracted core.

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

Output balance
~~~~~~~~~~~~~~

The balance rows (balance_amp and balance_phase in the high-mode and low-power tables)
give the worst amplitude of outp against outn and the worst phase departure from 180
degrees over 0.7 to 2.7 GHz, from ac_hp and ac_lp on the extracted core. outp is larger
at the bottom of the band and smaller at the top, because the drain of the common-gate
stage has the lower pole, and the phase departure is largest between 2.2 and 2.5 GHz. In
the high mode the balance misses its aim of 1 dB and 10 degrees. A mixer that needs a
tighter balance for its second-order products must allow for it.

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

The curve benches step by 20 MHz and include both band edges, as ac_hp and ac_lp do.
Their least in-band gain, S11 and noise figure at 2 GHz at tt agree with the tables.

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

model/lna.sv is a real-number SystemVerilog model of the amplifier for the radio's chip
simulations. It takes the pin voltage x = v(rfin) and gives y = v(outp) - v(outn):

    y = G H f(x(t - T)) + n + Gs v_ripple,   G H = g1 / (1 + s/w1) + g2 / (1 + s/w2)

    f(x) = c / (1 + abs(c / vsat)^(2 p))^(1 / (2 p)),   c = x + a3 x^3

Each drain path (M1's through outp, M2's through outn) has its own gain and pole, and
every parameter switches with the mode pin. T is a delay per mode, which carries the
phase that the two poles miss (the followers and the wiring). The cubic c sets
small-signal IM3. It holds its value for an input beyond sqrt(1/(3 abs(a3))), so a
compressive a3 holds its extremum (2/3 of that input) and an expansive one holds 4/3 of
it. The saturation after it follows the transistors' compression: its bound vsat and its
order p are fitted per mode to a single-tone compression run, and the output never
exceeds (abs(g1) + abs(g2)) vsat for either sign of a3. Its first term beyond c is of
order 2p + 1, and the fit keeps p at 2 or more, so it leaves small-signal IM3 to the
cubic. n is white Gaussian noise with the added
share (F - 1)/F of the output density at 2 GHz, and Gs is the gain from the supply's AC
part. model/lna_input.sv is the input network on its own (the source resistance, Ls with
its loss, and the core's Rin and Cin at the pin) for a radio that needs the gain from the
source EMF. Both step every STEP_PS (1 ps) on their own ``#`` delay.

========== ========= ============================================================
Port       Direction Function
========== ========= ============================================================
x          real in   v(rfin), in V
mode       in        1 gives the high mode, 0 or z the low-power mode, x the
                     low-power mode and a warning
v_ripple   real in   AC part of vdd, in V
y          real out  v(outp) - v(outn), in V
========== ========= ============================================================

The mode at the first step holds at once. A later change of the pin takes effect after
the entry delay of the new mode, when Msw opens or closes in the circuit, and a pulse of
the pin shorter than that delay is lost, as the circuit's delay node loses it. The entry
delays at tt are 4.40 us into the low-power mode and 10.8 ns into the high mode, the
latter from a settled low-power mode (model bench, extracted core).

The parameters are read at time 0 from the file that the PARAMS parameter or the plusarg
``+lna_params=PATH`` names. A missing file, a missing, unknown or repeated key, or a
value that is not a finite number stops the simulation with a message and a non-zero
exit, and so do a negative delay and a delay longer than the 1022 steps that the model
keeps. An input sample that is not finite (NaN or either infinity on x, v_ripple or the
EMF of lna_input) is taken as 0, so it never reaches a delay line or a state, and the
first one is reported once per instance with ``$warning``. The output is finite again at
the next step. NOISE_ON = 0 gives a noiseless copy, and SEED sets the noise sequence. lna
and lna_input default to different seeds (1 and 2), so that the two placed with their
defaults draw independent noise. The model is built with Verilator
(``verilator --binary --timing``, make model). Icarus 13 refuses the unpacked structures
of the parameter set.

The model bench (``model`` in ``signoff run signoff/lna.toml``) writes the parameter file
at each corner from block runs of the extracted core in each mode:

- the drains' transfers from the pin and the followers' transfers into the mixer load,
  whose product for each drain is fitted in magnitude with one pole over 0.7 to 2.7 GHz,
- the phase of the two paths' sum against the fitted poles, fitted with one delay per
  mode over the same band,
- the core's input admittance and Ls's impedance at 2 GHz, for lna_input,
- .noise at 2 GHz, less the source's own share,
- the largest gain from vdd to the output over 1 to 100 MHz, signed by its real part,
- two tones of 30 mV EMF at 2.0 and 2.2 GHz, whose IM3 at both products against the
  pin's tones gives a3,
- a transient of lna_bias with lna_core from the operating point of each mode, in which
  the pin changes and Msw's gate (r2hp_b) crosses half of vdd, for the entry delays,
- the whole circuit's single-tone compression at 2 GHz from the 50-ohm source, with the
  stimulus and measurement of compress_hp and compress_lp (benches/lib/compress.sp), to
  which vsat and p are fitted by least squares over the gain loss at every level. The
  loss is taken from the source, and the model is fitted at the pin amplitudes that its
  linear input network gives, so the pin's own compression is folded into the
  saturation.

The whole circuit's transfer over 0.7 to 2.7 GHz is run only to compare: the gain at
0.7, 2 and 2.7 GHz and the phase at every point of the sweep. The model's noise figure
is the added density (the noisy model's output less a noiseless copy's, both driven by
the noisy input network, 20 us over 2 GHz +- 100 MHz) against the source's share, which
comes without spread from the gain of a clean tone through lna_input. The bench prints
the spread of the figure as the standard error over 20 groups of the run.

================================ ========= ========= ========= =========
Figure                           tt        tt        ss_hot    ss_hot
                                 high      low-power high      low-power
================================ ========= ========= ========= =========
Delay T (ps)                     15.6      16.7      16.5      17.4
Phase error at 2 GHz (degree)    0.05      0.04      0.04      0.06
Worst phase error, band (degree) 0.82      0.80      0.82      0.97
Noise figure at 2 GHz (dB)       2.825     3.918     3.588     4.831
Spread of the noise figure (dB)  0.028     0.034     0.033     0.039
Transistors' noise figure (dB)   2.805     3.930     3.566     4.846
Entry delay                      10.8 ns   4.40 us   19.0 ns   4.51 us
================================ ========= ========= ========= =========

The figures are from the model bench at tt and ss_hot in the CI run of this revision
(``signoff run signoff/lna.toml``, model against the extracted core). Without T the model's phase would lead the transistors' by 3.1 to 15.0 degrees
over the band in the high mode and by 3.2 to 16.5 degrees in the low-power mode at tt.
The model rows of the tables give the result at every corner, and the model's IIP3
against level is recorded in doc/runs/model_iip3.txt (make model-iip3). Its IIP3 in the
high mode, from two tones through lna_input, is 3.09 dBm at tt with the saturation (table
below) and lay 0.3 to 0.9 dB below iip3_hp at the four corners without it (the model
bench and iip3_hp in the same run). The model has these limits:

- n is white at its 2 GHz density, while the transistors' added noise falls above the
  band with the drain poles.
- a3 is memoryless. In the low-power mode the IM3 lies far from the phase of the linear
  response (a3_phase_lp_deg in the bench's log), so a3_lp is a rough figure.
- The saturation is fitted to the gain over the first 2 ns at each level, the onset of
  a blocker. Under a large tone M1 and M2 rectify, the drains' means fall, and Cf carries
  the step to the follower gates, which return to vdd through 20 kohm over some 100 ns.
  The circuit's gain rises meanwhile, by 2.5 dB at +1 dBm in the low-power mode. Held 50
  ns at each level, the transistors' P1dB at tt is -8.42 dBm in the high mode and -5.93
  dBm in the low-power mode (design notes, Short and long compression runs), so for a
  continuous tone the model states about 0.6 and 1.2 dB more compression.
- The saturation is memoryless and real, so the model has no AM-PM conversion, and its
  compression does not change with frequency. It is fitted at 2 GHz from -30 to +5 dBm.
  Beyond that its output is bounded at (abs(g1) + abs(g2)) vsat, 0.97 V in both modes
  at tt, where the transistors reach peaks of 0.85 V (high mode) and 0.65 V (low-power
  mode) at +5 dBm and the model 0.80 and 0.68 V.
- The model changes every parameter at once when Msw switches. In the circuit M2's
  current follows vb2 instead: entering low-power mode vb2 settles within 5 % in 2.42 us,
  before Msw opens, and entering high mode it takes 2.35 us after Msw has closed (tt,
  model bench).

At large signals the model bench runs the compression bench's own deck on the whole
circuit in each mode and fits the saturation to it at the same corner. The transistors'
figures below are those of compress_hp and compress_lp, which run the same deck, and each
level is measured after 1 ns. The blocker case runs at tt only: a -40 dBm tone at 2 GHz,
then a 2.4 GHz blocker at the transistors' P1dB of that mode, and the change of the
tone's gain 2.5 ns after the blocker starts.

======================================== ========= ========= ========= =========
Figure                                   tt        tt        ss_hot    ss_hot
                                         high      low-power high      low-power
======================================== ========= ========= ========= =========
Input P1dB, transistors (dBm)            -9.03     -7.13     -10.09    -8.12
Input P1dB, model (dBm)                  -9.19     -7.09     -9.97     -8.05
Loss 3 dB above P1dB, transistors (dB)   2.40      2.94      2.22      2.74
Loss 3 dB above P1dB, model (dB)         2.36      3.03      2.07      2.82
Saturation bound vsat (mV at the pin)    119       113       123       107
Saturation order p                       2.03      3.44      2.00      3.74
Fit misfit, rms over 11 levels (dB)      0.052     0.062     0.102     0.063
Blocker's change of gain, transistors    -2.05 dB  -2.59 dB  tt only   tt only
Blocker's change of gain, model          -2.38 dB  -3.36 dB  tt only   tt only
Model's IIP3, two tones (dBm)            3.09                1.29
======================================== ========= ========= ========= =========

The figures are from the model bench and from compress_hp and compress_lp at tt and
ss_hot in the CI run of this revision (``signoff run signoff/lna.toml``, model against
the extracted core). At the four corners the model holds P1dB within 0.34 dB (ss_cold,
high mode) and the loss 3 dB above it within 0.19 dB, and gives the blocker's effect with
the transistors' sign, 0.33 dB (high mode) and 0.77 dB (low-power mode) too large at
tt. Before the saturation, the design review found the model's gain raised by 0.8 dB
under a -3 dBm blocker in the low-power mode, where the transistors' falls. The circuit's
gain was still rising when each window closed (0.07 to 0.14 dB between the top level's
last two nanoseconds at the four corners, and 0.11 and 0.12 dB between two windows with
the blocker at tt), and for
a continuous tone it compresses less than the model (see the limits above).
