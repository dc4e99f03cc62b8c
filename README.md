# hagband-nclna

hagband-nclna is a wideband noise-cancelling low-noise amplifier on IHP SG13G2 for the front end of a multi-band software-defined radio. It takes a single-ended 50-ohm input, gives a differential output into the mixer, covers 0.7 to 2.7 GHz and runs from a 1.2 V rail that it shares with baseband logic. A mode pin selects the high mode (full noise cancellation) or the low-power mode (the auxiliary branch scaled back, the match kept).

A cascoded common-gate stage (M1) sets the 50-ohm input match and the gain to vd1. A common-source stage (M2), AC-coupled to the input, senses the same input and M1's noise with opposite signs, so that M1's noise cancels at the differential output while the signal adds (A 1.5-V Wideband, Noise-Cancelling LNA in 0.13um CMOS, section 2.2). The balance is (gm1 + gmb1) R1 = k gm2 R2, with k = v(g2)/v(rfin). Source followers with AC-coupled gates drive the mixer.

```
              vdd            vdd     vdd
               |              |       |
              R1             R2 ---- Msw (open in low-power mode)
               |              |
  vbc ---- M1c |         M2c -+------ vbc
               vd1            vd2
  vb1 ---- M1  |              |
               |        g2 -- M2
 rfin ---------+---- Cc --+   |
   |                      Rb2 -- vb2
   Ls                            vd1 -- Cf -- follower -- outp
   |                             vd2 -- Cf -- follower -- outn
   |                             vd1 -- Clp -- switch -- vss (closed in low-power mode)
  vss     lna_bias: iref, mode -> vb1 vb2 vbc vbs r2hp_b
```

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm. It needs an external DC block (see below). |
| outp, outn | output | Differential output, source followers, 0.53 V DC at tt (ac_hp) |
| mode | input | 1 (vdd) selects the high mode. Left open, a weak pull-down gives the low-power mode. |
| iref | input | 50 uA reference current, sunk into the bias at 0.69 V at tt (ac_hp) |
| vdd, vss | supply | 1.08 to 1.32 V |

rfin sits at vss through Ls, which carries all of M1's bias current. A source or filter with a DC path to ground (a balun, a shunt inductor) would take part of that current and move M1's bias, so rfin must be DC-blocked outside the IP. Every bench does the same with 1 nF in series with its 50-ohm port.

## Results

