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

  integer seed /* verilator public */ = SEED;

  // PER MODE, INDEX 1 IS THE HIGH MODE
  real gain_d1[2];
  real gain_d2[2];
  real alpha_d1[2];
  real alpha_d2[2];
  real a3[2];
  real x_limit[2];  // input beyond which a compressive cubic would fold back
  real sigma[2];
  real ripple_gain[2];

  real y_d1 = 0.0;
  real y_d2 = 0.0;
  bit warned = 1'b0;

  function automatic void load(int index, lna_mode_t set);
    gain_d1[index] = set.gain_d1;
    gain_d2[index] = set.gain_d2;
    alpha_d1[index] = 1.0 - $exp(-2.0 * PI * set.pole_d1_hz * STEP_S);
    alpha_d2[index] = 1.0 - $exp(-2.0 * PI * set.pole_d2_hz * STEP_S);
    a3[index] = set.a3;
    x_limit[index] = set.a3 < 0.0 ? $sqrt(1.0 / (-3.0 * set.a3)) : 0.0;
    sigma[index] = set.noise / $sqrt(2.0 * STEP_S);
    ripple_gain[index] = set.ripple_gain;
  endfunction

  // Past the extremum of x + a3 x^3 the output holds the extremum.
  function automatic real cubic(real value, int index);
    real held;
    held = value;
    if (x_limit[index] > 0.0 && (value > x_limit[index] || value < -x_limit[index])) begin
      held = value > 0.0 ? x_limit[index] : -x_limit[index];
    end
    return held + a3[index] * held * held * held;
  endfunction

  // LOAD
  initial begin
    lna_params_t params;
    params = lna_read_params(lna_params_path(PARAMS));
    load(1, params.high);
    load(0, params.low);
  end

  // STEP
  // x and mode are sampled every STEP_PS and y changes by a nonblocking assignment. A driver
  // that changes x on the same instants must use nonblocking assignments too, to avoid a race.
  always #(STEP_PS) begin
    int index;
    real u;
    real noise;

    if (mode === 1'bx && !warned) begin
      $warning("mode is x, the model takes the low-power mode");
      warned = 1'b1;
    end
    index = mode === 1'b1 ? 1 : 0;

    u = cubic(x, index);
    y_d1 = y_d1 + alpha_d1[index] * (gain_d1[index] * u - y_d1);
    y_d2 = y_d2 + alpha_d2[index] * (gain_d2[index] * u - y_d2);

    noise = 0.0;
    if (NOISE_ON) noise = sigma[index] * $dist_normal(seed, 0, 1000000) / 1.0e6;

    y <= y_d1 + y_d2 + noise + ripple_gain[index] * v_ripple;
  end

endmodule
