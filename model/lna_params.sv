`timescale 1ps/1fs
// Parameter set of the LNA model and the reader of its text file.
package lna_params_pkg;

  typedef struct {
    real gain_d1;      // V/V, through M1's drain
    real pole_d1_hz;
    real gain_d2;      // V/V, through M2's drain
    real pole_d2_hz;
    real a3;           // 1/V^2
    real sat_v;        // V at the pin, the bound of the saturation after the cubic
    real sat_order;    // sharpness of the saturation
    real noise;        // V/sqrt(Hz) at the output, one-sided
    real ripple_gain;  // V/V
    real rin_ohm;
    real cin_f;
    real delay_s;        // pin to output, on top of the poles
    real entry_delay_s;  // from the mode pin's edge until this mode takes effect
  } lna_mode_t;

  typedef struct {
    lna_mode_t high;
    lna_mode_t low;
    real rs_ohm;
    real ls_h;
    real ls_ohm;
  } lna_params_t;

  // The plusarg wins over the module parameter.
  function automatic string lna_params_path(string fallback);
    string path;
    if ($value$plusargs("lna_params=%s", path)) begin
      return path;
    end
    return fallback;
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Decimal number: optional sign, digits with an optional point, optional exponent.
  function automatic bit lna_is_number(string text);
    int index = 0;
    int mantissa = 0;
    int exponent = 0;

    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && is_digit(text[index])) begin
      index++;
      mantissa++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 1'b0;

    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        exponent++;
      end
      if (exponent == 0) return 1'b0;
    end
    return index == text.len();
  endfunction

  // Overflow such as 1e999 reads as infinity and is refused with NaN.
  function automatic bit lna_is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real lna_to_real(string text, ref bit ok);
    real value;
    ok = 1'b0;
    if (!lna_is_number(text)) return 0.0;
    value = text.atoreal();
    ok = lna_is_finite(value);
    return value;
  endfunction

  // Whitespace-separated fields of a line, without its comment.
  function automatic void split_fields(string line, ref string fields[$]);
    int start = -1;
    fields.delete();
    for (int index = 0; index <= line.len(); index++) begin
      if (index == line.len() || line[index] == "#" || is_space(line[index])) begin
        if (start >= 0) fields.push_back(line.substr(start, index - 1));
        start = -1;
        if (index < line.len() && line[index] == "#") break;
      end else if (start < 0) begin
        start = index;
      end
    end
  endfunction

  function automatic void lna_keys(ref string keys[$]);
    keys = '{
      "gain_d1_hp", "gain_d1_lp", "pole_d1_hz_hp", "pole_d1_hz_lp",
      "gain_d2_hp", "gain_d2_lp", "pole_d2_hz_hp", "pole_d2_hz_lp",
      "a3_hp", "a3_lp", "sat_v_hp", "sat_v_lp", "sat_order_hp", "sat_order_lp",
      "noise_hp", "noise_lp",
      "ripple_gain_hp", "ripple_gain_lp",
      "rin_ohm_hp", "rin_ohm_lp", "cin_f_hp", "cin_f_lp",
      "delay_s_hp", "delay_s_lp", "entry_delay_s_hp", "entry_delay_s_lp",
      "rs_ohm", "ls_h", "ls_ohm"
    };
  endfunction

  function automatic bit is_key(string name, ref string keys[$]);
    foreach (keys[index]) begin
      if (keys[index] == name) return 1'b1;
    end
    return 1'b0;
  endfunction

  // Keys that must be above zero, and those that may also be zero.
  function automatic bit must_be_positive(string key);
    return key.substr(0, 3) == "pole" || key.substr(0, 2) == "rin" || key.substr(0, 2) == "cin"
        || key.substr(0, 2) == "sat" || key == "rs_ohm" || key == "ls_h";
  endfunction

  function automatic bit must_not_be_negative(string key);
    return key.substr(0, 4) == "noise" || key.substr(0, 4) == "delay" || key.substr(0, 4) == "entry"
        || key == "ls_ohm";
  endfunction

  function automatic lna_params_t lna_read_params(string path);
    lna_params_t params;
    string keys[$];
    string fields[$];
    string line;
    real values[string];
    int lines[string];
    int file;
    int number = 0;
    bit ok;
    real value;

    // READ
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the LNA parameter file", path);
    lna_keys(keys);
    while ($fgets(line, file) != 0) begin
      number++;
      split_fields(line, fields);
      if (fields.size() == 0) continue;
      if (!is_key(fields[0], keys)) begin
        $fatal(1, "%s line %0d: unknown key %s", path, number, fields[0]);
      end
      if (lines.exists(fields[0])) begin
        $fatal(1, "%s line %0d: key %s is given twice (first on line %0d)", path, number, fields[0],
               lines[fields[0]]);
      end
      if (fields.size() == 1) $fatal(1, "%s line %0d: key %s has no value", path, number, fields[0]);
      if (fields.size() > 2) begin
        $fatal(1, "%s line %0d: key %s has more than one value", path, number, fields[0]);
      end
      value = lna_to_real(fields[1], ok);
      if (!ok) begin
        $fatal(1, "%s line %0d: key %s value \"%s\" is not a finite number", path, number, fields[0],
               fields[1]);
      end
      if (must_be_positive(fields[0]) && !(value > 0.0)) begin
        $fatal(1, "%s line %0d: key %s must be above 0, got %g", path, number, fields[0], value);
      end
      if (must_not_be_negative(fields[0]) && value < 0.0) begin
        $fatal(1, "%s line %0d: key %s must not be negative, got %g", path, number, fields[0], value);
      end
      values[fields[0]] = value;
      lines[fields[0]] = number;
    end
    $fclose(file);

    foreach (keys[index]) begin
      if (!values.exists(keys[index])) $fatal(1, "%s: key %s is missing", path, keys[index]);
    end

    // HIGH MODE
    params.high.gain_d1 = values["gain_d1_hp"];
    params.high.pole_d1_hz = values["pole_d1_hz_hp"];
    params.high.gain_d2 = values["gain_d2_hp"];
    params.high.pole_d2_hz = values["pole_d2_hz_hp"];
    params.high.a3 = values["a3_hp"];
    params.high.sat_v = values["sat_v_hp"];
    params.high.sat_order = values["sat_order_hp"];
    params.high.noise = values["noise_hp"];
    params.high.ripple_gain = values["ripple_gain_hp"];
    params.high.rin_ohm = values["rin_ohm_hp"];
    params.high.cin_f = values["cin_f_hp"];
    params.high.delay_s = values["delay_s_hp"];
    params.high.entry_delay_s = values["entry_delay_s_hp"];

    // LOW-POWER MODE
    params.low.gain_d1 = values["gain_d1_lp"];
    params.low.pole_d1_hz = values["pole_d1_hz_lp"];
    params.low.gain_d2 = values["gain_d2_lp"];
    params.low.pole_d2_hz = values["pole_d2_hz_lp"];
    params.low.a3 = values["a3_lp"];
    params.low.sat_v = values["sat_v_lp"];
    params.low.sat_order = values["sat_order_lp"];
    params.low.noise = values["noise_lp"];
    params.low.ripple_gain = values["ripple_gain_lp"];
    params.low.rin_ohm = values["rin_ohm_lp"];
    params.low.cin_f = values["cin_f_lp"];
    params.low.delay_s = values["delay_s_lp"];
    params.low.entry_delay_s = values["entry_delay_s_lp"];

    // SOURCE AND LS
    params.rs_ohm = values["rs_ohm"];
    params.ls_h = values["ls_h"];
    params.ls_ohm = values["ls_ohm"];
    return params;
  endfunction

endpackage
