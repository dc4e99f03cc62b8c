Design notes
============

Each failure that we met while building the circuit and drawing its core, with its cause
and its fix. Figures are from ``signoff sim`` runs of single benches. Each note says
whether they come from the schematic view (``--schematic`` or signoff/lna_schematic.toml)
or from the extracted core (signoff/lna.toml, which simulates lna_core as Magic extracts
it from build/layout/lna_core.gds).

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

The reference enters the NMOS cascode gate line and crosses 5.2 kohm of rppd to the
diode, which sets the NMOS output mirrors above Vdsat without a bias leg. The PMOS side
is a low-voltage cascode mirror. Its cascode line comes from a diode under a stack of
18 kohm of rppd and a PMOS mirror device in triode with its gate on the cascode line.
The drop across the stack is the Vsd of every PMOS mirror device, 0.245 V at tt. The
triode device's part of it follows the mirrors' Vdsat, and the resistor's part follows
the res corner as the old line of 31 kohm did. That old line gave a drop that did not
follow the PMOS threshold, which falls when hot, so the master cascode was 0.073 V below
Vdsat at ff, 1.08 V, 85 C with wcs rppd.

The master cascode's drain does not sit on the mirror line. A diode on the mirror line
(5 uA) feeds 18 kohm into that drain, so the drain sits 0.089 V below the line at tt and
0.101 V below it at ff, 1.08 V, 85 C, wcs. The master stack then has the mirrors' Vsg
plus that drop, which it needs when the PMOS Vsg falls to 0.38 V. The NMOS cascode of the
reference leg works below the same node, and the reference resistor was shortened from
6.2 to 5.2 kohm to share the room between it and its mirror device.

The figures below are from ``signoff sim`` of bias on the schematic at the thirteen
corners of the schematic configuration, and of every bench of the locked configuration
with ``--schematic --samples 0`` at tt, ss_cold, ss_hot and ff_cold.

- Replicas. M1's and M2's replicas are one finger under a cascode with its gate on vbc
  and at the density of M1c or M2c, so the replica's source sits at s1 or s2 and the
  mirror ratio does not depend on vbc to first order. With the cascode's drain on the
  replica's gate, the cascode had only Vgs less s1 or s2, and when hot the NMOS Vgs
  falls while s1 and s2 stay. At ff, 1.08 V, 85 C the cascodes were 0.007 V (M1) and
  -0.054 V (M2 in low-power mode) above Vdsat. The cascode's drain is now lifted above
  the gate by a sink's current in 24 or 25 kohm: 0.061 V for M1 and 0.064 V for M2 at
  tt, and 0.125 V for M2 in low-power mode, where a second sink is switched in.
- Shift sinks. The sinks copy one PMOS finger (2.6 uA) through an NMOS diode of their own
  size (1 by 4 um), so each takes a fixed share of its leg, and the PMOS legs are trimmed
  for what is left. Sinks of 0.3 um mirrored from the reference diode moved by -28 % to
  +23 % over the corners and moved M2's low-power current by -2.6 % to +3.8 % at the
  locked corners.
- Sink leg. nbs sits 0.32 V below vdd at ss_cold and 0.37 V at ss_hot, while a cascode
  leg needs about 0.41 V there, so the sink leg keeps a simple mirror. Its current then
  follows the mirrors' Vsd. With the triode device alone in the stack (no resistor) the
  sinks moved -1.0 % at ss_hot and +0.9 % at ss_cold against the old design, because the
  old drop was lowest at ss_hot with bcs rppd. With the resistor they stay within 0.6 %.
- M1's replica still carries 30 times the DC resistance of Ls as rppd. M1 takes
  1.313 mA at tt with bcs and 1.394 mA with wcs passives, and at ff, 1.08 V, 85 C 1.360
  and 1.436 mA. We keep it, because without it M1 would lose Ls's 24 mV of Vgs in a way
  that changes with gm/Id.
- vbc. A PMOS source into a diode stack would sit within 0.16 V of vdd at ss_cold. vbc
  is instead the Vgs of a copy of M2c above a node that a loop holds at V(nbs) less the
  Vgs of a small NMOS, and a PMOS pass device closes the loop. Its gate is set by the
  loop, so it may leave saturation at 1.08 V. The NMOS width (2.0 um) sets the offset.
  vbc is 0.865 V at tt and moves by at most 0.4 mV from the old design at any of the
  thirteen corners, and M1 and M2 stay 0.060 to 0.125 V above Vdsat at the four corners.

The least headroom over the bias's mirror and cascode devices, before and after:

============== =================== =================
Corner         Before (V)          After (V)
============== =================== =================
tt             0.061 (xmq2c, lp)   0.080 (xmk)
ss_cold        0.078 (xmk)         0.064 (xmpc4)
ss_hot         0.067 (xmp0)        0.056 (xmn1)
ff_cold        0.056 (xmq2c, lp)   0.093 (xmk)
tt_lo_wcs      0.051 (xmpc0)       0.071 (xmk)
tt_hot_lo_wcs  -0.010 (xmpc0)      0.059 (xmnc1)
ff_hot_lo_wcs  -0.073 (xmpc0)      0.057 (xmpc0)
ff_hot_lo_bcs  -0.048 (xmq2c, lp)  0.059 (xmq2c, lp)
ss_cold_hi     0.093 (xmk)         0.093 (xmk)
fs             0.035 (xmq2c, lp)   0.076 (xmk)
sf             0.039 (xmpc0)       0.086 (xmk)
tt_bcs         0.064 (xmq2c, lp)   0.081 (xmn1)
tt_wcs         0.038 (xmpc0)       0.079 (xmk)
============== =================== =================

The currents at the four locked corners, in mA, with the old design's in parentheses:

========= ============== ============== ============== ==============
Corner    M1             M2, high mode  M2, low-power  Each sink
========= ============== ============== ============== ==============
tt        1.353 (1.352)  5.895 (5.893)  2.211 (2.209)  3.045 (3.043)
ss_cold   1.322 (1.322)  5.648 (5.647)  2.067 (2.065)  2.737 (2.726)
ss_hot    1.301 (1.299)  5.765 (5.758)  2.187 (2.175)  2.762 (2.772)
ff_cold   1.313 (1.312)  5.909 (5.904)  2.173 (2.180)  3.261 (3.248)
========= ============== ============== ============== ==============

M1 moves -0.93 % to +0.83 % over 1.08 to 1.32 V at the four corners. The extra legs
(the master's diode and the shift sinks' finger) take the high-mode power at tt from
16.42 to 16.45 mW, and the settling time at power-up grows from 6.6 to 7.1 us at
ss_cold.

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

Gate resistance of M1 and M2
----------------------------

The kit's RF model (rfmode=1) gives every instance a gate resistance of
RGO + RSHG (W/(3 NGCON)) / (NGCON L NF), with RGO = 40 ohm, RSHG = 3 ohm per square and
NGCON = 2 (sg13g2_moslv_parm.lib). A finger of M2 (5.5 um by 0.13 um) has 10.6 ohm of
poly in that term. The three readings of M2 are:

- schematic, twenty instances of four fingers: (40 + 10.6/4) / 20 = 2.1 ohm;
- extracted, where signoff gives every finger its own instance with rfmode=1:
  (40 + 10.6) / 80 = 0.63 ohm;
- drawn, poly alone: 10.6 / 80 = 0.13 ohm. Each cell has its own gate ring, and the
  Metal2 gate bars and the feed from Cc are not in either netlist, because the
  extraction is capacitance only.

RGO stands for the ring and access resistance of the 10-finger cell that the model was
fitted to. Our cells carry the same kind of ring at four fingers, so the schematic view
with one instance per cell is the pessimistic reading and the extracted view the
optimistic one. Both are held to the noise limits. M1 (three cells of ten 5 um fingers)
reads (40 + 9.6/10) / 3 = 13.7 ohm on the schematic and 1.7 ohm extracted. With M1 and
M2 as one instance each, the schematic read 41 ohm at M2 and noise_hp gave 5.13 dB at
tt, which is why the cells are separate instances.

M2's cascode out of saturation at the crossings
-----------------------------------------------

With the first bias and 450 um of M2c, ac_hp gave M2c -0.017 V of headroom at tt on the
schematic, and -0.13 V at tt, 1.08 V, 27 C with wcs passives. The stack has
vd2 = vdd - I2 R2 to share between M2 and M2c, and a low supply with wcs rppd takes it
away. vbc only moves s2 between the two devices. Figures from ac_hp on
signoff/lna_schematic.toml:

- A wider M2c did not help the sum: with the first bias at tt, 1.08 V, 27 C, wcs, the
  two margins added up to 0.163 V at 450 um and 0.164 V at 300 um, because M2's current
  rose with its Vds. 300 um puts less capacitance on vd2, so M2c is 300 um (six cells).
- A wider M2 (26 um instances, 520 um) added 6 mV to M2 and nothing to M2c.
- A PMOS bleeder from vdd to vd2 (40 um by 0.5 um, gate held by an ideal source in a
  scratch deck) raised vd2 by 80 mV for 0.07 dB of noise figure at tt. It was not kept,
  because lowering R2 was cheaper.
- Lowering R2 in high mode. The least M1 share is flat in R2: on the schematic at tt,
  R2hp from 28 to 40 units moved nf_hp from 2.535 to 2.572 dB and M2c's headroom from
  0.156 to 0.236 V.
  R2hp is 40 units (130 ohm, R2 about 83 ohm with R2lp and Msw).
- The vbc offset (xmg in lna_bias) went from 3.2 to 2.0 um, which moves vbc 33 mV down
  and shares the stack evenly at the hot, low-supply crossings.

The least margins over the thirteen corners of signoff/lna_schematic.toml are now M2
0.056 V (tt, 1.08 V, 85 C, wcs) and M2c 0.063 V (ff, 1.08 V, 85 C, wcs), and every one of
those corners is a corner of that configuration.

Resistor array wider than its buses
-----------------------------------

With R2lp and R2hp at 34 and 30 units, the array of 85 units ran past the fixed ends of
the vd1 and vd2 buses. LVS reported 8 rppd in the layout against 6 and the Clp top plate
on vd2, because the tap from Clp to vd1 sat at a fixed x that was now under vd2's bus,
while DRC stayed clean. The buses now follow the array, the array pitch is 1.8 um, and
the Clp tap moves with R1's end of the vd1 bus. Note that ``signoff sim`` on lna.toml
simulates whatever Magic extracts, so every trim step ran ``signoff extract`` first and
stopped on an LVS failure.

Drain gains on the extracted core
---------------------------------