The figures come from the CI run of this revision (`.ci/run` on a clean clone, which ran `signoff run` on signoff/lna.toml, signoff/lna_core.toml and signoff/lna_schematic.toml, each ending in SIGNOFF PASS), and the rows marked with wire resistance from doc/runs/rc.txt (`make rc`). The view column says what was simulated. In the extracted view, lna_core is simulated as Magic extracts it from its layout (capacitance only, one device per finger, the kit's RF model on M1 and M2), while lna_bias and Ls stay schematic; signoff labels those rows "on the schematic" for that reason. The schematic view is signoff/lna_schematic.toml, with one RF-model instance per drawn gate-ring cell, at the four corners and nine crossings. Ls is a lumped L with Q = 10 in both. The model rows compare the real-number model, with parameters from block runs of the extracted core at the same corner, with the whole circuit's transistors. doc/datasheet.rst holds every row with its least, typical and greatest value.

| Row | Limit | View | tt | Worst corner |
|---|---|---|---|---|
| Gain, high mode, least over 0.7 to 2.7 GHz | at least 12 dB | extracted | 14.2 dB | 13.1 dB (ss_hot) |
| Gain, low-power mode, least over 0.7 to 2.7 GHz | reported | extracted | 10.8 dB | 9.8 dB (ss_hot) |
| S11, high mode | at most -8 dB | extracted | -10.0 dB | -9.9 dB (ff_cold) |
| S11, low-power mode | at most -8 dB | extracted | -11.1 dB | -10.8 dB (ff_cold) |
| Noise figure at 2 GHz, high mode | at most 4.0 dB | extracted | 2.81 dB | 3.57 dB (ss_hot) |
| Noise figure at 2 GHz, high mode | at most 4.0 dB | extracted with wire resistance (doc/runs/rc.txt) | 2.96 dB | 3.73 dB (ss_hot) |
| Noise figure at 2 GHz, high mode | at most 4.0 dB | schematic | 2.63 dB | 3.35 dB (ff, 1.08 V, 85 C, bcs) |
| Noise figure at 2 GHz, low-power mode | at most 5.5 dB | extracted | 3.93 dB | 4.85 dB (ss_hot) |
| Noise figure at 2 GHz, low-power mode | at most 5.5 dB | extracted with wire resistance (doc/runs/rc.txt) | 4.12 dB | 5.03 dB (ss_hot) |
| Noise figure at 2 GHz, low-power mode | at most 5.5 dB | schematic | 3.51 dB | 4.30 dB (ss_hot) |
| Noise figure, high mode, 10 mismatch samples | at most 4.0 dB | extracted | 2.90 dB (worst sample) | tt only |
| M1's share of the output noise at 2 GHz (M1's own devices), high and low-power mode | reported | extracted | 0.34 %, 3.3 % | 0.60 %, 3.3 % (ss_hot) |
| IIP3, high mode, tones at 2.0 and 2.2 GHz | at least -12 dBm | extracted | 3.7 dBm | 0.2 dBm (ss_cold) |
| Input P1dB at 2 GHz over the first 2 ns of each level, high and low-power mode | reported | extracted | -9.0, -7.1 dBm | -12.6, -10.5 dBm (ss_cold) |
| VDD ripple, 1 to 100 MHz, both modes, 10 mismatch samples | at most -20 dB | extracted | -30.1 dB | -25.4 dB (ss_cold) |
| Supply power, high mode | at most 18 mW | extracted | 16.4 mW | tt only |
| Least K, 0.1 to 10 GHz, high and low-power mode | above 1 | extracted | 727, 1406 | 727, 1406 (tt) |
| Greatest abs(Delta), high and low-power mode | below 1 | extracted | 0.20, 0.19 | 0.21, 0.21 (ff_cold) |
| Whole circuit in transient, gain at 2 GHz | at least 12 dB | extracted | 15.5 dB | 14.4 dB (ss_hot) |
| Power-up settling from a 1 us VDD ramp | at most 20 us | extracted | 5.4 us | 7.2 us (ss_cold) |
| Drain balance of the drawn core | at most 2 dB | extracted | 0.24 dB | 0.56 dB (ss_cold) |
| Stretch: noise figure at 2 GHz, high mode | at most 3.0 dB | extracted | 2.81 dB (met) | tt only |
| Stretch: S11 over 0.6 to 3 GHz, high mode | at most -10 dB | extracted | -8.89 dB (missed) | tt only |
| Stretch: S11 over 0.6 to 3 GHz, low-power mode | at most -10 dB | extracted | -9.85 dB (missed) | tt only |
| M1's share of the output noise, high mode, 10 mismatch samples | at most 3 % | extracted | 0.47 % (worst sample) | tt only |
| Vds - Vdsat of M1, M1c, M2 and M2c, high mode | at least 0.05 V | extracted | 0.103, 0.329, 0.080, 0.268 V | 0.089 V (M1, ss_hot), 0.060 V (M2, ss_hot) |
| Vds - Vdsat of M1, M1c, M2 and M2c, high mode | at least 0.05 V | schematic | 0.103, 0.329, 0.080, 0.268 V | 0.056 V (M2, tt, 1.08 V, 85 C, wcs), 0.063 V (M2c, ff, 1.08 V, 85 C, wcs) |
| Vds - Vdsat of the follower sinks | at least 0.05 V | extracted | 0.292 V | 0.140 V (ss_cold) |
| Least Vds - Vdsat of the bias's mirrors and cascodes, both modes | at least 0.05 V | extracted | 0.080 V | 0.056 V (ss_hot) |
| Change of M1's current at 1.08 and 1.32 V | -3 to 3 % | extracted | -0.88 %, +0.78 % | -0.93 % (ss_hot, 1.08 V) |
| Msw opens after vb2 has settled, entering low-power mode | margin at least 0 us | extracted | 1.96 us | 1.47 us (ff_cold) |
| Least Vds - Vdsat of M2 and M2c during both mode changes | at least 0.05 V | extracted | 0.080, 0.268 V | 0.060 V (M2, ss_hot) |
| Current from vdd with no reference current, mode pin high (the pin's pull-down draws besides) | at most 10 uA | extracted | 0.13 uA | 0.15 uA (ss_hot) |
| M2's current with the mode pin open | at most 2.5 mA | extracted | 2.21 mA | 2.21 mA (tt) |
| Least real part at the follower gates, 0.1 to 40 GHz, high and low-power mode | above 0 ohm | extracted | 0.74, 0.78 ohm | 0.60, 0.64 ohm (ss_cold) |
| Stretch: output balance over 0.7 to 2.7 GHz, high mode | at most 1 dB and 10 degrees | extracted | 1.52 dB, 16.3 degrees (missed) | 1.57 dB, 17.4 degrees (ff_cold) |
| Output balance over 0.7 to 2.7 GHz, low-power mode | reported | extracted | 2.52 dB, 14.6 degrees | 2.52 dB (tt), 15.9 degrees (ss_hot) |
| Markers of our own LU.b and wide-metal spacing decks | 0 | layout | 0 | 0 (a count, the same at every corner) |
| Gates over the kit's antenna ratios | 0 | layout | 0 | 0 (a count, the same at every corner) |
| DC paths of the drawn core over the SG13G2 Process Specification's current densities (348 paths) | 0 | layout, currents extracted | row at ff_cold only | 0 (ff_cold), the worst path at 0.91 of its limit |
| Model against transistors, gain at 2 GHz, high mode | at most 1 dB | model | 0.038 dB | 0.039 dB (ss_cold) |
| Model against transistors, gain at 2 GHz, low-power mode | at most 1 dB | model | 0.023 dB | 0.026 dB (ff_cold) |
| Model against transistors, phase at 2 GHz, high and low-power mode | at most 5 degrees | model | 0.046, 0.042 degrees | 0.053 (ss_cold), 0.064 degrees (ss_hot) |
| Model against transistors, worst gain at 0.7, 2 and 2.7 GHz, both modes | reported | model | 0.09 dB | 0.11 dB (ss_hot) |
| Model against transistors, input P1dB, high and low-power mode | at most 0.5 dB | model | 0.16, 0.04 dB | 0.34, 0.14 dB (ss_cold) |
| Model against transistors, gain loss 3 dB above the transistors' P1dB, high and low-power mode | at most 1 dB | model | 0.04, 0.08 dB | 0.19, 0.13 dB (ss_cold) |
| Model against transistors, change of a -40 dBm tone's gain under a 2.4 GHz blocker at P1dB, high and low-power mode | at most 1 dB, the same sign | model | 0.33, 0.77 dB (-2.38 against -2.05 dB, -3.36 against -2.59 dB) | tt only |
| Model's noise figure at 2 GHz, high and low-power mode | at most 4.0 and 5.5 dB | model | 2.82 dB, 3.92 dB | 3.59 dB, 4.83 dB (ss_hot) |
| Model's IIP3, high mode | reported | model | 3.1 dBm | -0.7 dBm (ss_cold) |
| Model's noise figure against noise_hp's, high mode | reported (at most 0.5 dB) | model | 0.020 dB | 0.022 dB (ss_hot) |

The low-power mode draws 9.9 mA at tt against 13.7 mA in the high mode (func). Every row that has a limit is met at every corner of its configuration, on the capacitance-only and on the RC view. The stretch rows missed are S11 over 0.6 to 3 GHz in both modes and the output balance in the high mode (design notes, Output balance). The noise figure at ss_hot stays above the 3.3 dB aim (design notes, Noise figure margin at ss_hot). The model's IIP3 (the model bench's two-tone through lna_input) lies 0.1 to 0.9 dB below the transistors' iip3_hp at the four corners, and its IIP3 against level at tt is recorded in doc/runs/model_iip3.txt (`make model-iip3`).

