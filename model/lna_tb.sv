`timescale 1ps/1fs
// Measurement testbench of the LNA model, one test per run, selected by plusargs.
module lna_tb;
  import lna_params_pkg::*;

  localparam real PI = 3.14159265358979323846;
  localparam int STEP_PS = 1;
  localparam real STEP_S = STEP_PS * 1.0e-12;

  // DEFAULTS
  localparam real SETTLE_S = 5.0e-9;         // before every window
  localparam real WINDOW_S = 20.0e-9;        // rounded to whole periods
  localparam real SEGMENT_S = 10.0e-9;       // periodogram segment, rounded to whole periods
  localparam int SEGMENTS = 2000;            // 6000 bins at 2 GHz, added density within 1.3 % (one sigma)
  localparam int GROUPS = 20;                // of segments, for the spread of the noise figure
  localparam real BAND_HZ = 100.0e6;         // half-width of the noise band
  localparam real AMP_V = 1.0e-3;
  localparam real FREQ_HZ = 2.0e9;
  localparam real RIPPLE_FREQ_HZ = 10.0e6;
  localparam real F1_HZ = 2.0e9;
  localparam real F2_HZ = 2.2e9;
  localparam real IM3_FLOOR = 1.0e-10;       // IM3 over tone amplitude below which there is no intercept
  localparam real BOLTZMANN = 1.380649e-23;

  // STIMULUS
  real x_pin = 0.0;
  real emf = 0.0;
  real v_ripple = 0.0;
  logic mode = 1'b1;
  real tone_hz[2];
  real tone_scale[2] = '{1.0, 1.0};  // of each tone's amplitude
  int tone_count = 0;
  real pin_amp = 0.0;
  real emf_amp = 0.0;
  real ripple_amp = 0.0;
  bit quiet_from_source = 1'b0;  // noiseless model driven by the noiseless input network
  bit noisy_source = 1'b0;       // both models driven by the noisy input network
  bit inject_pin = 1'b0;         // bad_value in place of x_pin
  bit inject_emf = 1'b0;         // bad_value in place of emf
  bit inject_ripple = 1'b0;      // bad_value in place of v_ripple
  real bad_value = 0.0;
  longint sample = 0;

  // MODELS
  real x_clean;
  real x_noisy;
  real x_quiet;
  real x_loud;
  real y_quiet;
  real y_noisy;

  lna_input #(.NOISE_ON(1'b0)) clean_input (.emf(emf), .mode(mode), .x(x_clean));
  lna_input #(.NOISE_ON(1'b1)) noisy_input (.emf(emf), .mode(mode), .x(x_noisy));
  lna #(.NOISE_ON(1'b0)) quiet (.x(x_quiet), .mode(mode), .v_ripple(v_ripple), .y(y_quiet));
  lna #(.NOISE_ON(1'b1)) noisy (.x(x_loud), .mode(mode), .v_ripple(v_ripple), .y(y_noisy));

  always_comb begin
    if (noisy_source) x_quiet = x_noisy;
    else if (quiet_from_source) x_quiet = x_clean;
    else x_quiet = x_pin;
    x_loud = noisy_source ? x_noisy : x_pin;
  end

  // PLUSARGS
  function automatic real real_arg(string name, real fallback);
    string text;
    real value;
    bit ok;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    value = lna_to_real(text, ok);
    if (!ok) $fatal(1, "+%s=%s is not a finite number", name, text);
    return value;
  endfunction

  function automatic int count_arg(string name, int fallback, int least);
    real value;
    value = real_arg(name, fallback);
    if (value != $floor(value) || value < least || value > 1.0e9) begin
      $fatal(1, "+%s=%g must be a whole number from %0d", name, value, least);
    end
    return int'(value);
  endfunction

  function automatic void check_frequency(string name, real hz);
    if (!(hz > 0.0 && hz * STEP_S <= 0.05)) begin
      $fatal(1, "+%s=%g must lie above 0 and give at least 20 steps per period", name, hz);
    end
  endfunction

  function automatic real decibel(real ratio, string what);
    if (!(ratio > 0.0)) $fatal(1, "%s is exactly zero", what);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic void report(string name, real value);
    $display("%s = %.9g", name, value);
  endfunction

  // Samples for a whole number of periods of hz, close to a length in seconds.
  function automatic int whole_periods(real hz, real seconds);
    real periods;
    periods = $floor(seconds * hz + 0.5);
    if (periods < 1.0) periods = 1.0;
    return int'($floor(periods / (hz * STEP_S) + 0.5));
  endfunction

  // STEPPING
  // The testbench acts half a step after the models, so it never races them. The outputs it
  // reads were computed at the last whole step and stand for that instant. A path whose pole
  // lies far above the step rate lags by another half step (0.36 deg at 2 GHz).
  task automatic advance();
    real wave;
    real time_s;

    time_s = (sample + 0.5) * STEP_S;
    wave = 0.0;
    for (int index = 0; index < tone_count; index++) begin
      wave += tone_scale[index] * $cos(2.0 * PI * tone_hz[index] * time_s);
    end
    x_pin = inject_pin ? bad_value : pin_amp * wave;
    emf = inject_emf ? bad_value : emf_amp * wave;
    v_ripple = inject_ripple ? bad_value : ripple_amp * $cos(2.0 * PI * tone_hz[0] * time_s);

    #(STEP_PS);
    sample++;
  endtask

  task automatic settle(real seconds);
    repeat (int'($ceil(seconds / STEP_S))) advance();
  endtask

  // SINGLE-BIN DFT
  // Peak amplitude and phase of y_quiet and x_quiet at up to four frequencies.
  real amplitude_y[4];
  real amplitude_x[4];
  real phase_y_deg[4];
  real window_peak;  // largest |y_quiet| over the window

  task automatic measure(real hz[4], int count, int samples);
    real sum_y_re[4];
    real sum_y_im[4];
    real sum_x_re[4];
    real sum_x_im[4];
    real time_s;
    real angle;

    for (int index = 0; index < 4; index++) begin
      sum_y_re[index] = 0.0;
      sum_y_im[index] = 0.0;
      sum_x_re[index] = 0.0;
      sum_x_im[index] = 0.0;
    end
    window_peak = 0.0;
    repeat (samples) begin
      if (y_quiet > window_peak) window_peak = y_quiet;
      if (-y_quiet > window_peak) window_peak = -y_quiet;
      time_s = sample * STEP_S;
      for (int index = 0; index < count; index++) begin
        angle = 2.0 * PI * hz[index] * time_s;
        sum_y_re[index] += y_quiet * $cos(angle);
        sum_y_im[index] += y_quiet * $sin(angle);
        sum_x_re[index] += x_quiet * $cos(angle);
        sum_x_im[index] += x_quiet * $sin(angle);
      end
      advance();
    end
    for (int index = 0; index < count; index++) begin
      amplitude_y[index] = 2.0 * $sqrt(sum_y_re[index] ** 2 + sum_y_im[index] ** 2) / samples;
      amplitude_x[index] = 2.0 * $sqrt(sum_x_re[index] ** 2 + sum_x_im[index] ** 2) / samples;
      phase_y_deg[index] = $atan2(-sum_y_im[index], sum_y_re[index]) * 180.0 / PI;
    end
  endtask

  // PERIODOGRAM
  // Averages 2 dt |X|^2 / N over the bins within the band and over the segments, for y_quiet,
  // y_noisy and their difference, which is the noisy model's own noise. Every bin of white
  // noise is an independent exponential variate. The difference is also kept for each of
  // the groups, equal runs of segments.
  localparam int MOST_BINS = 63;
  real density_quiet;
  real density_noisy;
  real density_added;
  real group_added[GROUPS];
  int bin_count;

  task automatic periodogram(real hz, real band_hz, int segments, int groups);
    int length;
    int periods;
    int half_width;
    int bin_span;
    real turn_cos[MOST_BINS];   // phasor rotation per step
    real turn_sin[MOST_BINS];
    real phasor_cos[MOST_BINS];
    real phasor_sin[MOST_BINS];
    real sum_quiet_re[MOST_BINS];
    real sum_quiet_im[MOST_BINS];
    real sum_noisy_re[MOST_BINS];
    real sum_noisy_im[MOST_BINS];
    real sum_added_re[MOST_BINS];
    real sum_added_im[MOST_BINS];
    real power_quiet;
    real power_noisy;
    real power_added;
    real added;
    real angle;
    real rotated;
    int group;

    length = whole_periods(hz, SEGMENT_S);
    periods = int'($floor(hz * length * STEP_S + 0.5));
    half_width = int'($floor(band_hz * length * STEP_S + 1.0e-6));
    bin_span = 2 * half_width + 1;
    if (half_width >= periods) $fatal(1, "+band_hz=%g reaches down to 0 Hz", band_hz);
    if (bin_span > MOST_BINS) $fatal(1, "+band_hz=%g spans more than %0d bins", band_hz, MOST_BINS);
    if (groups < 1 || groups > GROUPS || segments % groups != 0) begin
      $fatal(1, "+segments=%0d must be a whole multiple of %0d", segments, groups);
    end

    for (int bin = 0; bin < bin_span; bin++) begin
      angle = 2.0 * PI * (periods - half_width + bin) / length;
      turn_cos[bin] = $cos(angle);
      turn_sin[bin] = $sin(angle);
    end

    power_quiet = 0.0;
    power_noisy = 0.0;
    power_added = 0.0;
    for (int index = 0; index < GROUPS; index++) group_added[index] = 0.0;
    for (int segment = 0; segment < segments; segment++) begin
      for (int bin = 0; bin < bin_span; bin++) begin
        phasor_cos[bin] = 1.0;
        phasor_sin[bin] = 0.0;
        sum_quiet_re[bin] = 0.0;
        sum_quiet_im[bin] = 0.0;
        sum_noisy_re[bin] = 0.0;
        sum_noisy_im[bin] = 0.0;
        sum_added_re[bin] = 0.0;
        sum_added_im[bin] = 0.0;
      end
      repeat (length) begin
        added = y_noisy - y_quiet;
        for (int bin = 0; bin < bin_span; bin++) begin
          sum_quiet_re[bin] += y_quiet * phasor_cos[bin];
          sum_quiet_im[bin] += y_quiet * phasor_sin[bin];
          sum_noisy_re[bin] += y_noisy * phasor_cos[bin];
          sum_noisy_im[bin] += y_noisy * phasor_sin[bin];
          sum_added_re[bin] += added * phasor_cos[bin];
          sum_added_im[bin] += added * phasor_sin[bin];
          rotated = phasor_cos[bin] * turn_cos[bin] - phasor_sin[bin] * turn_sin[bin];
          phasor_sin[bin] = phasor_sin[bin] * turn_cos[bin] + phasor_cos[bin] * turn_sin[bin];
          phasor_cos[bin] = rotated;
        end
        advance();
      end
      group = segment / (segments / groups);
      for (int bin = 0; bin < bin_span; bin++) begin
        power_quiet += sum_quiet_re[bin] ** 2 + sum_quiet_im[bin] ** 2;
        power_noisy += sum_noisy_re[bin] ** 2 + sum_noisy_im[bin] ** 2;
        power_added += sum_added_re[bin] ** 2 + sum_added_im[bin] ** 2;
        group_added[group] += sum_added_re[bin] ** 2 + sum_added_im[bin] ** 2;
      end
    end

    bin_count = bin_span * segments;
    density_quiet = 2.0 * STEP_S * power_quiet / length / bin_count;
    density_noisy = 2.0 * STEP_S * power_noisy / length / bin_count;
    density_added = 2.0 * STEP_S * power_added / length / bin_count;
    for (int index = 0; index < groups; index++) begin
      group_added[index] = 2.0 * STEP_S * group_added[index] / length / (bin_count / groups);
    end
  endtask

  // TESTS
  real freq_hz;
  real amp_v;
  lna_params_t params;

  task automatic run_tone();
    real hz[4];
    hz[0] = freq_hz;
    tone_hz[0] = freq_hz;
    tone_count = 1;
    pin_amp = amp_v;
    settle(SETTLE_S);
    measure(hz, 1, whole_periods(freq_hz, WINDOW_S));
    report("gain_db", decibel(amplitude_y[0] / amp_v, "output at freq_hz"));
    report("phase_deg", phase_y_deg[0]);
  endtask

  task automatic run_source();
    real hz[4];
    hz[0] = freq_hz;
    tone_hz[0] = freq_hz;
    tone_count = 1;
    emf_amp = amp_v;
    quiet_from_source = 1'b1;
    settle(SETTLE_S);
    measure(hz, 1, whole_periods(freq_hz, WINDOW_S));
    report("gain_src_db", decibel(amplitude_y[0] / amp_v, "output at freq_hz"));
    report("pin_gain_db", decibel(amplitude_x[0] / amp_v, "pin voltage at freq_hz"));
    report("peak_v", window_peak);
  endtask

  // Tone levels of the last window in dBV: the weaker tone, then the larger IM3 product.
  function automatic real weaker_tone_dbv();
    return decibel(amplitude_y[0] < amplitude_y[1] ? amplitude_y[0] : amplitude_y[1], "output tone");
  endfunction

  function automatic real larger_im3_dbv();
    real larger;
    larger = amplitude_y[2] > amplitude_y[3] ? amplitude_y[2] : amplitude_y[3];
    if (larger < IM3_FLOOR * amplitude_y[0]) begin
      $fatal(1, "IM3 lies more than 200 dB below the tones, so there is no intercept");
    end
    return decibel(larger, "IM3");
  endfunction

  // The pin figures come from x = amp_v per tone at rfin. The source figures come from
  // emf = amp_v per tone through the input network, referred to the available power.
  task automatic run_twotone();
    real hz[4];
    real f1_hz;
    real f2_hz;
    real fund_dbv;
    real im3_dbv;
    real source_dbm;
    int samples;

    f1_hz = real_arg("f1_hz", F1_HZ);
    f2_hz = real_arg("f2_hz", F2_HZ);
    if (!(f1_hz > 0.0 && f2_hz > f1_hz && f2_hz < 2.0 * f1_hz)) begin
      $fatal(1, "the tones need 0 < f1 < f2 < 2 f1, got f1_hz = %g and f2_hz = %g", f1_hz, f2_hz);
    end
    if ((2.0 * f2_hz - f1_hz) * STEP_S > 0.05) begin
      $fatal(1, "the upper IM3 product at %g Hz gets fewer than 20 steps per period", 2.0 * f2_hz - f1_hz);
    end
    hz[0] = f1_hz;
    hz[1] = f2_hz;
    hz[2] = 2.0 * f1_hz - f2_hz;
    hz[3] = 2.0 * f2_hz - f1_hz;
    tone_hz[0] = f1_hz;
    tone_hz[1] = f2_hz;
    tone_count = 2;
    samples = whole_periods(f2_hz - f1_hz, WINDOW_S);

    // PIN DRIVE
    pin_amp = amp_v;
    settle(SETTLE_S);
    measure(hz, 4, samples);
    fund_dbv = weaker_tone_dbv();
    im3_dbv = larger_im3_dbv();
    report("fund_dbv", fund_dbv);
    report("im3_dbv", im3_dbv);
    report("iip3_pin_dbv", 20.0 * $log10(amp_v) + 0.5 * (fund_dbv - im3_dbv));

    // SOURCE DRIVE
    pin_amp = 0.0;
    emf_amp = amp_v;
    quiet_from_source = 1'b1;
    settle(SETTLE_S);
    measure(hz, 4, samples);
    fund_dbv = weaker_tone_dbv();
    im3_dbv = larger_im3_dbv();
    source_dbm = 10.0 * $log10(amp_v ** 2 / (8.0 * params.rs_ohm) / 1.0e-3);
    report("source_dbm", source_dbm);
    report("fund_src_dbv", fund_dbv);
    report("im3_src_dbv", im3_dbv);
    report("iip3_dbm", source_dbm + 0.5 * (fund_dbv - im3_dbv));
  endtask

  task automatic run_density();
    real band_hz;
    band_hz = real_arg("band_hz", BAND_HZ);
    if (!(band_hz >= 0.0)) $fatal(1, "+band_hz=%g must not be negative", band_hz);
    settle(SETTLE_S);
    periodogram(freq_hz, band_hz, count_arg("segments", SEGMENTS, 1), 1);
    report("density_v_rthz", $sqrt(density_noisy));
    report("density_rel_sigma", 0.5 / $sqrt(bin_count));
  endtask

  // The source's share of the output density comes from the source gain of a clean tone,
  // so it has no spread. The added density is the noisy model's output less the quiet
  // model's, both driven by the noisy source. nf_total_db reads the noisy model's whole
  // output against the same share, as a radio's simulation would, so it also holds any
  // correlation between the two noise sources.
  task automatic run_nf();
    real hz[4];
    real band_hz;
    real source_density;
    real mean;
    real spread;
    real group_nf[GROUPS];

    band_hz = real_arg("band_hz", BAND_HZ);
    if (!(band_hz >= 0.0)) $fatal(1, "+band_hz=%g must not be negative", band_hz);

    // SOURCE SHARE
    hz[0] = freq_hz;
    tone_hz[0] = freq_hz;
    tone_count = 1;
    emf_amp = amp_v;
    quiet_from_source = 1'b1;
    settle(SETTLE_S);
    measure(hz, 1, whole_periods(freq_hz, WINDOW_S));
    source_density = 4.0 * BOLTZMANN * 290.0 * params.rs_ohm * (amplitude_y[0] / amp_v) ** 2;
    if (!(source_density > 0.0)) $fatal(1, "the source gain at freq_hz is exactly zero");

    // ADDED NOISE
    emf_amp = 0.0;
    tone_count = 0;
    noisy_source = 1'b1;
    settle(SETTLE_S);
    periodogram(freq_hz, band_hz, count_arg("segments", SEGMENTS, GROUPS), GROUPS);

    // SPREAD
    // The standard error of the mean over the groups, each with its own figure.
    mean = 0.0;
    for (int index = 0; index < GROUPS; index++) begin
      group_nf[index] = 10.0 * $log10(1.0 + group_added[index] / source_density);
      mean += group_nf[index] / GROUPS;
    end
    spread = 0.0;
    for (int index = 0; index < GROUPS; index++) spread += (group_nf[index] - mean) ** 2;
    spread = $sqrt(spread / (GROUPS - 1) / GROUPS);

    report("nf_db", 10.0 * $log10(1.0 + density_added / source_density));
    report("nf_spread_db", spread);
    report("nf_total_db", 10.0 * $log10(density_noisy / source_density));
    report("source_error_db", 10.0 * $log10(density_quiet / source_density));
    report("added_density_v_rthz", $sqrt(density_added));
    report("source_density_v_rthz", $sqrt(source_density));
    report("nf_bins", bin_count);
  endtask

  task automatic run_ripple();
    real hz[4];
    real cosine;
    hz[0] = freq_hz;
    tone_hz[0] = freq_hz;
    tone_count = 0;
    ripple_amp = amp_v;
    settle(SETTLE_S);
    measure(hz, 1, whole_periods(freq_hz, WINDOW_S));
    cosine = $cos(phase_y_deg[0] * PI / 180.0);
    report("ripple_gain", (cosine < 0.0 ? -1.0 : 1.0) * amplitude_y[0] / amp_v);
  endtask

  function automatic real entry_delay(logic to);
    return to ? params.high.entry_delay_s : params.low.entry_delay_s;
  endfunction

  // Each window follows the entry delay of its mode.
  task automatic run_mode(logic first);
    real hz[4];
    string names[3];
    names = '{"gain_first_db", "gain_second_db", "gain_third_db"};
    hz[0] = freq_hz;
    tone_hz[0] = freq_hz;
    tone_count = 1;
    pin_amp = amp_v;
    for (int window = 0; window < 3; window++) begin
      mode = window == 1 ? !first : first;
      settle(SETTLE_S + (window == 0 ? 0.0 : entry_delay(mode)));
      measure(hz, 1, whole_periods(freq_hz, WINDOW_S));
      report(names[window], decibel(amplitude_y[0] / amp_v, "output at freq_hz"));
    end
  endtask

  // MODE ENTRY
  // The pin is held at amp_v, so the output steps between the DC gains of the two modes.
  // A change counts from the pin's edge to the first output sample past the midpoint.
  real level_high;
  real level_low;

  function automatic bit shows_high();
    return level_high > level_low ? y_quiet > 0.5 * (level_high + level_low)
                                  : y_quiet < 0.5 * (level_high + level_low);
  endfunction

  task automatic entry_levels();
    level_high = (params.high.gain_d1 + params.high.gain_d2) * amp_v;
    level_low = (params.low.gain_d1 + params.low.gain_d2) * amp_v;
    if ((level_high - level_low) ** 2 < 1.0e-6 * (level_high ** 2 + level_low ** 2)) begin
      $fatal(1, "the two modes have the same DC gain, so a mode change does not show");
    end
    pin_amp = amp_v;
    tone_hz[0] = 0.0;
    tone_count = 1;
  endtask

  // Steps until the output shows the mode of the pin, within a limit.
  task automatic wait_for_mode(output longint steps);
    longint limit;
    limit = longint'($ceil((2.0 * entry_delay(mode) + SETTLE_S) / STEP_S));
    steps = 0;
    while (shows_high() != mode) begin
      if (steps >= limit) begin
        $fatal(1, "the output did not take the %s mode within %g s of the pin",
               mode ? "high" : "low-power", limit * STEP_S);
      end
      advance();
      steps++;
    end
  endtask

  task automatic run_entry(logic first);
    longint steps;
    entry_levels();
    mode = first;
    settle(SETTLE_S);
    for (int change = 0; change < 2; change++) begin
      mode = !mode;
      wait_for_mode(steps);
      report(mode ? "entry_hp_s" : "entry_lp_s", (steps - 0.5) * STEP_S);
      settle(SETTLE_S);
    end
  endtask

  // A pulse of the pin away from the first mode, then a watch for twice the longer entry
  // delay. The output's changes of mode are counted.
  task automatic run_pulse(logic first);
    longint pulse;
    longint watch;
    real longer;
    int changes;
    bit shown;

    entry_levels();
    pulse = longint'($floor(real_arg("pulse_s", 0.0) / STEP_S + 0.5));
    if (pulse < 1) $fatal(1, "+pulse_s must give at least one step");
    longer = entry_delay(1'b1) > entry_delay(1'b0) ? entry_delay(1'b1) : entry_delay(1'b0);
    watch = pulse + longint'($ceil((2.0 * longer + SETTLE_S) / STEP_S));
    mode = first;
    settle(SETTLE_S);
    shown = shows_high();
    changes = 0;
    mode = !first;
    for (longint step = 0; step < watch; step++) begin
      if (step == pulse) mode = first;
      advance();
      if (shows_high() != shown) begin
        shown = !shown;
        changes++;
      end
    end
    report("changes", changes);
  endtask

  // Largest |y| over the window, after the settling.
  task automatic run_peak();
    real peak;
    tone_hz[0] = freq_hz;
    tone_count = 1;
    pin_amp = amp_v;
    settle(SETTLE_S);
    peak = 0.0;
    repeat (whole_periods(freq_hz, WINDOW_S)) begin
      if (y_quiet > peak) peak = y_quiet;
      if (-y_quiet > peak) peak = -y_quiet;
      advance();
    end
    report("peak_v", peak);
  endtask

  // A tone from the source at amp_v, then a blocker of blocker_v at blocker_hz beside it.
  // The window holds whole periods of the tones' spacing, so each tone is a whole bin.
  task automatic run_blocker();
    real hz[4];
    real blocker_hz;
    real blocker_v;
    real alone;
    real blocked;
    int samples;

    blocker_hz = real_arg("blocker_hz", 2.4e9);
    blocker_v = real_arg("blocker_v", 0.0);
    check_frequency("blocker_hz", blocker_hz);
    if (!(blocker_v > 0.0)) $fatal(1, "+blocker_v=%g must be above 0", blocker_v);
    if (blocker_hz == freq_hz) $fatal(1, "+blocker_hz must differ from freq_hz");
    hz[0] = freq_hz;
    hz[1] = blocker_hz;
    tone_hz[0] = freq_hz;
    tone_hz[1] = blocker_hz;
    tone_count = 2;
    tone_scale[1] = 0.0;
    emf_amp = amp_v;
    quiet_from_source = 1'b1;
    samples = whole_periods(blocker_hz > freq_hz ? blocker_hz - freq_hz : freq_hz - blocker_hz, WINDOW_S);

    settle(SETTLE_S);
    measure(hz, 2, samples);
    alone = decibel(amplitude_y[0] / amp_v, "output at freq_hz");

    tone_scale[1] = blocker_v / amp_v;
    settle(SETTLE_S);
    measure(hz, 2, samples);
    blocked = decibel(amplitude_y[0] / amp_v, "output at freq_hz with the blocker");

    report("gain_db", alone);
    report("gain_blocked_db", blocked);
    report("change_db", blocked - alone);
    report("blocker_out_v", amplitude_y[1]);
  endtask

  // A tone, then bad_s of samples that are not finite on the pin (+target=lna), on the
  // source EMF (+target=input) or on the supply's AC part (+target=ripple), then a watch
  // of WINDOW_S. recovery_s runs from the last bad
  // sample to the last output that is not finite, and is 0 when every output stayed finite.
  task automatic run_bad();
    real hz[4];
    string target;
    string kind;
    int bad_steps;
    longint last_bad;
    longint last_nonfinite;
    longint nonfinite;

    target = "lna";
    void'($value$plusargs("target=%s", target));
    kind = "nan";
    void'($value$plusargs("bad=%s", kind));
    case (kind)
      "nan": bad_value = $bitstoreal(64'h7ff8_0000_0000_0000);
      "inf": bad_value = $bitstoreal(64'h7ff0_0000_0000_0000);
      "-inf": bad_value = $bitstoreal(64'hfff0_0000_0000_0000);
      default: $fatal(1, "+bad=%s is not one of nan inf -inf", kind);
    endcase
    bad_steps = int'($floor(real_arg("bad_s", 10.0e-12) / STEP_S + 0.5));
    if (bad_steps < 1) $fatal(1, "+bad_s must give at least one step");

    hz[0] = freq_hz;
    tone_hz[0] = freq_hz;
    tone_count = 1;
    if (target == "lna" || target == "ripple") pin_amp = amp_v;
    else if (target == "input") begin
      emf_amp = amp_v;
      quiet_from_source = 1'b1;
    end else $fatal(1, "+target=%s is not one of lna input ripple", target);
    settle(SETTLE_S);

    inject_pin = target == "lna";
    inject_emf = target == "input";
    inject_ripple = target == "ripple";
    repeat (bad_steps) advance();
    inject_pin = 1'b0;
    inject_emf = 1'b0;
    inject_ripple = 1'b0;
    last_bad = sample - 1;

    // The output stands for the step before the testbench acts, so the watch starts one
    // step after the last bad sample.
    last_nonfinite = last_bad;
    nonfinite = 0;
    repeat (whole_periods(freq_hz, WINDOW_S)) begin
      advance();
      if (!lna_is_finite(y_quiet)) begin
        nonfinite++;
        last_nonfinite = sample - 1;
      end
    end
    measure(hz, 1, whole_periods(freq_hz, WINDOW_S));

    report("bad_steps", bad_steps);
    report("nonfinite_steps", nonfinite);
    report("recovery_s", (last_nonfinite - last_bad) * STEP_S);
    report("finite_end", lna_is_finite(y_quiet));
    report("gain_db", decibel(amplitude_y[0] / amp_v, "output at freq_hz after the bad samples"));
  endtask

  // MAIN
  initial begin
    string path;
    string test;
    string mode_text;
    int seed;

    if (!$value$plusargs("lna_params=%s", path)) $fatal(1, "+lna_params=PATH is required");
    params = lna_read_params(path);
    if (!$value$plusargs("test=%s", test)) $fatal(1, "+test=NAME is required");
    case (test)
      "tone", "source", "twotone", "density", "nf", "ripple", "mode", "entry", "pulse", "peak", "blocker",
          "bad": ;
      default: begin
        $fatal(1, "+test=%s is not one of tone source twotone density nf ripple mode entry pulse peak %s",
               test, "blocker bad");
      end
    endcase

    mode_text = "1";
    void'($value$plusargs("mode=%s", mode_text));
    if (mode_text != "0" && mode_text != "1") $fatal(1, "+mode=%s must be 0 or 1", mode_text);
    mode = mode_text == "1";

    // Without +seed both noise sources keep their modules' default seeds.
    if ($test$plusargs("seed=")) begin
      seed = count_arg("seed", 1, 1);
      noisy.seed = seed;
      noisy_input.seed = seed + 1;
    end

    freq_hz = real_arg("freq_hz", test == "ripple" ? RIPPLE_FREQ_HZ : FREQ_HZ);
    check_frequency("freq_hz", freq_hz);
    amp_v = real_arg("amp_v", AMP_V);
    if (!(amp_v > 0.0)) $fatal(1, "+amp_v=%g must be above 0", amp_v);

    // Half a step off the models' grid.
    #(0.5 * STEP_PS);
    case (test)
      "tone": run_tone();
      "source": run_source();
      "twotone": run_twotone();
      "density": run_density();
      "nf": run_nf();
      "ripple": run_ripple();
      "mode": run_mode(mode);
      "entry": run_entry(mode);
      "pulse": run_pulse(mode);
      "blocker": run_blocker();
      "bad": run_bad();
      default: run_peak();
    endcase
    $finish;
  end

endmodule
