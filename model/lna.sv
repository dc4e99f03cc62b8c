`timescale 1ps/1fs
// Real-number model of the LNA from its pin voltage to the differential output.
module lna #(
  parameter bit NOISE_ON = 1'b1,
  parameter int SEED = 1,
  parameter int STEP_PS = 1,
  parameter string PARAMS = "lna_params.txt"
) (
  input real x,         // v(rfin)
  input wire mode,      // 1 high mode, else low-power mode
  input real v_ripple,  // AC part of vdd
  output real y         // v(outp) - v(outn)
);
  import lna_params_pkg::*;

  localparam real PI = 3.14159265358979323846;
  localparam real STEP_S = STEP_PS * 1.0e-12;
  localparam int HISTORY = 1024;  // steps of x kept for the delay

  integer seed /* verilator public */ = SEED;

  // PER MODE, INDEX 1 IS THE HIGH MODE
  real gain_d1[2];
  real gain_d2[2];
  real alpha_d1[2];
  real alpha_d2[2];
  real a3[2];
  real x_limit[2];  // input beyond which the cubic holds its value, 0 for none
  real sat_v[2];
  real sat_power[2];  // twice the order of the saturation
  real sigma[2];
  real ripple_gain[2];
  real delay_steps[2];
  longint entry_steps[2];

  real y_d1 = 0.0;
  real y_d2 = 0.0;
  real history[HISTORY];
  int newest = 0;
  int active = -1;      // mode in effect, -1 before the first step
  longint waited = 0;   // steps for which the pin has asked for the other mode
  bit warned = 1'b0;
  bit warned_x = 1'b0;
  bit warned_ripple = 1'b0;

  function automatic void load(int index, lna_mode_t set, string suffix);
    gain_d1[index] = set.gain_d1;
    gain_d2[index] = set.gain_d2;
    alpha_d1[index] = 1.0 - $exp(-2.0 * PI * set.pole_d1_hz * STEP_S);
    alpha_d2[index] = 1.0 - $exp(-2.0 * PI * set.pole_d2_hz * STEP_S);
    a3[index] = set.a3;
    x_limit[index] = set.a3 != 0.0 ? $sqrt(1.0 / (3.0 * (set.a3 < 0.0 ? -set.a3 : set.a3))) : 0.0;
    sat_v[index] = set.sat_v;
    sat_power[index] = 2.0 * set.sat_order;
    sigma[index] = set.noise / $sqrt(2.0 * STEP_S);
    ripple_gain[index] = set.ripple_gain;

    delay_steps[index] = set.delay_s / STEP_S;
    if (delay_steps[index] > HISTORY - 2) begin
      $fatal(1, "delay_s_%s = %g s is longer than the %0d steps that the model keeps", suffix,
             set.delay_s, HISTORY - 2);
    end
    entry_steps[index] = longint'($floor(set.entry_delay_s / STEP_S + 0.5));
  endfunction

  // Past sqrt(1/(3 |a3|)) the output holds its value. For a compressive a3 that is the
  // extremum of x + a3 x^3, and an expansive a3 stops there at 4/3 of the input.
  function automatic real cubic(real value, int index);
    real held;
    held = value;
    if (x_limit[index] > 0.0 && (value > x_limit[index] || value < -x_limit[index])) begin
      held = value > 0.0 ? x_limit[index] : -x_limit[index];
    end
    return held + a3[index] * held * held * held;
  endfunction

  // Saturation after the cubic, c / (1 + |c / sat_v|^(2 p))^(1 / (2 p)), bounded at sat_v.
  // Its first term past c is of order 2 p + 1, so from order 2 on (the bench's fit keeps
  // it there) the cubic alone sets small-signal IM3.
  function automatic real saturate(real value, int index);
    real ratio;
    ratio = value / sat_v[index];
    if (ratio < 0.0) ratio = -ratio;
    if (ratio < 1.0e-6) return value;
    return value / (1.0 + ratio ** sat_power[index]) ** (1.0 / sat_power[index]);
  endfunction

  // x delay_steps back, interpolated between the two nearest steps.
  function automatic real delayed(int index);
    int whole;
    real part;
    real later;
    real earlier;
    whole = int'($floor(delay_steps[index]));
    part = delay_steps[index] - whole;
    later = history[(newest - whole + HISTORY) % HISTORY];
    earlier = history[(newest - whole - 1 + HISTORY) % HISTORY];
    return later + part * (earlier - later);
  endfunction

  // LOAD
  initial begin
    lna_params_t params;
    params = lna_read_params(lna_params_path(PARAMS));
    load(1, params.high, "hp");
    load(0, params.low, "lp");
    foreach (history[index]) history[index] = 0.0;
  end

  // STEP
  // x and mode are sampled every STEP_PS and y changes by a nonblocking assignment. A driver
  // that changes x on the same instants must use nonblocking assignments too, to avoid a race.
  always #(STEP_PS) begin
    int requested;
    real sample;
    real ripple;
    real u;
    real noise;

    // MODE IN EFFECT
    // The pin's mode at the first step holds at once. A later change takes effect when the
    // pin has asked for it for longer than the entry delay of that mode, so a shorter pulse
    // is lost, as the circuit's delay node loses it.
    if (mode === 1'bx && !warned) begin
      $warning("mode is x, the model takes the low-power mode");
      warned = 1'b1;
    end
    requested = mode === 1'b1 ? 1 : 0;
    if (active < 0 || requested == active) begin
      active = requested;
      waited = 0;
    end else begin
      waited++;
      if (waited > entry_steps[requested]) begin
        active = requested;
        waited = 0;
      end
    end

    // INPUT SAMPLES
    // A sample that is not finite is taken as 0, so it never reaches the delay history or
    // the pole states, and the output recovers once the input does.
    sample = x;
    if (!lna_is_finite(sample)) begin
      if (!warned_x) $warning("x = %g at %t is not finite, taken as 0 (reported once)", sample, $realtime);
      warned_x = 1'b1;
      sample = 0.0;
    end
    ripple = v_ripple;
    if (!lna_is_finite(ripple)) begin
      if (!warned_ripple) begin
        $warning("v_ripple = %g at %t is not finite, taken as 0 (reported once)", ripple, $realtime);
      end
      warned_ripple = 1'b1;
      ripple = 0.0;
    end

    // PATHS
    newest = (newest + 1) % HISTORY;
    history[newest] = sample;
    u = saturate(cubic(delayed(active), active), active);
    y_d1 = y_d1 + alpha_d1[active] * (gain_d1[active] * u - y_d1);
    y_d2 = y_d2 + alpha_d2[active] * (gain_d2[active] * u - y_d2);

    noise = 0.0;
    if (NOISE_ON) noise = sigma[active] * $dist_normal(seed, 0, 1000000) / 1.0e6;

    y <= y_d1 + y_d2 + noise + ripple_gain[active] * ripple;
  end

endmodule
