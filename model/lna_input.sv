`timescale 1ps/1fs
// Source resistance, Ls and the core's input impedance, from the source EMF to v(rfin).
module lna_input #(
  parameter bit NOISE_ON = 1'b1,
  parameter int SEED = 2,  // lna defaults to 1, so that the two draw apart
  parameter int STEP_PS = 1,
  parameter string PARAMS = "lna_params.txt"
) (
  input real emf,   // source EMF behind rs_ohm
  input wire mode,  // 1 high mode, else low-power mode
  output real x     // v(rfin)
);
  import lna_params_pkg::*;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real STEP_S = STEP_PS * 1.0e-12;

  integer seed /* verilator public */ = SEED;

  // TRAPEZOIDAL UPDATE PER MODE
  // state' = M state + N (emf before + emf now), state = (v across Cin, i in Ls)
  real m11[2];
  real m12[2];
  real m21[2];
  real m22[2];
  real n1[2];
  real n2[2];
  real sigma;

  real v_cin = 0.0;
  real i_ls = 0.0;
  real emf_before = 0.0;
  bit warned = 1'b0;
  bit warned_emf = 1'b0;

  function automatic void load(int index, lna_mode_t set, real rs_ohm, real ls_h, real ls_ohm);
    real a11, a12, a21, a22, b1;
    real p11, p12, p21, p22, q11, q12, q21, q22, det;
    real half;

    half = 0.5 * STEP_S;
    a11 = -(1.0 / rs_ohm + 1.0 / set.rin_ohm) / set.cin_f;
    a12 = -1.0 / set.cin_f;
    a21 = 1.0 / ls_h;
    a22 = -ls_ohm / ls_h;
    b1 = 1.0 / (rs_ohm * set.cin_f);

    p11 = 1.0 - half * a11;
    p12 = -half * a12;
    p21 = -half * a21;
    p22 = 1.0 - half * a22;
    q11 = 1.0 + half * a11;
    q12 = half * a12;
    q21 = half * a21;
    q22 = 1.0 + half * a22;
    det = p11 * p22 - p12 * p21;

    m11[index] = (p22 * q11 - p12 * q21) / det;
    m12[index] = (p22 * q12 - p12 * q22) / det;
    m21[index] = (p11 * q21 - p21 * q11) / det;
    m22[index] = (p11 * q22 - p21 * q12) / det;
    n1[index] = p22 * b1 * half / det;
    n2[index] = -p21 * b1 * half / det;
  endfunction

  // LOAD
  initial begin
    lna_params_t params;
    params = lna_read_params(lna_params_path(PARAMS));
    load(1, params.high, params.rs_ohm, params.ls_h, params.ls_ohm);
    load(0, params.low, params.rs_ohm, params.ls_h, params.ls_ohm);
    sigma = $sqrt(4.0 * BOLTZMANN * 290.0 * params.rs_ohm) / $sqrt(2.0 * STEP_S);
  end

  // STEP
  // Sampled every STEP_PS like the LNA model, with x changed by a nonblocking assignment.
  always #(STEP_PS) begin
    int index;
    real emf_now;
    real v_next;
    real drive;

    if (mode === 1'bx && !warned) begin
      $warning("mode is x, the input network takes the low-power mode");
      warned = 1'b1;
    end
    index = mode === 1'b1 ? 1 : 0;

    // A sample that is not finite is taken as 0, so it never reaches the states.
    emf_now = emf;
    if (!lna_is_finite(emf_now)) begin
      if (!warned_emf) $warning("emf = %g at %t is not finite, taken as 0 (reported once)", emf_now, $realtime);
      warned_emf = 1'b1;
      emf_now = 0.0;
    end
    if (NOISE_ON) emf_now = emf_now + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

    drive = emf_before + emf_now;
    v_next = m11[index] * v_cin + m12[index] * i_ls + n1[index] * drive;
    i_ls = m21[index] * v_cin + m22[index] * i_ls + n2[index] * drive;
    v_cin = v_next;
    emf_before = emf_now;

    x <= v_cin;
  end

endmodule