The compression benches (compress_hp, compress_lp) step one 2 GHz tone from -30 to +5 dBm and measure each level over its second nanosecond, so their P1dB is that of a tone that has just turned on, the onset of a blocker, and the model's saturation is fitted to it. Under a lasting tone the circuit compresses less, because M1 and M2 rectify, the drains' means fall, and the follower gates take some 100 ns to return to vdd through their 20 kohm. Held 50 ns at each level the transistors' P1dB at tt is 0.6 dB (high mode) and 1.2 dB (low-power mode) higher (doc/runs/compress_long.txt, `make compress-long`), so for a lasting tone the model states more compression than the circuit has. A settled continuous-wave P1dB is not in the sign-off (design notes, Short and long compression runs). The model takes an input sample that is not finite as 0 and warns once.

The drawn core (doc/lna_core.png) is 250 by 186 um, 46,500 um2 (signoff's lna_core.area_um2), and passes the kit's DRC and LVS in signoff/lna_core.toml. The crossings of the specification's ranges are recorded in doc/runs/crossings.txt (`make crossings`). The CI run of this revision took 1368 s on 8 cores by its own count (142 CPU-minutes, with nothing else running), and `.ci/run` prints its own wall time as its last line. CI was not timed on 2 cores for this revision. Its CPU time points to well over the 30-minute aim there.

## Use

The project needs `signoff` (the sign-off command of this machine), ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, make, tclsh with tcltest and tcllib, and Verilator 5 with g++ for the real-number model. The drawn core also needs Magic and a Python with the klayout module (`$PYTHON_EXE`). `make plots` needs gnuplot, which it installs from Debian's packages (gnuplot-nox) when it is missing.

```
make main     # draws the core, then runs the whole-circuit bench (func) at tt on it
make layout   # draws lna_core in Magic and writes build/layout/lna_core.gds
make render   # the same, then doc/lna_core.png
make test     # the layout, the Tcl measurement tests, then signoff run on every configuration, whole
make crossings  # ac_hp and bias at the crossing corners, once, recorded in doc/runs/crossings.txt
make model      # builds the model's testbench with Verilator in build/model
make model-iip3 # the model bench at tt, then the model's IIP3 against level in doc/runs/model_iip3.txt
make compress-long # compress_hp and compress_lp at tt with each level held 50 ns, in doc/runs/compress_long.txt
make plots      # gain, S11 and noise-figure curves at tt (plots/lna_plots.toml), then doc/plot_*.png
make datasheet  # doc/datasheet_tables.rst from the values that make test leaves in build/signoff
make rc         # wire and via resistance: benches on Magic's RC extraction beside the capacitance-only view, in doc/runs/rc.txt
make m1-share   # M1's share of the output noise by both of noise_hp's methods, in doc/runs/m1_share.txt
make antenna-ratios  # every gate net's cumulative antenna ratio per metal in the drawn core, in doc/runs/antenna_ratios.txt
```

The drawn core is signed off on its own with `signoff run signoff/lna_core.toml` (DRC, LVS, extraction and the drain balance at tt, ss_cold and ff_cold). signoff/lna.toml simulates the core as Magic extracts it, and signoff/lna_schematic.toml holds the noise and headroom rows on the schematic view at the four corners of the specification and at nine crossings of its ranges.

`make bench BENCH=noise_lp CORNER=ss_hot` runs one bench at one corner while working.

`signoff` is the project's sign-off tool, and only a last line of SIGNOFF PASS from `signoff run` means signed off. signoff/pending, which CI prints, is empty: every row of the specification is built and met.

## Files

| Path | Contents |
|---|---|
| circuits/ | lna (top), lna_core, lna_bias and lna_ls in SPICE, written by hand except the repeated lines of lna_core (one per rppd unit of R1 and R2 and per gate-ring cell of M1 and M2), which were typed out by a one-off edit that is not kept |
| benches/ | one ngspice deck per bench, and the port, reference and mixer load in benches/lib |
| scripts/ | Tcl, by kind. bench/ holds what runs with the benches: kdelta.tcl (mixed-mode K and Delta), iip3.tcl (two-tone IIP3), compress.tcl (single-tone compression), bias.tcl (bias supply change and mirror headroom), balance.tcl (output balance), m1_share.tcl (M1's share from its own devices) and current_density.tcl (current density of the drawn core's DC paths) after their decks, finger_current.tcl (the sum of a finger group's currents, which a deck calls after its operating point), and rule_decks.tcl (counts of the own rule decks and the kit's antenna deck) as a command bench. model/ holds the model bench (model.tcl) and its extraction (model_fit.tcl). runs/ holds the recorded runs outside CI: rc.tcl with rc_gates.tcl, rc_paths.tcl, rc_netlist.tcl and rc_report.tcl (`make rc`), model_iip3.tcl (`make model-iip3`), compress_long.tcl (`make compress-long`) and antenna_ratios.py (`make antenna-ratios`). doc/ holds plots.tcl and datasheet.tcl (the datasheet's plots and tables). lib/ holds the helpers that the others share (post_common.tcl, fourier.tcl, compression.tcl, core_devices.tcl) |
| model/ | the real-number model (lna.sv), its input network (lna_input.sv), the parameter reader (lna_params.sv) and its measurement testbench (lna_tb.sv) |
| tests/ | tcltest cases for the scripts, the model and the rule decks, their inputs in tests/cases, and the planted faults in tests/faults |
| layout/ | lna_core.tcl (Magic script of the core, which also lists its DC paths), extblock.py (adds EXTBlock over rppd), paths.py (counts each listed via array's cuts in the GDS) and render.py (draws doc/lna_core.png) |
| signoff/ | the specification's limits, the configurations (lna, lna_schematic and the drawn lna_core) and the pending list |
| crossings/ | the configuration that `make crossings` runs, outside CI |
| rc/ | the configurations and path list of `make rc` (scripts/runs/rc.tcl), outside CI |
| rules/ | our own KLayout decks for LU.b and the wide-metal spacing rules, run by scripts/bench/rule_decks.tcl |
| plots/ | the curve benches and their configuration, run by `make plots` outside CI |
| doc/ | design review and design notes, recorded runs in doc/runs, lna_core.png (generated by `make render`), the datasheet (datasheet.rst), its tables (datasheet_tables.rst, generated by `make datasheet`) and its plots (plot_*.png, generated by `make plots` from the gnuplot scripts in doc/plots) |