The first extraction (the layout at the schematic's trim) gave a least high-mode gain
of 15.5 dB against 17.4 dB on the schematic, with vd1 1.4 dB and vd2 1.0 dB lower at
2 GHz, k down from 0.921 to 0.907 and the follower from 0.775 to 0.752. vd2 carries 224 fF
of wiring and vd1 68 fF. The gain rows keep their margin (least
gain_hp 13.8 dB at ss_hot), so the layout was kept and the balance retrimmed on the
extracted core. With the built trim and M2c at six cells, vd2 carries 167 fF of wiring
(97 fF of it to s2, along M2c's drain and source bars) and vd1 67 fF.

Balance on the extracted core
-----------------------------

The units were trimmed one bench at a time on the extracted core at tt (ac_hp, noise_hp,
ac_lp and noise_lp after ``make layout`` and ``signoff extract``), with the final bias:

.. list-table::
   :header-rows: 1

   * - R1, R2lp, R2hp units
     - M1 share, high mode
     - nf_hp
     - M2c headroom
     - M1 share, low-power
     - nf_lp
   * - 17, 24, 26 (schematic trim)
     - 0.73 %
     - 2.61 dB
     - 0.124 V
     - 5.8 %
     - 3.71 dB
   * - 17, 28, 30 (least share)
     - 0.56 %
     - 2.63 dB
     - 0.204 V
     - 5.8 %
     - 3.70 dB
   * - 17, 28, 40 (built)
     - 0.85 %
     - 2.67 dB
     - 0.268 V
     - 6.6 %
     - 3.73 dB

The built trim lies past the least share, because the stack needs the lower I2 R2 at the
crossings (see above), and it costs 0.04 dB of noise figure at tt. The schematic carries
the same unit counts. M1's share in this table is the bench's first method (a test
current from s1 to rfin, times the drain noise of a probe whose terminals followed M1's by
controlled sources), which copied the circuit's own noise into the probe. See M1's share
of the output noise below.

Low-power cancellation
----------------------

In low-power mode R2 rises to 186 ohm and vd2's pole falls below vd1's. The switched
capacitor on vd1 (Clp, switch between the capacitor and vss) slows vd1 towards vd2.
On the extracted core at tt:

- Clp 8 um: M1 share 5.8 %, nf_lp 3.70 dB;
- Clp 10 um: 3.7 %, 3.83 dB;
- Clp 12 um: 2.4 %, 4.02 dB.

All three are with R2lp at 28 units. The last two ran with the earlier vbc trim (xmg at
3.2 um). At Clp 8 um the two trims gave nf_lp of 3.71 and 3.70 dB.

A share below 1 % would need still more capacitance, and each step costs more vd1 gain
than it removes of M1's noise, so the noise figure rises. The vd2 pole is set by vd2's
own capacitance (M2c, the R2hp leg with Msw's open drain, and the wiring), which no
capacitor on vd1 can raise. Clp stays at 8 um (about 0.1 pF). A Clp of 6 um did not
connect in the drawn layout (LVS failed), so 8 um is also the smallest that the script
draws.

Transient run time on the extracted core
----------------------------------------

The first whole run of signoff/lna.toml on the extracted core took 11 minutes on 8 cores
and 76 CPU minutes. func alone took over 4.5 CPU minutes a corner at its 1 ns step limit
over 30 us. The step limits
went to 20 ns (func, mode_change) and 50 ns (startup, bad_inputs, power), and func and
mode_change save only the nets they measure. At tt on the extracted core, startup
settles in 5.15 us at a 10 ns limit and 5.14 us at 50 ns, and power reads 16.42 mW at
both.

func then read 15.56 dB at tt, 0.5 dB under ac_hp's 16.06 dB at 2 GHz, and at ss_cold it
printed no gain at all (in_pp of 0), because the step control stepped over the tone. A
5 ns limit gave 15.53 dB, so the step limit alone was not the fix. A repeating ramp with a
corner every 25 ps, starting 5 ns before the measured window, now forces the step there:
func reads 16.04 dB at tt and 17.29 dB at ss_cold. The power-up and mode change were
shortened to 10 us each.

The whole run in CI then took 592 s on 8 cores and 65 CPU minutes, too much for 2 cores.
iip3_hp alone took 227 s a corner at its 5 ps step. At 10 ps it takes 98 s and reads
3.392 against 3.385 dBm at tt; at 20 ps it read 3.501 dBm with the fundamental 0.2 dB
off, so the step is 10 ps. ripple spends most of its 30 s a sample in two operating
points (gmin stepping on the extracted core), and a .nodeset of the bias lines cut a
single operating point only from 14 to 11.5 s, so it was not kept.

Real-number model in Verilator
------------------------------

The first build of the parameter reader stopped in g++: Verilator 5.046 turned a test of
a string against a queue of strings (``inside {keys}``) into C++ that does not compile.
The reader now compares the key with each entry in a loop.

A nonblocking assignment in an ``initial`` block is executed as a blocking one by
Verilator (INITIALDLY), so a stage that reads another stage's output on the same step
would see old or new data depending on the order of the processes. lna and lna_input
therefore step in ``always #(STEP_PS)`` blocks and write their outputs with nonblocking
assignments, and lna_tb drives and samples half a step later.

The first periodogram kept its sums and phase tables in dynamic arrays, which Verilator
implements as ``std::deque``. A density run of 1 us took 4.75 s, mostly in deque
indexing. Fixed arrays of 63 bins with a rotating phasor per bin take 1.17 s for the same
run and give the same figures to nine digits.

Icarus 13 refuses the unpacked structures of the parameter set, so the model runs on
Verilator only. Verilator is 2-state, so the warning for a mode pin at x has not been run.

Model parameters from the block runs
------------------------------------

The first model bench fitted each drain path's complex transfer (pin to the differential
output through the follower) with one pole by least squares over 0.7 to 2.7 GHz. At tt
the sum of the two fitted paths departed from the sum of the real paths by up to 0.72 dB
in the high mode and 0.87 dB in the low-power mode. Both paths carry some 10 degrees more
phase at 2 GHz than one pole gives (the followers and the wiring), and the complex fit
pulled both poles down to take it: 1.57 and 2.42 GHz in the high mode. The bench now
fits the magnitude alone (a straight line in f^2 through 1/|H|^2), which gives poles of
2.03 and 3.58 GHz and a worst departure of 0.03 dB (high mode) and 0.10 dB (low-power
mode) over the band (``signoff sim signoff/lna.toml model --corner tt``, extracted core).
The model's phase then led the transistors', which the next note takes up.

Two tones at the pin also carry the pin's own IM3, because M1's input is nonlinear
against the 50-ohm source. In the same run, at tt in the high mode, it lies 62 dB below the tones at the
pin and adds to the output's IM3, which lies 59 dB below the tones. With the pin's IM3
taken out, a3 was -9.5 V^-2, and the model driven by clean tones through its input
block gave an IIP3 some 1.3 dB below the transistors' (iip3_hp, 3.4 dBm at tt). The pin's IM3 is now
folded into a3 (-7.1 V^-2 in that run), so the model gave 2.8 dBm. In the CI run of this
revision, with the redrawn core and the saturation after the cubic, a3 is -6.55 V^-2 at tt
and the model gives 3.09 dBm against iip3_hp's 3.67 dBm.

Model phase ahead of the transistors
------------------------------------

With the magnitude fit alone the model's phase led the transistors' by 3.3 to 15.8 degrees
over 0.7 to 2.7 GHz in the high mode and 3.3 to 17.1 degrees in the low-power mode
(ss_hot), about 13 to 18 ps of missing delay, and the datasheet had called it a lag. The
bench now fits one delay per mode to the phase of the two paths' sum against the fitted
poles, and the model delays its input by it, interpolated between steps. At tt the delays
are 14.8 ps (high mode) and 16.2 ps (low-power mode), and the phase lies within 0.02 and
0.05 degrees of the transistors' at 2 GHz and within 0.65 and 0.89 degrees over the band
(``signoff sim signoff/lna.toml model --corner tt``, extracted core). The magnitude is
unchanged: the 1 mV gains at 2 GHz moved by 0.0001 dB.

Expansive cubic without a bound
-------------------------------

The low-power a3 is expansive (+1.60 V^-2 at tt, +3.56 V^-2 at ff_cold), and the model
held the input only for a compressive a3. With the parameters of the tt run, a tone 10 dB
above the low-power pin intercept (2.88 V) gave a gain of 34.5 dB and a peak of 161 V at
the output. The input is now held at sqrt(1/(3 abs(a3))) for either sign, which leaves
every tone below that level as it was. The same tone gives 2.2 dB and a peak of 4.0 V
(tests/model.test, model-3.14).

Spread of the model's noise figure
----------------------------------

The model's noise figure was the ratio of two periodograms over 2 us, the noisy chain's
output against a noiseless copy's driven by the same source noise. With the parameters of
the tt run, seeds 1 to 20 gave 2.71 dB with a standard deviation of 0.18 dB (2.42 to
3.11 dB), and the planted fault (M2's high-mode leg at a tenth) missed model_nf_hp only
at ss_hot, by 0.28 dB on one seed. The added density is now the noisy
model's output less the noiseless copy's, over 20 us, and the source's share comes from
the gain of a clean tone, so only the added part has a spread. At tt the spread is
0.027 dB (high mode) and 0.033 dB (low-power mode), and the figures lie 0.016 and
0.012 dB from the transistors'. In the high mode, seeds 1 to 10 gave 2.681 dB with a
standard deviation of 0.022 dB, while each run printed a spread of 0.022 to 0.034 dB.

The testbench runs at about 1.3 us of model time a second, so each noise run takes
15 s. A build with -O2 ran it in 9 s but took 20 s to build against about 10 s, so the
default build stays and the two noise runs go on beside the tone runs.

Planted fault of the model rows
-------------------------------

The old planted fault (M2's high-mode leg at a tenth of its width) gave a model noise
figure of 3.39 dB at tt and 4.28 dB at ss_hot with the old estimate, and the transistors
3.43 and 4.33 dB. With a spread of some 0.03 dB the model follows the transistors, so the
fault misses model_nf_hp at ss_hot alone. The high-mode leg alone can take M2 no lower
than the low-power leg's 2.21 mA, and at 2.68 mA the figure was still 0.6 dB under the
limit at tt. The fault was aimed at M2's low-power leg and model_nf_lp instead, each step
on a copy of the clone:

- xmp4 at a tenth of its width turned M2 off in the low-power mode (0.3 uA), and the
  bench stopped on the one-pole fit of M2's path ("does not fall as one pole's"), which is
  a failed run rather than a miss;
- xmp4 with l = 2 um and 3 um gave noise_lp 4.69 and 5.44 dB at tt, below 5.5 dB;
- xmp4 with l = 4 um, the shift sinks' length, leaves M2 0.33 mA in the low-power mode
  (4.28 mA in the high mode, ac_lp and ac_hp at tt). The model bench gives model_nf_lp
  5.889 +- 0.043 dB at tt and 7.214 +- 0.047 dB at ss_hot (the transistors 6.03 and
  7.39 dB), so the row is missed by 0.39 and 1.71 dB.

With the redrawn core of this revision, the same slip left M2 so far off that the bench
stopped on the pole fit at three corners in the fault's rerun of the CI run, which the
sign-off counts as a failed run rather than a miss. With l = 3.5 um, M2 takes 0.44 mA in
the low-power mode at tt, and the model bench gives model_nf_lp 5.87 dB at tt, 7.20 dB at
ss_hot, 4.68 dB at ss_cold and 4.87 dB at ff_cold (``signoff sim signoff/lna.toml model``
on a patched copy), so the row is missed by 0.37 and 1.70 dB. l = 3 um missed at tt by
0.07 dB only. This is tests/faults/m2_low_leg_narrow.patch.

Correlated noise of the default seeds
-------------------------------------

lna and lna_input both defaulted to SEED = 1, so placed with their defaults they drew the
same sequence, and the source's noise and the model's own noise added coherently. With
the parameters of the tt run the whole output read a noise figure of 4.38 dB against
2.62 dB from the separate densities, and 7.0 against 3.84 dB with
tests/cases/model/flat.txt. lna_input now defaults to SEED = 2, the seed that the
testbench gives it for +seed=1.

Msw's close delay depends on the time in low-power mode
-------------------------------------------------------

The first mode-change deck of the model bench held the pin low for 8 us and read Msw's
close as 5.4 ns at tt, where mode_change (12 us low) reads 7.6 ns. The delay node charges
with a tau of about 8 us, so after a shorter time low it starts lower and passes the
inverter's threshold sooner when it is emptied. Each deck now starts from the operating
point of its mode, which gives the settled case: 10.8 ns at tt and 19.0 ns at ss_hot.

Background runs in the model bench
----------------------------------

The mode-change decks, the model's build and the noise runs go on beside the other runs.
Tcl's ``open`` refuses a pipe whose output is sent to a file ("standard output was
redirected"), so these commands run under ``sh``, which writes their output to their logs.

Gain read short of the band edge
--------------------------------

ac_hp and ac_lp swept 40 points a decade from 0.5 GHz, so the last point inside the band
was 2.654 GHz, and ``meas ... min ... to=2.7e9`` reads the grid only. gain_min_db read
14.98 dB at tt in the high mode against 14.90 dB at 2.7 GHz (the curve bench of
``make plots``). The sweep is now linear in 20 MHz steps, with points on 0.7, 2.0 and
2.7 GHz. The gain figures of the earlier runs (doc/runs/crossings.txt among them) carry
that small optimism. The S11 benches already had a 10 MHz linear grid.

Run time of the model bench
---------------------------

The model bench takes about 4 minutes a corner on the extracted core (3.8 minutes at tt
alone on this machine), most of it in the two-tone transients and the low-power mode's
operating points, and the planted fault that it guards runs it at every corner again. The
whole ``signoff run signoff/lna.toml --release`` took 13.5 minutes of wall time and 70
minutes of CPU time on 8 cores. To win some of it back, iip3_hp was tried with its
window from 5 to 15 ns rather than 15 to 25 ns. IIP3 then read 0.08 dB lower at tt
(3.31 against 3.39 dBm, ``signoff sim signoff/lna.toml iip3_hp --corner tt``), so the
circuit had not settled, and the bench keeps 15 ns. The model bench's own two-tone run
is shorter: at tt its IM3 phasors over 5 to 10 ns and over 10 to 15 ns agreed within
0.3 % at its higher level (30 mV EMF a tone).

The delay fit, the mode-change decks and the longer noise runs took the bench at tt from
3 min 7 s to 3 min 24 s of wall time on two cores, run one after the other
(``signoff sim`` under taskset), and its CPU time from 3 min 10 s to 4 min 18 s. On a
busier machine the new bench took up to 3 min 53 s. The mode-change decks and the
model's build run beside the block decks, and the noise runs beside the tone runs.

Wiring resistance of the first drawn core
-----------------------------------------

The sign-off extracts capacitance only. With Magic's wire and via resistance as well
(``make rc`` at commit 8737a95, doc/runs/rc.txt, vb1 and g2 left to the RF model), nf_hp
reads 3.52 dB at tt and 4.37 dB at ss_hot, nf_lp 5.68 dB at ss_hot and gain_hp 13.36 dB
at tt, against 2.67, 3.40, 4.59 and 14.90 dB on the capacitance-only view of the same
run. nf_hp and nf_lp miss their limits at ss_hot. The cause is one via cut on every
stack of the core: 4.8 ohm in series with M1's sources, 1.66 ohm in M2's source return
and 10 to 31 ohm on the bias-line and capacitor taps (scripts/runs/rc_paths.tcl at tt),
against budgets of 0.3, 0.2 and 2 ohm. The repair is in the layout: via arrays that fill
their pads, wide vss straps from M2's sources to the frame and M1's source feed on thick
metal, after which ``make rc`` is run again.

Merging vb1 and g2 keeps the gate resistance to the kit's RF model, because Magic gives
the fingers of each RF cell one gate node and its resistors on those nets lie between the
cells and the taps. The merge therefore also drops the vb1 tap (31 ohm from the pin to
M1's gates). With vb1's resistors kept and g2 alone merged, noise_hp read 3.55 dB at tt
and 4.40 dB at ss_hot (``signoff sim`` of the same RC configuration on that netlist), so
the tap adds about 0.03 dB and the merged view is that much optimistic.

Wiring resistance repaired
--------------------------

The sign-off extracts capacitance only, so the core was drawn with every via stack as a
single cut and showed none of it. Every stack now fills its pad with a cut array, and the
pads on the RF path grew to carry them. M1's source bar carries Metal4, Metal5 and
TopMetal1 over its whole length with an array at each level, and a TopMetal1 neck 10 um
wide joins it to the rfin strap. M2's source bar carries Metal4 up to TopMetal2 in the
same way, and TopMetal2 returns M2's current to the frame on both sides of Cc: over Cb1
down to the frame, where the vss pin now sits on TopMetal2, and between Cc and the
right-hand capacitors. The old path through a 6 um Metal5 strip and Cb1's bottom plate is
gone, and Mlp's source joins M2's source bar. The gate-line and capacitor taps have arrays
and wide TopMetal1 or TopMetal2 risers. Cc's bottom plate also feeds M2's lower gate strap
through four Metal4 risers along the row, so the strap is no longer a line fed from one
end.

The resistances below are from the drawn geometry at typical: cuts times the per-cut value
of the kit's extraction deck (9 ohm on Via1 to Via4, 2.2 ohm on TopVia1, 1.1 ohm on
TopVia2) and squares along the current path times the sheet resistance (88 mohm on Metal2
to Metal5, 18 mohm on TopMetal1, 11 mohm on TopMetal2). The cuts were counted in
build/layout/lna_core.gds from ``make layout``, for the old layout at commit 8a9047a. A
strap or plate is counted from the middle of its via array. M2's source current enters the
TopMetal2 plate along the row and leaves at both ends, so the plate counts at a twelfth of
its end-to-end resistance. The source paths start at the Metal3 source bars and leave out
the devices' own Via2 columns (75 cuts or 0.12 ohm on M1, 240 cuts or 0.04 ohm on M2, the
same before and after). A tap runs from its line or bus to the capacitor's plate.

============================== ======== ======== ===========
Path                           Before   After    Budget
============================== ======== ======== ===========
M1's source feed, bar to rfin  4.47     0.24     0.3
M2's source return, to frame   1.37     0.15     0.2
vb1 tap                        29.6     0.61     2
vbc tap, left (TopMetal2)      38.2     0.98     2
vbc tap, right (TopMetal1)     38.2     1.30     2
vbs tap, left                  25.9     0.72     2
vbs tap, right                 25.9     1.17     2
Clp tap, vd1 side              20.4     0.52     2
Clp tap, nclp side             18.0     0.39     2
Cf tap, vd1 or vd2 side        20.6     0.86     2 with gf side
Cf tap, gf side                29.5     1.08     2 with vd side
g2 tap, Cc to gate straps      27.4     0.22     none
============================== ======== ======== ===========

Figures are in ohm. M1's feed is 0.17 ohm of arrays (160 cuts of Via3 and Via4, 40 of
TopVia1) and 0.07 ohm of TopMetal1. M2's return is 0.06 ohm of arrays over the bar (900
cuts of Via3 and Via4, 200 of TopVia1, 40 of TopVia2), then the left strap (0.12 ohm) in
parallel with the right one (0.22 ohm). About half of each strap is its landing on the 2.5
um frame, which takes one row of TopVia2. The old return is 0.20 ohm of eleven straps,
0.60 ohm of the Metal5 bus, 0.48 ohm of the strip and 0.09 ohm of Cb1's plate, and 0.33
ohm more along the frame to the old vss pin. The Cf taps were 20.6 ohm on the drain side
and 29.5 ohm from the bottom plate to the follower's gate. They now sum to 1.94 ohm on
vd1's side and 1.97 ohm on vd2's (0.89 ohm on the drain side there). The stopper's heads
each carry six more Via1 cuts beside the generator's two (1.1 ohm a head).

As a cross-check, we extracted the same GDS with wire resistance (a configuration of our
own with ``parasitics = "rc"``, outside signoff/, through ``signoff extract``) and solved
the extracted resistors for the resistance between node sets, with each set of device
terminals tied together. These figures also hold what the geometry leaves out: M1's and
M2's own columns and contacts (about 0.3 ohm on M1), the gate straps between a tap and its
devices, and the drain buses between M1c or M2c and a capacitor.

==================================== ======== ========
Magic, resistance extraction         Before   After
==================================== ======== ========
rfin pin to M1's 15 source nodes     4.77     0.52
vss pin to M2's 40 source nodes      1.61     0.22
Cb1 to M1's gates                    30.7     1.64
Cbc to the cascodes' gates           40, 41   2.4, 4.6
Cbs to the sinks' gates              34, 34   3.8, 3.0
Clp to M1c's drains                  22.9     2.6
Cf to M1c's and M2c's drains         23.6, 25 3.8, 6.0
Cc to M2's gates                     28.7     0.54
==================================== ======== ========

With the same extraction in noise_hp (a copy of signoff/lna.toml with the extracted
netlist given as ``extracted``, vb1 and g2 left to the RF model as in DR-28's run), nf_hp
read 3.03 dB at tt and 3.82 dB at ss_hot with the 20-ohm stoppers, against 3.52 and
4.37 dB before. Shorting one group of nets at a time showed where the rest sat at tt: the
follower gate nets 0.08 dB, vss 0.05 dB, vbs 0.04 dB, the drain and cascode nodes 0.02 dB
and rfin 0.01 dB.

The recorded run of the final layout (``make rc``, doc/runs/rc.txt) meets every row on
the RC view: nf_hp 2.96 dB at tt and 3.73 dB at ss_hot, nf_lp 5.02 dB at ss_hot, gain_hp
13.09 dB at ss_hot. nf_hp lies 0.154 dB above the capacitance-only view at tt, just over
the 0.15 dB aim. Its path table meets every tap budget (1.2 to 2.0 ohm) but gives 0.52 ohm
from the rfin pin to M1's sources and 0.22 ohm from M2's sources to the vss pin, against
0.3 and 0.2 ohm. Both figures include the RF cells' own source columns. In the network
that the path run solves, every source column of M1 fans out from one node of the feed,
which sits 0.21 ohm from the pin, and the 15 columns (a Via2 strip of one cut's width and
the generator's contacts each) add the other 0.30 ohm. The feed itself is within its
budget, while the cells' columns are fixed by the kit's RF cell, so the measured path
stays above 0.3 ohm.

Drain buses and Cf's taps
-------------------------

The first path run of the new layout gave 8.5 ohm from vd2 to Cf of outn and 1.8 ohm on
the vd1 side, where the geometry gave under 2 ohm for each tap. The labels vd1 and vd2
covered the whole 160 um buses, and Magic put each label's node at the bus's lower left
corner, which for vd2 lies at the far end from Cf. The labels now sit where the cascodes'
drains land. From there vd2's Metal3 bus alone still ran about 70 um to Cf's tap (2.5 ohm),
because the interleaved array spreads the bus along the whole row. Both buses now carry
Metal4 and Metal5 between the cascodes and Cf (vd2 TopMetal1 too), which gives 1.65 and
1.17 ohm. A TopMetal1 run on vd1 came within 1.64 um of the vbs riser (TM1.b), so vd1 has
none. The runs cost 0.01 dB of nf_hp and 0.09 dB of gain at tt on the capacitance-only
view.

The bias lines reach their pins through the bias's RC filters (200 kohm and more), so a
pin is no AC ground. Their taps are taken from the plates of the decoupling capacitors
(vb1 1.70, vbc 1.93 and vbs 1.96 ohm to the gates). From the pins they read up to 4 ohm.

Resistor array on a common centroid
-----------------------------------

R1's units sat in one block beside R2lp's and R2hp's, with centroids at -61.2, -20.7 and
+40.5 um, so a gradient along the array entered R1/R2 at first order. The script now
orders the units so that each group lies in mirrored pairs about the array's centre,
spread evenly through each half, and a group with an odd count puts its last unit in the
middle. With 17, 28 and 40 units the one odd unit is R1's, at the centre, and all three
centroids are at 0.000 um (printed by ``make layout`` in build/layout/magic.log). Every
count combination can be drawn. When two counts are odd their units take the two middle
places, and the centroids stay within 0.06 um of the centre (17, 27 and 40 units). The
dummies stay at both ends.

With the groups interleaved, each drain and supply net needs a bus along the whole array.
vd2's bus lies under the heads as before and vd1's 3 um below it, and R1's Metal2 stubs
cross under vd2's bus. vdd's bus lies over the heads and r2x's outside it. M2c's drain
straps cross vd1's bus on Metal4.

Cost in the capacitance-only figures
------------------------------------

Both changes add wiring capacitance, mostly the interleaved array. In Magic's capacitance
extraction of the final layout (``signoff extract signoff/lna_core.toml``), against commit
8a9047a:

========================= ========= =========
Net                       Before    After
========================= ========= =========
vd1                       66.6 fF   90.7 fF
vd2                       166.9 fF  180.4 fF
of which vd1 to vd2       0.2 fF    9.0 fF
rfin                      98.1 fF   105.2 fF
g2                        269.3 fF  292.0 fF
lna_core.wiring_fF        1652      1830
========================= ========= =========

A variant of the script with the old block order and the new wiring put vd1 at 68.8 fF and
vd2 at 172.8 fF in Magic's extraction, so about 23 fF of vd1's increase comes with the
interleaved array: its bus now runs the whole array, and vd1 faces vd2 at R1's crossings.
rfin gains 7 fF from the thicker feed and the risers beside Cc, and g2 23 fF from its
risers and the larger tap.

The benches at tt on the extracted core (``signoff sim signoff/lna.toml BENCH --corner
tt``), before and after:

======================================= ================== ==================
Figure                                  Before             After
======================================= ================== ==================
ac_hp gain_min_db                       14.90              14.38
ac_hp gain_vd1_2g_db, gain_vd2_2g_db    12.69, 12.48       12.11, 12.33
ac_hp k_2g                              0.909              0.907
sp_hp s11_max_db                        -10.21             -10.02
sp_hp s11_wide_max_db                   -9.05              -8.88
sp_lp s11_max_db                        -11.28             -11.05
noise_hp nf_2g_db                       2.67               2.85
noise_hp m1_share_pct                   0.84               0.61
noise_hp worst of 10 mismatch samples   2.76               2.95
ac_lp gain_min_db                       11.65              11.01
noise_lp nf_2g_db                       3.73               3.98
noise_lp m1_share_pct                   6.6                6.3
drain_balance, tt, ss_cold, ff_cold     0.21, 0.07, 0.39   0.22, 0.53, 0.02
======================================= ================== ==================

With 20-ohm stoppers, about 0.09 dB of nf_hp and 0.11 dB of nf_lp was the stoppers (next section). The rest
is the lower drain gains, and the balance is left for the retrim. The core stays 250 by
186 um (46,500 um2, signoff's lna_core.area_um2).

Follower gate stopper
---------------------

DR-43 found the real part of the impedance at the follower gates negative above 10 GHz on
the extracted core: ac_hp's test current swept to 40 GHz read -0.31 ohm at gfp (32 GHz)
and +0.25 ohm at gfn at tt. Ideal series resistors in the extracted netlist gave a least
real part of -0.13 ohm with 2 ohm, +0.14 ohm with 5 ohm, +0.39 ohm with 10 ohm and
+0.82 ohm with 20 ohm over the four corners and both modes. The first stopper was 20 ohm
of rsil, but its thermal noise reaches the outputs through the followers: in noise_hp at
tt on the extracted core, ideal resistors of 10 and 20 ohm raised nf_hp by 0.058 and
0.116 dB. The stoppers are now 10 ohm (rsil, w = 2 um, l = 1.6 um, between gfp and
gfp_gate, gfn and gfn_gate likewise), and the rows sweep 0.1 to 40 GHz. In the CI run
the least real part is 0.61 ohm (ss_cold, high mode).

Vias in Magic's resistance extraction
-------------------------------------

The first RC extraction of the new layout gave 0.55 ohm from the vss pin to M2's sources,
where the geometry gives under 0.2 ohm. Magic takes one via area as one node, so an array
88 um long acts as a single contact at its middle, and the current runs along the bars to
reach it. Long arrays are now split into pieces of about 4 um (``via_row``) under metals
drawn whole, which gave 0.39 ohm. Most of the rest was the old vss pin, 30 um along the
2.5 um frame from the strap's landing, and with the pin on the strap it read 0.19 ohm. The
final layout, with Metal5 and TopMetal1 over M2's source bar alone, reads 0.22 ohm.
Splitting the arrays under metals drawn piece by piece first left 0.18 um notches between
the pieces (M3.b, M4.b, TM1.b and TM2.b).

vd1 against vd2 on the interleaved array
----------------------------------------

With vd1's bus 1.5 um below vd2's, Magic's extraction put 13.3 fF between them, and the
two drains swing in antiphase. With the bus 3 um lower and M2c's straps 1 um wide it was
10.0 fF. In variants of that layout, removing R1's stubs took 5.7 fF away and removing
M2c's crossings 2.3 fF. R1's stubs are now 0.34 um wide, which left 9.0 fF. Metal1 stubs
cut it to 7.5 fF but put 3.6 fF more on vd1 to vss, so they were not kept. The via arrays
of the wiring repair brought it to 10.07 fF, and the buses widened for current density to
11.37 fF (the extracted netlist of the CI run of this revision).

Other faults met while drawing
------------------------------

- Metal3 along both of M2's gate straps, under the Metal5 of the vss return as it then
  was, brought g2 to 330 fF together with the four risers. Without the Metal3, and with
  Metal5 and TopMetal1 over M2's source bar alone, g2 is 292 fF.
- The vbs risers on TopMetal1 ran 1.7 um from Cf's top plates and put 4.3 fF on vd1 and on
  vd2. The left riser now keeps 3.8 um (2.8 fF). The right one has no room to move beside
  the vbc riser.
- The vbc pin stayed on the Metal4 riser that was removed, and LVS saw M1c's gates and
  Cbc's left half as a net of their own. The pin is on the TopMetal2 riser.
- Clp's TopMetal1 line started at the capacitor's edge and left a 0.2 um notch (TM1.b, and
  MIM.e against the MIM edge), so Clp's top plate was open in LVS. The line now starts
  over the plate.

M1's share of the output noise
------------------------------

The first noise benches read M1's share as a test current's transfer from s1 to rfin times
the drain noise of a probe whose terminals followed M1's through controlled sources. The
controlled sources copy the circuit's noise at M1's terminals into the probe, and on the
extracted core the bench read 0.84 % where M1's 30 fingers give 0.43 %. Holding the probe
at M1's DC voltages from independent sources and keeping the drain transfer gave 0.82 %
against 1.09 % for M1's own instances on the schematic view at tt. That misses the noise
of the well and bulk network, which enters the circuit at the source junction on rfin
(0.28 % of the output noise) rather than as a drain current.

The share is now the sum of the contributions that ngspice reports for M1's own devices
(scripts/bench/m1_share.tcl reads them from noise_2g.txt and finds M1's fingers in the run's
netlist by their nets), so it is exact on each view. Beside it, the probe's short-circuit
noise currents at drain, gate and source are injected into s1, vb1 and rfin through
noiseless high-pass paths in a second run, which carries the correlations between its
terminals. On the schematic view both read 1.069 % at tt (doc/runs/m1_share.txt). On the
extracted core the probe reads 0.660 % against 0.333 %, because the probe holds the
schematic's three cells with their gate resistance while the extracted view has 30
fingers with theirs in parallel.

M2's current from R2's drop
---------------------------

M2's current was read from a one-finger probe with its source on node 0, so a resistance
in M2's source return never showed (the probe read 5.98 mA where M2 carried 5.19 mA in
DR-28's run). ac_hp, ac_lp and bias now hold one rppd unit at the voltages of R2lp's and
R2hp's units and scale its current by their counts. In doc/runs/rc.txt at tt that reads
5.83 mA on the RC view against 5.89 mA from the probe, and 5.90 mA on both on the
capacitance-only view.

R2's drop was still not M2's current on the RC view: the unit probe takes its voltages at
the labels of vd2 and r2x, so the drop also held the wiring's, and the drawn units carry
postsim=1 while the probe's unit does not. ac_hp, ac_lp, bias and core_currents now read
M2's current as the sum of its cascode fingers' drain currents. After the operating point
the deck calls scripts/bench/finger_current.tcl through ngspice's shell, which finds the
fingers by their nets in the run's netlist (gate on vbc, channel between vd2 and s2, in
either orientation) and writes an ngspice script that sums their ids. The deck then
sources it. A script that finds no finger writes nothing, so the deck's source fails and
voids the run. ac_hp prints R2's drop (m2_r2_drop_ma) and the one-finger probe
(m2_probe_ma) beside it. doc/runs/rc.txt (``make rc``, layout of commit bb3f029) at tt:
5.765 mA from the 60 fingers on the RC view against 5.824 mA from R2's drop and 5.891 mA
from the probe, and 5.895 mA on all three on the capacitance-only view. The finger sum
needs PSP's ids to be positive in either orientation of a finger, which
tests/finger_current.test shows with 1 mA through two fingers written each way round.

Balance retrim after the common centroid
----------------------------------------

With the array on a common centroid, M1's share at tt on the extracted core fell from
0.434 % (block array) to 0.333 % (own fingers, noise_hp). The unit counts were then swept
on the extracted netlist of the new layout at tt and ss_hot, with units removed or repeated
in the netlist (noise_hp, noise_lp and ac_hp):

=========================== ========== ========== ================ ==========
R1, R2lp, R2hp units        nf_hp tt   nf_hp      balance tt       M2c tt
                                       ss_hot
=========================== ========== ========== ================ ==========
18, 28, 40                  2.84 dB    3.61 dB    +1.09, -1.26 dB  0.268 V
17, 28, 40 (built)          2.79 dB    3.55 dB    +1.50, -1.08 dB  0.268 V
16, 28, 40                  2.75 dB    3.49 dB    +1.93, -0.90 dB  0.268 V
15, 28, 40                  2.70 dB    3.44 dB    +2.38, -0.73 dB  0.268 V
17, 28, 37                  2.78 dB    3.53 dB    +1.23, -1.28 dB  0.251 V
=========================== ========== ========== ================ ==========

A higher R1 lowers the noise figure but moves the output balance further from 0 dB at
0.7 GHz, and fewer R2hp units take stack headroom that the crossings need (M2c 0.063 V at
ff, 1.08 V, 85 C, wcs with the built trim). The counts stay 17, 28 and 40.

Noise figure margin at ss_hot
-----------------------------

nf_hp at ss_hot on the capacitance-only view was 3.40 dB before this revision and is 3.56
dB now (CI run), against an aim of 3.3 dB. The stoppers take 0.06 dB, the interleaved
array and the drain buses' extra capacitance about 0.1 dB. Other routes were tried on the
extracted netlist at ss_hot: the sinks at 4 um a finger (replica scaled with them) gave
-0.04 dB for less sink headroom, the followers' current 9 % higher -0.04 dB for 0.66 mW,
and R1 two units higher -0.12 dB for 0.9 dB more output imbalance. None was kept, so the
aim is not reached. The limit of 4.0 dB is met with 0.44 dB on this view and 0.27 dB on
the RC view.

Output balance
--------------

ac_hp now prints the output balance over 0.7 to 2.7 GHz. In the high mode at tt it runs
from +1.5 dB at 0.7 GHz to -1.1 dB at 2.7 GHz, with the phase 9 to 16 degrees from 180
(CI run), against an aim of 1 dB and 10 degrees. The ratio slopes because the drain poles
differ: vd1's lies near 2.4 GHz (R1 306 ohm with about 220 fF) and vd2's near 4.4 GHz (R2
83 ohm with about 430 fF), and the balance is set at 2 GHz, where the cancellation needs
it. A slope of 2.6 dB can't be held within 1 dB by the unit counts. Halving M1c took the
balance to 1.27 dB and 9.7 degrees but left M1 0.052 V above Vdsat at tt, because M1's
bias replica and vbc follow M1c's density. About 250 fF more on vd2 would match the poles
and cost some 0.9 dB of gain at 2.7 GHz and noise figure at 2 GHz. Neither was kept, and
the stretch rows stay missed.

Summary line of signoff sim
---------------------------

The first ``make rc`` after the bench changes gave no figure for ac_hp on either view and
no M1 share on the RC view. signoff sim's summary line ends in 'and 7 more' once a bench
prints many figures, and rc.tcl read its figures from that line. It now reads each run's
deck and post-script logs. The RC configuration also lacked the benches' post scripts.

First command on a fresh clone
------------------------------

``make main`` ran func, which needs build/layout/lna_core.gds, without building it, so it
failed on a fresh clone. main and bench now depend on layout.

Current density of the drawn core
---------------------------------

Every DC path of lna_core is held to the Maximum Current Densities of the kit's SG13G2
Process Specification (section 2.15, 11 years at 105 C) and to its rppd limit of 1.2
mA/um of width. The limits are 1 mA/um on Metal1 wider than 0.36 um (0.36 mA below),
2 mA/um on Metal2 to Metal5 wider than 0.3 um (0.6 mA below), 15 and 16 mA/um on
TopMetal1 and TopMetal2, and 0.3, 0.4, 1.4 and 10 mA a cut on Contact, Via1 to Via4,
TopVia1 and TopVia2. A narrow line's limit is its fixed current, shown below per um of
its width.

layout/lna_core.tcl lists each path as it is drawn: its layer, its width or its via area,
and its current as shares of eight branch currents. ``make layout`` then counts the cuts
of each via area in the GDS (layout/paths.py) and writes build/layout/lna_core.paths. The
core_currents bench of signoff/lna_core.toml runs one operating point on the extracted core
with the schematic bias and prints the branch currents, M1's from Ls, M2's as the sum of
its cascode fingers' currents and the others from one-unit probes at the real devices'
terminal voltages (R1's probe agrees with Ls within 1e-5 %). scripts/bench/current_density.tcl, its post script, takes the GDS and the cell
name, so any drawn cell with its own path table can run it. It prints the number of paths
over their limit and the worst ratio, and writes its table beside the run's log. The row
current_density (at most 0 paths over) runs at ff_cold, where M2 and the followers draw
the most.

==================== ========= ========= =========
Branch (mA)          tt        ss_cold   ff_cold
==================== ========= ========= =========
m1 (M1, M1c, R1)     1.353     1.322     1.313
m2 (M2, M2c)         5.895     5.648     5.909
r2l (R2lp)           2.644     2.571     2.595
r2h (R2hp and Msw)   3.251     3.077     3.314
fp, fn (followers)   3.045     2.737     3.261
kp, kn (sinks)       3.045     2.737     3.261
==================== ========= ========= =========

These come from ``signoff sim signoff/lna_core.toml core_currents`` at each corner on the
extracted core. The worst path reached 0.846 of its limit at tt, 0.760 at ss_cold and
0.906 at ff_cold.

The table rests on these rules:

- A bus or a row's bar is fed at its straps. Each resistor unit or transistor cell is
  taken by its nearest strap, and the line beside a strap carries what that strap takes
  from that side. Past the outer straps this is exact.
- Where a bus has Metal4 and Metal5 above it (the right part of vd2, the left part of
  vd1), only its Metal3 is counted.
- On a transistor's diffusion column, contacts and Via1 cuts alternate along the whole
  Metal1 strip, so the strip carries at most the current between neighbours. It is held to
  two contacts' share of the column (with even sharing the worst point carries 0.084 of the
  column). The column's Metal2 strip is held to the whole column current, which flows to
  our Via2 in its upper half. The worst column is an inner one, which carries two fingers.
- The TopMetal2 straps of vss and the frame are taken to carry all of M2's current on
  either side, with the sinks' current added. The frame's five metals share by their
  sheet resistance.
- One unit of each resistor group is listed, since every unit of a group carries the same
  current. The gates, Rb2, Rf, the gate stoppers and the Clp switch carry no DC.

With the buses as they were (1.2 um of Metal3), two of the 348 paths were over at
ff_cold: vd2's bus left of M2c's first strap at 1.231 of its limit (2.955 mA, 2.46 mA/um)
and r2x's bus left of Msw's first strap at 1.001 (2.403 mA, 2.00 mA/um). At tt they carry
2.46 and 1.96 mA/um. Both buses collect R2's units from the whole array and deliver them to
straps that lie right of the array's centre.

The repair widens r2x's bus to 2 um along its length, towards the vdd bus (0.7 um apart),
and vd2's to 2 um from its left end to M2c's straps. vd1's bus stays where it was, 2.2 um
from the widened part. The core keeps its size (250 by 186 um, 46,500 um2, signoff's
lna_core.area_um2) and passes DRC, LVS and the drain balance (``signoff run
signoff/lna_core.toml``, SIGNOFF PASS). The drain balance is 0.24, 0.56 and 0.01 dB at tt,
ss_cold and ff_cold. No path is over now, and the worst is the sinks' column Metal2 at
0.906 of 0.6 mA.

The widening adds capacitance to the drains. In Magic's capacitance-only extraction vd1
to vd2 rose from 10.07 to 11.37 fF, vd1 from 94.5 to 95.5 fF and vd2 from 196.4 to 198.4
fF. On the extracted core at ss_hot (``signoff sim signoff/lna.toml ac_hp`` and
``noise_hp --corner ss_hot``, the same commit with the old and the new buses):

================================ ========== ==========
Row at ss_hot                    1.2 um     widened
================================ ========== ==========
gain_hp (least, 0.7 to 2.7 GHz)  13.174 dB  13.142 dB
nf_hp                            3.561 dB   3.566 dB
balance_amp_hp (stretch)         1.126 dB   1.145 dB
balance_phase_hp (stretch)       13.99 deg  14.11 deg
================================ ========== ==========

Every path at ff_cold, from the table that current_density.tcl wrote in ``signoff run
signoff/lna_core.toml``, largest ratio first:

============================ ========= ========= ============ ============ ====== =====
Path                         Layer     Size      Current (mA) Density      Limit  Ratio
============================ ========= ========= ============ ============ ====== =====
``mkn_column``               Metal2    0.200 um  0.543        2.718 mA/um  3.000  0.906
``mkp_column``               Metal2    0.200 um  0.543        2.718 mA/um  3.000  0.906
``frame_bottom``             Metal1    1.820 um  1.418        0.779 mA/um  1.000  0.779
``mkn_source``               Metal3    2.100 um  3.261        1.553 mA/um  2.000  0.776
``mkn_up_right_of_104.0``    Metal3    2.100 um  3.261        1.553 mA/um  2.000  0.776
``mkp_source``               Metal3    2.100 um  3.261        1.553 mA/um  2.000  0.776
``mkp_up_right_of_-104.0``   Metal3    2.100 um  3.261        1.553 mA/um  2.000  0.776
``vd2_bus_left_of_1.1``      Metal3    2.000 um  2.955        1.477 mA/um  2.000  0.739
``vdd_rail_right_of_0.0``    Metal5    6.000 um  8.568        1.428 mA/um  2.000  0.714
``m2c_strap_23.8_bus``       Via3      4 cuts    0.985        0.246 mA/cut 0.400  0.616
``m2c_strap_31.3_bus``       Via3      4 cuts    0.985        0.246 mA/cut 0.400  0.616
``m2c_strap_8.7_bus``        Via3      4 cuts    0.985        0.246 mA/cut 0.400  0.616
``vd2_bus_right_of_38.9``    Metal3    1.200 um  1.477        1.231 mA/um  2.000  0.616
``r2x_bus_left_of_36.5``     Metal3    2.000 um  2.403        1.201 mA/um  2.000  0.601
``msw_column``               Metal2    0.200 um  0.331        1.657 mA/um  3.000  0.552
``msw_strap_36.5_down``      Metal4    1.000 um  1.105        1.105 mA/um  2.000  0.552
``msw_strap_36.5_up``        Metal4    1.000 um  1.105        1.105 mA/um  2.000  0.552
``msw_strap_41.0_down``      Metal4    1.000 um  1.105        1.105 mA/um  2.000  0.552
``msw_strap_41.0_up``        Metal4    1.000 um  1.105        1.105 mA/um  2.000  0.552
``msw_strap_45.5_down``      Metal4    1.000 um  1.105        1.105 mA/um  2.000  0.552
``msw_strap_45.5_up``        Metal4    1.000 um  1.105        1.105 mA/um  2.000  0.552
``mfn_column``               Metal2    0.200 um  0.326        1.631 mA/um  3.000  0.544
``mfn_strap_100.0``          Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mfn_strap_104.0``          Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mfn_strap_108.0``          Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mfp_column``               Metal2    0.200 um  0.326        1.631 mA/um  3.000  0.544
``mfp_strap_-100.0``         Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mfp_strap_-104.0``         Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mfp_strap_-108.0``         Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mkn_link_102.0``           Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mkn_link_104.0``           Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mkn_link_106.0``           Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mkp_link_-102.0``          Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mkp_link_-104.0``          Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``mkp_link_-106.0``          Metal4    1.000 um  1.087        1.087 mA/um  2.000  0.544
``m2_link_0.6``              Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2_link_15.7``             Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2_link_23.3``             Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2_link_30.8``             Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2_link_38.4``             Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2_link_8.2``              Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2c_strap_1.1``            Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2c_strap_16.2``           Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2c_strap_23.8``           Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2c_strap_31.3``           Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2c_strap_38.9``           Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``m2c_strap_8.7``            Metal4    1.000 um  0.985        0.985 mA/um  2.000  0.492
``frame_bottom``             Metal2    1.820 um  1.772        0.974 mA/um  2.000  0.487
``frame_bottom``             Metal3    1.820 um  1.772        0.974 mA/um  2.000  0.487
``frame_bottom``             Metal4    1.820 um  1.772        0.974 mA/um  2.000  0.487
``frame_bottom``             Metal5    2.500 um  2.435        0.974 mA/um  2.000  0.487
``vd1_bus_right_of_-56.0``   Metal3    1.200 um  1.158        0.965 mA/um  2.000  0.483
``vdd_rail_left_of_0.0``     Metal5    6.000 um  5.176        0.863 mA/um  2.000  0.431
``m2c_strap_1.1_bus``        Via3      6 cuts    0.985        0.164 mA/cut 0.400  0.410
``m2c_strap_16.2_bus``       Via3      6 cuts    0.985        0.164 mA/cut 0.400  0.410
``m2c_strap_38.9_bus``       Via3      6 cuts    0.985        0.164 mA/cut 0.400  0.410
``msw_down_left_of_45.5``    Metal3    2.100 um  1.657        0.789 mA/um  2.000  0.395
``msw_down_right_of_36.5``   Metal3    2.100 um  1.657        0.789 mA/um  2.000  0.395
``msw_up_left_of_45.5``      Metal3    2.100 um  1.657        0.789 mA/um  2.000  0.395
``msw_up_right_of_36.5``     Metal3    2.100 um  1.657        0.789 mA/um  2.000  0.395
``mfn_down_left_of_102.0``   Metal3    2.100 um  1.631        0.776 mA/um  2.000  0.388
``mfn_down_right_of_106.0``  Metal3    2.100 um  1.631        0.776 mA/um  2.000  0.388
``mfn_up_left_of_108.0``     Metal3    2.100 um  1.631        0.776 mA/um  2.000  0.388
``mfn_up_right_of_100.0``    Metal3    2.100 um  1.631        0.776 mA/um  2.000  0.388
``mfp_down_left_of_-106.0``  Metal3    2.100 um  1.631        0.776 mA/um  2.000  0.388
``mfp_down_right_of_-102.0`` Metal3    2.100 um  1.631        0.776 mA/um  2.000  0.388
``mfp_up_left_of_-100.0``    Metal3    2.100 um  1.631        0.776 mA/um  2.000  0.388
``mfp_up_right_of_-108.0``   Metal3    2.100 um  1.631        0.776 mA/um  2.000  0.388
``m2_up_left_of_0.6``        Metal3    2.350 um  1.773        0.754 mA/um  2.000  0.377
``m2_up_right_of_38.4``      Metal3    2.350 um  1.773        0.754 mA/um  2.000  0.377
``msw_strap_36.5_bus``       Via3      8 cuts    1.105        0.138 mA/cut 0.400  0.345
``msw_strap_41.0_bus``       Via3      8 cuts    1.105        0.138 mA/cut 0.400  0.345
``msw_strap_45.5_bus``       Via3      8 cuts    1.105        0.138 mA/cut 0.400  0.345
``m2c_column``               Metal2    0.200 um  0.197        0.985 mA/um  3.000  0.328
``vdd_stripe_25.7_bus``      Via3      4 cuts    0.525        0.131 mA/cut 0.400  0.328
``vdd_stripe_57.7_bus``      Via3      4 cuts    0.525        0.131 mA/cut 0.400  0.328
``frame_left``               Metal1    1.820 um  0.504        0.277 mA/um  1.000  0.277
``frame_right``              Metal1    1.820 um  0.504        0.277 mA/um  1.000  0.277
``msw_strap_36.5_down_1``    Via3      10 cuts   1.105        0.111 mA/cut 0.400  0.276
``msw_strap_36.5_up_1``      Via3      10 cuts   1.105        0.111 mA/cut 0.400  0.276
``msw_strap_41.0_down_1``    Via3      10 cuts   1.105        0.111 mA/cut 0.400  0.276
``msw_strap_41.0_up_1``      Via3      10 cuts   1.105        0.111 mA/cut 0.400  0.276
``msw_strap_45.5_down_1``    Via3      10 cuts   1.105        0.111 mA/cut 0.400  0.276
``msw_strap_45.5_up_1``      Via3      10 cuts   1.105        0.111 mA/cut 0.400  0.276
``mfn_strap_100.0_1``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mfn_strap_104.0_1``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mfn_strap_108.0_1``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mfp_strap_-100.0_1``       Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mfp_strap_-104.0_1``       Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mfp_strap_-108.0_1``       Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkn_column``               Via2      5 cuts    0.543        0.109 mA/cut 0.400  0.272
``mkn_link_102.0_1``         Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkn_link_102.0_2``         Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkn_link_104.0_1``         Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkn_link_104.0_2``         Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkn_link_106.0_1``         Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkn_link_106.0_2``         Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkp_column``               Via2      5 cuts    0.543        0.109 mA/cut 0.400  0.272
``mkp_link_-102.0_1``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkp_link_-102.0_2``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkp_link_-104.0_1``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkp_link_-104.0_2``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkp_link_-106.0_1``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``mkp_link_-106.0_2``        Via3      10 cuts   1.087        0.109 mA/cut 0.400  0.272
``vdd_stripe_25.7``          Metal4    1.000 um  0.525        0.525 mA/um  2.000  0.263
``vdd_stripe_57.7``          Metal4    1.000 um  0.525        0.525 mA/um  2.000  0.263
``m2_column``                Metal2    0.200 um  0.148        0.739 mA/um  3.000  0.246
``m2_link_0.6_1``            Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_0.6_2``            Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_15.7_1``           Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_15.7_2``           Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_23.3_1``           Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_23.3_2``           Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_30.8_1``           Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_30.8_2``           Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_38.4_1``           Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_38.4_2``           Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_8.2_1``            Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2_link_8.2_2``            Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2c_strap_1.1_1``          Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2c_strap_16.2_1``         Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2c_strap_23.8_1``         Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2c_strap_31.3_1``         Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2c_strap_38.9_1``         Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2c_strap_8.7_1``          Via3      10 cuts   0.985        0.099 mA/cut 0.400  0.246
``m2c_down_right_of_0.6``    Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_down_right_of_15.7``   Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_down_right_of_23.3``   Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_down_right_of_30.8``   Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_down_right_of_38.4``   Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_down_right_of_8.2``    Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_up_right_of_1.1``      Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_up_right_of_16.2``     Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_up_right_of_23.8``     Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_up_right_of_31.3``     Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_up_right_of_38.9``     Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``m2c_up_right_of_8.7``      Metal3    2.100 um  0.985        0.469 mA/um  2.000  0.234
``vdd_stripe_-38.3_bus``     Via3      4 cuts    0.355        0.089 mA/cut 0.400  0.222
``m1c_column``               Metal2    0.200 um  0.131        0.656 mA/um  3.000  0.219
``mkn_column``               Metal1    0.260 um  0.078        0.299 mA/um  1.385  0.216
``mkp_column``               Metal1    0.260 um  0.078        0.299 mA/um  1.385  0.216
``vdd_stripe_65.7_bus``      Via3      4 cuts    0.340        0.085 mA/cut 0.400  0.212
``vdd_bus_left_of_57.7``     Metal3    1.200 um  0.432        0.360 mA/um  2.000  0.180
``vdd_bus_right_of_25.7``    Metal3    1.200 um  0.432        0.360 mA/um  2.000  0.180
``vdd_stripe_-38.3``         Metal4    1.000 um  0.355        0.355 mA/um  2.000  0.178
``frame_left``               Metal2    1.820 um  0.630        0.346 mA/um  2.000  0.173
``frame_left``               Metal3    1.820 um  0.630        0.346 mA/um  2.000  0.173
``frame_left``               Metal4    1.820 um  0.630        0.346 mA/um  2.000  0.173
``frame_left``               Metal5    2.500 um  0.866        0.346 mA/um  2.000  0.173
``frame_right``              Metal2    1.820 um  0.630        0.346 mA/um  2.000  0.173
``frame_right``              Metal3    1.820 um  0.630        0.346 mA/um  2.000  0.173
``frame_right``              Metal4    1.820 um  0.630        0.346 mA/um  2.000  0.173
``frame_right``              Metal5    2.500 um  0.866        0.346 mA/um  2.000  0.173
``vdd_stripe_65.7``          Metal4    1.000 um  0.340        0.340 mA/um  2.000  0.170
``msw_column``               Via2      5 cuts    0.331        0.066 mA/cut 0.400  0.166
``r2x_bus_right_of_45.5``    Metal3    2.000 um  0.663        0.331 mA/um  2.000  0.166
``vdd_stripe_-22.3_bus``     Via3      4 cuts    0.263        0.066 mA/cut 0.400  0.164
``vdd_stripe_-54.3_bus``     Via3      4 cuts    0.263        0.066 mA/cut 0.400  0.164
``vdd_stripe_-6.3_bus``      Via3      4 cuts    0.263        0.066 mA/cut 0.400  0.164
``vdd_stripe_-70.3_bus``     Via3      4 cuts    0.263        0.066 mA/cut 0.400  0.164
``vdd_stripe_17.7_bus``      Via3      4 cuts    0.263        0.066 mA/cut 0.400  0.164
``mfn_column``               Via2      5 cuts    0.326        0.065 mA/cut 0.400  0.163
``mfp_column``               Via2      5 cuts    0.326        0.065 mA/cut 0.400  0.163
``m1c_down_left_of_-55.5``   Metal3    2.100 um  0.656        0.312 mA/um  2.000  0.156
``m1c_down_right_of_-64.5``  Metal3    2.100 um  0.656        0.312 mA/um  2.000  0.156
``m1c_up_left_of_-56.0``     Metal3    2.100 um  0.656        0.312 mA/um  2.000  0.156
``m1c_up_right_of_-64.0``    Metal3    2.100 um  0.656        0.312 mA/um  2.000  0.156
``vdd_stripe_1.7_bus``       Via3      4 cuts    0.247        0.062 mA/cut 0.400  0.154
``m1_column``                Metal2    0.200 um  0.087        0.438 mA/um  3.000  0.146
``m1c_strap_-64.0_bus``      Via3      8 cuts    0.438        0.055 mA/cut 0.400  0.137
``msw_column``               Metal1    0.260 um  0.047        0.182 mA/um  1.385  0.132
``vdd_stripe_-22.3``         Metal4    1.000 um  0.263        0.263 mA/um  2.000  0.131
``vdd_stripe_-54.3``         Metal4    1.000 um  0.263        0.263 mA/um  2.000  0.131
``vdd_stripe_-6.3``          Metal4    1.000 um  0.263        0.263 mA/um  2.000  0.131
``vdd_stripe_-70.3``         Metal4    1.000 um  0.263        0.263 mA/um  2.000  0.131
``vdd_stripe_17.7``          Metal4    1.000 um  0.263        0.263 mA/um  2.000  0.131
``mfn_column``               Metal1    0.260 um  0.047        0.179 mA/um  1.385  0.129
``mfp_column``               Metal1    0.260 um  0.047        0.179 mA/um  1.385  0.129
``mkn_column``               Cont      14 cuts   0.543        0.039 mA/cut 0.300  0.129
``mkp_column``               Cont      14 cuts   0.543        0.039 mA/cut 0.300  0.129
``mkn_column``               Via1      11 cuts   0.543        0.049 mA/cut 0.400  0.124
``mkp_column``               Via1      11 cuts   0.543        0.049 mA/cut 0.400  0.124
``vdd_stripe_1.7``           Metal4    1.000 um  0.247        0.247 mA/um  2.000  0.124
``vss_landing_right``        TopVia1   56 cuts   9.170        0.164 mA/cut 1.400  0.117
``r2l_unit_high``            Via1      2 cuts    0.093        0.046 mA/cut 0.400  0.116
``r2l_unit_low``             Via1      2 cuts    0.093        0.046 mA/cut 0.400  0.116
``r1_stub_low``              Metal2    0.340 um  0.077        0.227 mA/um  2.000  0.114
``m1_link_-55.5``            Metal4    2.000 um  0.438        0.219 mA/um  2.000  0.109
``m1_link_-60.0``            Metal4    2.000 um  0.438        0.219 mA/um  2.000  0.109
``m1_link_-64.5``            Metal4    2.000 um  0.438        0.219 mA/um  2.000  0.109
``m1c_strap_-56.0_bus``      Via3      10 cuts   0.438        0.044 mA/cut 0.400  0.109
``m1c_strap_-56.0``          Metal4    2.000 um  0.438        0.219 mA/um  2.000  0.109
``m1c_strap_-60.0_bus``      Via3      10 cuts   0.438        0.044 mA/cut 0.400  0.109
``m1c_strap_-60.0``          Metal4    2.000 um  0.438        0.219 mA/um  2.000  0.109
``m1c_strap_-64.0``          Metal4    2.000 um  0.438        0.219 mA/um  2.000  0.109
``vdd_bus_right_of_-38.3``   Metal3    1.200 um  0.263        0.219 mA/um  2.000  0.109
``vdd_bus_right_of_65.7``    Metal3    1.200 um  0.263        0.219 mA/um  2.000  0.109
``vdd_stripe_-14.3_bus``     Via3      4 cuts    0.170        0.043 mA/cut 0.400  0.106
``vdd_stripe_-46.3_bus``     Via3      4 cuts    0.170        0.043 mA/cut 0.400  0.106
``vdd_stripe_-62.3_bus``     Via3      4 cuts    0.170        0.043 mA/cut 0.400  0.106
``m1_up_left_of_-64.5``      Metal3    2.100 um  0.438        0.208 mA/um  2.000  0.104
``m1_up_right_of_-55.5``     Metal3    2.100 um  0.438        0.208 mA/um  2.000  0.104
``m1_up_right_of_-60.0``     Metal3    2.100 um  0.438        0.208 mA/um  2.000  0.104
``r2h_unit_high``            Via1      2 cuts    0.083        0.041 mA/cut 0.400  0.104
``r2h_unit_low``             Via1      2 cuts    0.083        0.041 mA/cut 0.400  0.104
``r2l_unit_high``            Cont      3 cuts    0.093        0.031 mA/cut 0.300  0.103
``r2l_unit_low``             Cont      3 cuts    0.093        0.031 mA/cut 0.300  0.103
``vss_landing_left``         TopVia1   88 cuts   12.432       0.141 mA/cut 1.400  0.101
``msw_strap_36.5_rail``      Via4      28 cuts   1.105        0.040 mA/cut 0.400  0.099
``msw_strap_41.0_rail``      Via4      28 cuts   1.105        0.040 mA/cut 0.400  0.099
``msw_strap_45.5_rail``      Via4      28 cuts   1.105        0.040 mA/cut 0.400  0.099
``m2c_column``               Via2      5 cuts    0.197        0.039 mA/cut 0.400  0.098
``mfn_strap_100.0_rail``     Via4      28 cuts   1.087        0.039 mA/cut 0.400  0.097
``mfn_strap_104.0_rail``     Via4      28 cuts   1.087        0.039 mA/cut 0.400  0.097
``mfn_strap_108.0_rail``     Via4      28 cuts   1.087        0.039 mA/cut 0.400  0.097
``mfp_strap_-100.0_rail``    Via4      28 cuts   1.087        0.039 mA/cut 0.400  0.097
``mfp_strap_-104.0_rail``    Via4      28 cuts   1.087        0.039 mA/cut 0.400  0.097
``mfp_strap_-108.0_rail``    Via4      28 cuts   1.087        0.039 mA/cut 0.400  0.097
``r1_unit_high``             Via1      2 cuts    0.077        0.039 mA/cut 0.400  0.097
``r1_unit_low``              Via1      2 cuts    0.077        0.039 mA/cut 0.400  0.097
``r2l_unit_head``            Metal1    0.960 um  0.093        0.097 mA/um  1.000  0.097
``r2h_unit_high``            Cont      3 cuts    0.083        0.028 mA/cut 0.300  0.092
``r2h_unit_low``             Cont      3 cuts    0.083        0.028 mA/cut 0.300  0.092
``r1_unit_high``             Cont      3 cuts    0.077        0.026 mA/cut 0.300  0.086
``r1_unit_low``              Cont      3 cuts    0.077        0.026 mA/cut 0.300  0.086
``r2h_unit_head``            Metal1    0.960 um  0.083        0.086 mA/um  1.000  0.086
``vdd_stripe_-14.3``         Metal4    1.000 um  0.170        0.170 mA/um  2.000  0.085
``vdd_stripe_-46.3``         Metal4    1.000 um  0.170        0.170 mA/um  2.000  0.085
``vdd_stripe_-62.3``         Metal4    1.000 um  0.170        0.170 mA/um  2.000  0.085
``r1_unit_head``             Metal1    0.960 um  0.077        0.080 mA/um  1.000  0.080
``msw_column``               Cont      14 cuts   0.331        0.024 mA/cut 0.300  0.079
``m2c_column``               Metal1    0.260 um  0.028        0.108 mA/um  1.385  0.078
``mfn_column``               Cont      14 cuts   0.326        0.023 mA/cut 0.300  0.078
``mfp_column``               Cont      14 cuts   0.326        0.023 mA/cut 0.300  0.078
``r2l_unit``                 rppd      1.000 um  0.093        0.093 mA/um  1.200  0.077
``msw_column``               Via1      11 cuts   0.331        0.030 mA/cut 0.400  0.075
``mfn_column``               Via1      11 cuts   0.326        0.030 mA/cut 0.400  0.074
``mfp_column``               Via1      11 cuts   0.326        0.030 mA/cut 0.400  0.074
``vd2_bus_left_of_16.2``     Metal3    1.200 um  0.175        0.146 mA/um  2.000  0.073
``vd2_bus_left_of_23.8``     Metal3    1.200 um  0.175        0.146 mA/um  2.000  0.073
``vd2_bus_left_of_31.3``     Metal3    1.200 um  0.175        0.146 mA/um  2.000  0.073
``vd2_bus_left_of_38.9``     Metal3    1.200 um  0.175        0.146 mA/um  2.000  0.073
``vd2_bus_right_of_1.1``     Metal3    1.200 um  0.175        0.146 mA/um  2.000  0.073
``vd2_bus_right_of_16.2``    Metal3    1.200 um  0.175        0.146 mA/um  2.000  0.073
``vd2_bus_right_of_8.7``     Metal3    1.200 um  0.175        0.146 mA/um  2.000  0.073
``vdd_bus_left_of_-14.3``    Metal3    1.200 um  0.170        0.142 mA/um  2.000  0.071
``vdd_bus_left_of_-22.3``    Metal3    1.200 um  0.170        0.142 mA/um  2.000  0.071
``vdd_bus_left_of_-70.3``    Metal3    1.200 um  0.170        0.142 mA/um  2.000  0.071
``vdd_bus_left_of_17.7``     Metal3    1.200 um  0.170        0.142 mA/um  2.000  0.071
``vdd_bus_right_of_-54.3``   Metal3    1.200 um  0.170        0.142 mA/um  2.000  0.071
``vdd_bus_right_of_-6.3``    Metal3    1.200 um  0.170        0.142 mA/um  2.000  0.071
``vdd_bus_right_of_1.7``     Metal3    1.200 um  0.170        0.142 mA/um  2.000  0.071
``r2h_unit``                 rppd      1.000 um  0.083        0.083 mA/um  1.200  0.069
``m1_link_-55.5_1``          Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1_link_-55.5_2``          Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1_link_-60.0_1``          Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1_link_-60.0_2``          Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1_link_-64.5_1``          Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1_link_-64.5_2``          Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1c_strap_-56.0_1``        Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1c_strap_-60.0_1``        Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1c_strap_-64.0_1``        Via3      16 cuts   0.438        0.027 mA/cut 0.400  0.068
``m1c_column``               Via2      5 cuts    0.131        0.026 mA/cut 0.400  0.066
``vss_landing_right``        TopVia2   14 cuts   9.170        0.655 mA/cut 10.000 0.066
``r1_stub_low``              Via2      3 cuts    0.077        0.026 mA/cut 0.400  0.064
``r1_unit``                  rppd      1.000 um  0.077        0.077 mA/um  1.200  0.064
``vd1_bus_left_of_-64.0``    Metal3    1.200 um  0.154        0.129 mA/um  2.000  0.064
``m2_up_left_of_15.7``       Metal3    2.350 um  0.295        0.126 mA/um  2.000  0.063
``m2_up_left_of_23.3``       Metal3    2.350 um  0.295        0.126 mA/um  2.000  0.063
``m2_up_left_of_38.4``       Metal3    2.350 um  0.295        0.126 mA/um  2.000  0.063
``m2_up_right_of_0.6``       Metal3    2.350 um  0.295        0.126 mA/um  2.000  0.063
``m2_up_right_of_15.7``      Metal3    2.350 um  0.295        0.126 mA/um  2.000  0.063
``m2_up_right_of_23.3``      Metal3    2.350 um  0.295        0.126 mA/um  2.000  0.063
``m2_up_right_of_30.8``      Metal3    2.350 um  0.295        0.126 mA/um  2.000  0.063
``m2_up_right_of_8.2``       Metal3    2.350 um  0.295        0.126 mA/um  2.000  0.063
``m2_column``                Via2      6 cuts    0.148        0.025 mA/cut 0.400  0.062
``vdd_stripe_9.7_bus``       Via3      4 cuts    0.093        0.023 mA/cut 0.400  0.058
``vss_landing_left``         TopVia2   22 cuts   12.432       0.565 mA/cut 10.000 0.057
``r2l_stub_high``            Metal2    0.860 um  0.093        0.108 mA/um  2.000  0.054
``r2l_stub_low``             Metal2    0.860 um  0.093        0.108 mA/um  2.000  0.054
``m1c_column``               Metal1    0.260 um  0.019        0.072 mA/um  1.385  0.052
``m2_column``                Metal1    0.260 um  0.018        0.071 mA/um  1.385  0.051
``r2h_stub_high``            Metal2    0.860 um  0.083        0.096 mA/um  2.000  0.048
``r2h_stub_low``             Metal2    0.860 um  0.083        0.096 mA/um  2.000  0.048
``m2c_column``               Cont      14 cuts   0.197        0.014 mA/cut 0.300  0.047
``vdd_stripe_25.7_rail``     Via4      28 cuts   0.525        0.019 mA/cut 0.400  0.047
``vdd_stripe_57.7_rail``     Via4      28 cuts   0.525        0.019 mA/cut 0.400  0.047
``vdd_stripe_9.7``           Metal4    1.000 um  0.093        0.093 mA/um  2.000  0.046
``vss_strap_right``          TopMetal2 8.000 um  5.909        0.739 mA/um  16.000 0.046
``m2c_column``               Via1      11 cuts   0.197        0.018 mA/cut 0.400  0.045
``r1_stub_high``             Metal2    0.860 um  0.077        0.090 mA/um  2.000  0.045
``m1_column``                Via2      5 cuts    0.087        0.018 mA/cut 0.400  0.044
``r2l_stub_high``            Via2      6 cuts    0.093        0.015 mA/cut 0.400  0.039
``r2l_stub_low``             Via2      6 cuts    0.093        0.015 mA/cut 0.400  0.039
``vdd_bus_left_of_-38.3``    Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_left_of_-46.3``    Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_left_of_-54.3``    Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_left_of_-6.3``     Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_left_of_25.7``     Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_left_of_9.7``      Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_right_of_-22.3``   Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_right_of_-62.3``   Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_right_of_-70.3``   Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_right_of_17.7``    Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vdd_bus_right_of_57.7``    Metal3    1.200 um  0.093        0.077 mA/um  2.000  0.039
``vss_strap_row``            TopMetal2 10.320 um 5.909        0.573 mA/um  16.000 0.036
``m1_column``                Metal1    0.260 um  0.013        0.048 mA/um  1.385  0.035
``r2h_stub_low``             Via2      6 cuts    0.083        0.014 mA/cut 0.400  0.035
``vd2_bus_left_of_8.7``      Metal3    1.200 um  0.083        0.069 mA/um  2.000  0.035
``vd2_bus_right_of_23.8``    Metal3    1.200 um  0.083        0.069 mA/um  2.000  0.035
``vd2_bus_right_of_31.3``    Metal3    1.200 um  0.083        0.069 mA/um  2.000  0.035
``r1_stub_high``             Via2      6 cuts    0.077        0.013 mA/cut 0.400  0.032
``vdd_bus_left_of_-62.3``    Metal3    1.200 um  0.077        0.064 mA/um  2.000  0.032
``vdd_bus_left_of_1.7``      Metal3    1.200 um  0.077        0.064 mA/um  2.000  0.032
``vdd_bus_left_of_65.7``     Metal3    1.200 um  0.077        0.064 mA/um  2.000  0.032
``vdd_bus_right_of_-46.3``   Metal3    1.200 um  0.077        0.064 mA/um  2.000  0.032
``vdd_stripe_-38.3_rail``    Via4      28 cuts   0.355        0.013 mA/cut 0.400  0.032
``m1c_column``               Cont      14 cuts   0.131        0.009 mA/cut 0.300  0.031
``m2_column``                Cont      16 cuts   0.148        0.009 mA/cut 0.300  0.031
``vss_strap_left``           TopMetal2 12.000 um 5.909        0.492 mA/um  16.000 0.031
``m1c_column``               Via1      11 cuts   0.131        0.012 mA/cut 0.400  0.030
``vdd_stripe_65.7_rail``     Via4      28 cuts   0.340        0.012 mA/cut 0.400  0.030
``m2_column``                Via1      13 cuts   0.148        0.011 mA/cut 0.400  0.028
``m1_source``                TopVia1   40 cuts   1.313        0.033 mA/cut 1.400  0.023
``vdd_stripe_-22.3_rail``    Via4      28 cuts   0.263        0.009 mA/cut 0.400  0.023
``vdd_stripe_-54.3_rail``    Via4      28 cuts   0.263        0.009 mA/cut 0.400  0.023
``vdd_stripe_-6.3_rail``     Via4      28 cuts   0.263        0.009 mA/cut 0.400  0.023
``vdd_stripe_-70.3_rail``    Via4      28 cuts   0.263        0.009 mA/cut 0.400  0.023
``vdd_stripe_17.7_rail``     Via4      28 cuts   0.263        0.009 mA/cut 0.400  0.023
``vdd_stripe_1.7_rail``      Via4      28 cuts   0.247        0.009 mA/cut 0.400  0.022
``m1_column``                Cont      14 cuts   0.087        0.006 mA/cut 0.300  0.021
``m1_source``                Via3      160 cuts  1.313        0.008 mA/cut 0.400  0.021
``m1_source``                Via4      160 cuts  1.313        0.008 mA/cut 0.400  0.021
``m2_source``                TopVia1   200 cuts  5.909        0.029 mA/cut 1.400  0.021
``r2h_stub_high``            Via2      10 cuts   0.083        0.008 mA/cut 0.400  0.021
``r2x_bus_left_of_41.0``     Metal3    2.000 um  0.083        0.041 mA/um  2.000  0.021
``r2x_bus_left_of_45.5``     Metal3    2.000 um  0.083        0.041 mA/um  2.000  0.021
``r2x_bus_right_of_36.5``    Metal3    2.000 um  0.083        0.041 mA/um  2.000  0.021
``m1_column``                Via1      11 cuts   0.087        0.008 mA/cut 0.400  0.020
``rfin_strap``               TopMetal1 5.000 um  1.313        0.263 mA/um  15.000 0.018
``m2_source``                Via3      900 cuts  5.909        0.007 mA/cut 0.400  0.016
``m2_source``                Via4      900 cuts  5.909        0.007 mA/cut 0.400  0.016
``m2_source``                TopVia2   40 cuts   5.909        0.148 mA/cut 10.000 0.015
``vdd_stripe_-14.3_rail``    Via4      28 cuts   0.170        0.006 mA/cut 0.400  0.015
``vdd_stripe_-46.3_rail``    Via4      28 cuts   0.170        0.006 mA/cut 0.400  0.015
``vdd_stripe_-62.3_rail``    Via4      28 cuts   0.170        0.006 mA/cut 0.400  0.015
``m1_source_neck``           TopMetal1 10.000 um 1.313        0.131 mA/um  15.000 0.009
``vdd_stripe_9.7_rail``      Via4      28 cuts   0.093        0.003 mA/cut 0.400  0.008
============================ ========= ========= ============ ============ ====== =====

Antenna ratios of the drawn core
--------------------------------

The rule_decks bench of signoff/lna.toml now also runs the kit's KLayout antenna deck
(run_drc.py with ``--antenna_only``, one thread) on lna_core's GDS, beside our LU.b and
wide-metal decks. scripts/bench/rule_decks.tcl takes the GDS and the cell name. The row
antenna counts the gates that break any of Ant.a to Ant.i, each gate once, because the
deck's cumulative rules mark a gate over its ratio on Metal1 again on every metal above.
On lna_core it is 0 (``signoff sim signoff/lna.toml rule_decks --corner tt``).

The worst ratios come from ``make antenna-ratios`` (doc/runs/antenna_ratios.txt), which
runs the deck from a copy of its folder with Ant.b and Ant.e set to 0, so that every
gate is marked and carries its ratios. The kit's limit is 200 without a diode on the net,
and no gate net of the core has one.

========== ===================== ======================================
Metal      Worst ratio           Gate net
========== ===================== ======================================
Metal1     1.92                  r2hp_b at Mlp (2 fingers)
Metal2     12.79                 r2hp_b at Mlp
Metal3     34.96                 vbs (both sinks, the Metal3 line)
Metal4     47.20                 r2hp_b at Mlp (the Metal4 riser)
Metal5     131.57                g2 (M2, Cc's Metal5 plates)
TopMetal1  185.15                vb1 (M1, Cb1's TopMetal1 plate)
TopMetal2  185.15                vb1
========== ===================== ======================================

vb1 is the closest. Its 30 gates have 19.5 um2, so the macro's line to vb1 may add no
more than about 290 um2 of metal before M1's gates reach 200. A diode on vb1, or a jump to
TopMetal2 near the core, is needed if it does.

Faults met while adding the current-density and antenna checks
--------------------------------------------------------------

- The first path table held each column's Metal1 strip to the whole column current, which
  put the sinks' inner columns at 1.51 of the 0.36 mA limit (0.54 mA at ff_cold). The
  contacts and Via1 cuts alternate along the strip, so it carries far less. It is now held
  to two contacts' share.
- vd2's bus was first widened along its whole length, with vd1's bus moved down 0.8 um to
  keep the 3 um gap. vd1 to vd2 rose to 12.30 fF and vd1 to vbc by 1.5 fF, and the core
  lost 0.073 dB of gain_hp and gained 0.010 dB of nf_hp at ss_hot (13.101 and 3.572 dB).
  Each widening passes over R1's narrow stubs, which cross vd2's bus. Widening only the
  part left of M2c's straps, where the Metal3 alone carries the current, and leaving vd1
  in place halved the cost.
- r2x's bus could not grow upwards, because the Via2 and Via3 stack that joins Msw's gate
  to r2hp_b at x = 31.5 um lies above it on Metal3. It grew towards the vdd bus.
- The kit's runner exits 1 both when it finds violations and when it fails, so
  rule_decks.tcl reads its log for the line that reports violations and then requires the
  report to agree.
- The kit's runner reads its ratios from the values file beside its decks, and the deck
  merges a values file given with ``--drc_json`` under those defaults (read from the deck),
  so lowered ratios must go into a copy of the whole folder.
- The markers helper of the rule-deck tests stopped on the antenna report, whose markers
  carry each gate's ratios as tagged numbers. It now takes the untagged shapes only.
- The first antenna test sheet had LU.b markers, because its gates had no substrate tie
  within 20 um. Each gate case now has a tie.

Compression benches and the model at large signals
--------------------------------------------------

compress_hp and compress_lp drive one 2 GHz tone from the 50-ohm port in eleven steps of
available power (-30, -15, -11, -9, -7, -5, -3, -1, +1, +3 and +5 dBm) in one 24 ns
transient. The
stimulus and the measurement are in benches/lib/compress.sp, which the model bench
includes unchanged in its own decks of the whole circuit. Every step starts at a zero of
the tone and is measured over its last nanosecond after 1 ns of settling (2 ns at -30 and
+5 dBm), against the source's own amplitude in the same window. scripts/bench/compress.tcl
reads the input P1dB as the level where the loss against -30 dBm first reaches 1 dB,
linearly between steps, and refuses a run whose top step lies less than 6 dB above it.
Each bench takes 65 to 68 s of CPU time at tt and at ss_hot, against 82 s for iip3_hp. A
large-signal nanosecond costs about 3.4 s, twice what the small tones of iip3_hp cost.

The ladder first ended at +1 dBm. The planted fault of M2's low-power leg then stopped
the model bench at ff_cold instead of failing its row: the faulted circuit's low-power
P1dB (-1.84 dBm) put the loss 3 dB above it at +1.16 dBm, above the top step, and a
bench that stops at one corner is no catch. The steps at +3 and +5 dBm (4 ns, about 14 s
of CPU time a run) hold every P1dB up to -1 dBm with its 6 dB. With them the faulted copy's
model bench ran through at ff_cold (``signoff sim signoff/lna.toml model --corner ff_cold``
on a patched copy).

The first trial held each level for 8 ns (88 ns, 284 s). Its gain per nanosecond still
rose by 0.02 to 0.04 dB a nanosecond at the upper levels, so the short run was laid out
around a fixed settling time of 1 ns instead, and a longer run was made to see how far
the short one lies from a settled circuit.

Short and long compression runs
-------------------------------

The long run holds each of the same levels for 50 ns, with the window over the last
nanosecond of each. It was first run by hand on the nine levels up to +1 dBm (450 ns,
1248 s and 1286 s of CPU time) from the decks of ``signoff sim signoff/lna.toml
compress_hp --corner tt`` (and compress_lp) with the envelope and windows stretched, and
read by the same script. ``make compress-long`` (scripts/runs/compress_long.tcl) now does
the same on the bench's own deck and keeps both runs' figures in
doc/runs/compress_long.txt. Its record of the eleven levels (550 ns) on the layout of this
revision gives:

================================ ========= ========= ========= =========
Figure at tt                     high      high      low-power low-power
                                 24 ns run 550 ns    24 ns run 550 ns
================================ ========= ========= ========= =========
Input P1dB (dBm)                 -9.03     -8.40     -7.13     -5.90
Loss at -7 dBm (dB)              1.85      1.50      1.05      0.48
Loss at -3 dBm (dB)              4.44      3.76      3.84      2.75
Loss at +1 dBm (dB)              7.93      6.83      7.62      5.97
Loss at +5 dBm (dB)              11.65     10.19     11.56     9.42
Loss 3 dB above P1dB (dB)        2.40      2.30      2.94      2.83
Top step over its last two ns    0.066     0.001     0.108     0.001
================================ ========= ========= ========= =========

The short run's figures do not agree with the long one. The small-signal gains agree
within 0.003 dB, but the short run reads P1dB 0.63 dB lower in the high mode and 1.24 dB
lower in the low-power mode. Within each 50 ns level of the long run the gain still rose
by 0.10 to 0.14 dB from 1 ns to 49 ns, and each level started from the state that the
previous one had left.

A third run found the cause: the low-power mode from its operating point straight to
+1 dBm for 150 ns (965 s of CPU time), with the mean of each bias and coupling node over
each nanosecond. M1 and M2 rectify the large swing, so the drains' means fall at once from
0.79 V to 0.32 V (vd1) and 0.40 V (vd2). Cf carries that step to the follower gates, whose
means fall from vdd to 0.79 V (gfp) and 0.85 V (gfn), and the followers' outputs fall from
0.53 to 0.29 V with them. The gates then return to vdd through their 20 kohm with Cf's
1.5 pF (30 ns), and the gain rises with them:

============================ ======= ======= ======= ======= =======
Time after the step (ns)     1       10      40      90      148
============================ ======= ======= ======= ======= =======
Gain from the source (dB)    -1.97   -0.98   0.14    0.44    0.49
Mean of gfp (V)              0.789   0.889   1.078   1.175   1.196
Mean of outp (V)             0.295   0.333   0.453   0.522   0.538
============================ ======= ======= ======= ======= =======

The port's DC block and M2's gate are not the cause: their means move by 18 mV and
1.3 mV over the run. After 148 ns the gain (0.49 dB, a loss of 5.98 dB) agrees within
0.03 dB with the long run's at +1 dBm, whose earlier levels had already moved the gates
most of the way, so the long run lies close to the continuous-wave figures at its upper
levels. The settling check of the short run (0.07 and 0.11 dB between the top step's two
windows) shows this drift. The fast part of a step is over within 1 ns: in the long run
the gain changed by 0.004 to 0.008 dB from the first to the second nanosecond after a
step, the slow drift's own rate.

The compress benches therefore give the compression of a tone over its first 2 ns at each
level, and their rows say so. That is the case of a blocker that turns on, and it is what
the model is fitted to. A continuous-wave P1dB needs microseconds of simulation per level
and is not in the sign-off. At tt it lies about 0.6 dB (high mode) and 1.2 dB (low-power
mode) above the rows' figures.

Saturation of the model
-----------------------

The bench fits the saturation's bound and order per mode by least squares over the
levels of its own compression run, with the model's gain computed as the describing
function of the held cubic and the saturation at the pin amplitudes of its linear input
network. Orders from 2 to 10 are tried on a grid of 17, each with a golden-section search
of ln(vsat) over 1 mV to 10 V (36 steps), and the best is refined by 24 golden steps in
the order. The fit takes about 3 s per mode.

The grid first started at order 1.5. At ss_hot the high mode then took order 1.71, and
the saturation's own distortion took 0.22 dB off the model's IIP3 (1.11 against 1.33 dBm
with the saturation removed from the same parameter file). From order 2 on, the
saturation's first term is of the fifth order. The fit at ss_hot then gives order 2.00
with a misfit of 0.083 dB against 0.074 dB, P1dB 0.06 dB from the transistors' against
0.16 dB, and an IIP3 of 1.28 dBm. At tt the fit is the same either way:

============================== ========= ========= ========= =========
Figure                         tt        tt        ss_hot    ss_hot
                               high      low-power high      low-power
============================== ========= ========= ========= =========
vsat (mV at the pin)           117       114       122       109
Order p                        2.10      3.10      2.00      3.34
Misfit, rms over the levels    0.040 dB  0.025 dB  0.083 dB  0.026 dB
============================== ========= ========= ========= =========

With the saturation in place the model's IIP3 in the high mode moved from 3.15 to
3.10 dBm at tt. With this run's parameters the cubic alone loses 0.50 dB at -9 dBm in the
high mode, where the transistors lose 1.01 dB, and gains 0.84 dB at 0 dBm and 1.05 dB at
+1 dBm in the low-power mode, where they lose 7.55 dB at +1 dBm.

Deck pool and run time of the model bench
-----------------------------------------

The two compression decks made the bench run five decks at once beside its block runs. A
pool of three was added, which waits on each deck's pipe for its end. The first run still
started every deck at once: the decks ran as ``sh -c 'exec ngspice ... > log'``, and with
``exec`` the pipe's only writer is replaced by ngspice with its output in the log, so the
pipe reached its end at once. The decks now run as ``sh -c '"$@" > log; exit $?'``, so sh
holds the pipe until ngspice ends, and close still returns ngspice's exit status.

With the compression and blocker decks the model bench took 238 s of wall time and 517 s
of CPU time at tt, and 143 s and 352 s at ss_hot, where no blocker runs
(``signoff sim signoff/lna.toml model``, on a machine shared with other runs). At tt the
compression decks add about 140 s of CPU time and the blocker decks about 80 s.

Source amplitude read from the run
----------------------------------

At -30 dBm the source's amplitude read 19.96 mV over the window against 20.00 mV set, since
the linearized 10 ps samples lower a 2 GHz fundamental by about 0.2 %. The gain is taken
against the source's amplitude read in the same window, so the output and the source
carry the same error. A source that lies more than 1 % from its step's level is refused,
so a deck whose envelope and settings disagree can't pass.

Blocker
-------

In the blocker decks a -40 dBm tone at 2 GHz runs alone to 5 ns, and a 2.4 GHz blocker at
the transistors' P1dB of the same run starts at 5 ns. The window of 2.5 ns holds whole
periods of both tones and of their spacing. At tt the wanted tone's gain changed by
-2.15 dB in the high mode and -2.59 dB in the low-power mode, and the model's by -2.38 and
-3.25 dB. The circuit drifts here as in the compression run: a second window with the
blocker, 2.5 ns later, read 0.03 dB (high mode) and 0.17 dB (low-power mode) more gain.
Before the saturation the design review found the model's gain raised by 0.8 dB under
a -3 dBm blocker in the low-power mode (DR-45).

Bad input samples
-----------------

With one NaN or infinity on x or on lna_input's EMF, the testbench's new bad-sample test
read the output as not finite for 19996 of the 20000 steps after it, and never finite
again (tests/model.test, model-12, on the model before the fix). The delay history of lna
and the states of lna_input took the value, and every later step read it back. Each
input sample is now tested and a value that is not finite is taken as 0 before it
reaches a state, with one warning per instance. The same tests now read no output step
that is not finite.

The testbench's repeat count for the bad samples was first a longint, and Verilator
stopped the build on a WIDTHTRUNC warning for the repeat expression. It is an int now.
