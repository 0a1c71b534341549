`timescale 1ps/1fs

// Characterised parameters of one corner, read from +params=FILE.

package rnm_params;

  localparam int PULSE_MAX = 8192;
  localparam int CODES = 8;
  localparam int SAMPLERS = 4;
  localparam int PI_CODES = 64;

  string corner = "";
  int    corner_index;
  real   ui_ps;

  // Channel pulse at the pads
  real   pulse_step_ps;
  int    pulse_points;
  real   pulse_mv [PULSE_MAX];

  // Front end, one set per code
  real   input_dc_gain, input_pole_ghz, input_switch_pole_ghz, front_large_signal_ratio;
  real   ctle1_dc_gain [CODES], ctle1_zero_ghz [CODES], ctle1_gamma [CODES], ctle1_out_pole_ghz [CODES];
  real   ctle2_dc_gain [CODES], ctle2_zero_ghz [CODES], ctle2_gamma [CODES], ctle2_out_pole_ghz [CODES];

  // Offsets and trims at the sampler input
  real   ftrim_step_mv, frontend_offset_mv;
  real   sampler_offset_mv [SAMPLERS], dac_step_mv [SAMPLERS];
  real   sampler_aperture_ps, sampler_hysteresis_mv, sampler_sensitivity_mv;

  // Clock path
  real   pi_phase_ps [PI_CODES];
  real   pi_latency_ns, lvlshift_rise_ns, lvlshift_fall_ns;

  // Budget
  real   noise_mv_rms, random_jitter_ps_rms, ripple_jitter_ps_pp;

  bit    loaded = 0;
  string path = "";

  // Keys found, by name; an array key counts its entries
  int    found [string];
  bit    given [string];

  function automatic void fail(string message);
    $fatal(1, "rnm_params: %s: %s", path, message);
  endfunction

  function automatic void put(string name, int index, real value);
    bit scalar = (index < 0);
    string entry = (index < 0) ? name : $sformatf("%s[%0d]", name, index);
    if (given.exists(entry)) fail($sformatf("%s is given twice", entry));
    given[entry] = 1;
    case (name)
      "corner_index":           corner_index = int'(value);
      "ui_ps":                  ui_ps = value;
      "pulse_step_ps":          pulse_step_ps = value;
      "pulse_points":           pulse_points = int'(value);
      "input_dc_gain":          input_dc_gain = value;
      "input_pole_ghz":         input_pole_ghz = value;
      "input_switch_pole_ghz":  input_switch_pole_ghz = value;
      "front_large_signal_ratio": front_large_signal_ratio = value;
      "ftrim_step_mv":          ftrim_step_mv = value;
      "frontend_offset_mv":     frontend_offset_mv = value;
      "sampler_aperture_ps":    sampler_aperture_ps = value;
      "sampler_hysteresis_mv":  sampler_hysteresis_mv = value;
      "sampler_sensitivity_mv": sampler_sensitivity_mv = value;
      "pi_latency_ns":          pi_latency_ns = value;
      "lvlshift_rise_ns":       lvlshift_rise_ns = value;
      "lvlshift_fall_ns":       lvlshift_fall_ns = value;
      "noise_mv_rms":           noise_mv_rms = value;
      "random_jitter_ps_rms":   random_jitter_ps_rms = value;
      "ripple_jitter_ps_pp":    ripple_jitter_ps_pp = value;
      default: scalar = 0;
    endcase
    if (scalar) begin
      if (index >= 0) fail($sformatf("%s takes no index", name));
      found[name] = found.exists(name) ? found[name] + 1 : 1;
      return;
    end
    if (index < 0) fail($sformatf("unknown key %s", name));

    // Arrays
    case (name)
      "pulse_mv":           begin check_index(name, index, PULSE_MAX); pulse_mv[index] = value; end
      "ctle1_dc_gain":      begin check_index(name, index, CODES); ctle1_dc_gain[index] = value; end
      "ctle1_zero_ghz":     begin check_index(name, index, CODES); ctle1_zero_ghz[index] = value; end
      "ctle1_gamma":        begin check_index(name, index, CODES); ctle1_gamma[index] = value; end
      "ctle1_out_pole_ghz": begin check_index(name, index, CODES); ctle1_out_pole_ghz[index] = value; end
      "ctle2_dc_gain":      begin check_index(name, index, CODES); ctle2_dc_gain[index] = value; end
      "ctle2_zero_ghz":     begin check_index(name, index, CODES); ctle2_zero_ghz[index] = value; end
      "ctle2_gamma":        begin check_index(name, index, CODES); ctle2_gamma[index] = value; end
      "ctle2_out_pole_ghz": begin check_index(name, index, CODES); ctle2_out_pole_ghz[index] = value; end
      "sampler_offset_mv":  begin check_index(name, index, SAMPLERS); sampler_offset_mv[index] = value; end
      "dac_step_mv":        begin check_index(name, index, SAMPLERS); dac_step_mv[index] = value; end
      "pi_phase_ps":        begin check_index(name, index, PI_CODES); pi_phase_ps[index] = value; end
      default: fail($sformatf("unknown key %s[%0d]", name, index));
    endcase
    found[name] = found.exists(name) ? found[name] + 1 : 1;
  endfunction

  function automatic void check_index(string name, int index, int size);
    if (index >= size) fail($sformatf("%s[%0d] is past its %0d entries", name, index, size));
  endfunction

  function automatic void expect_keys(string name, int count);
    if (!found.exists(name)) fail($sformatf("%s is missing", name));
    if (found[name] != count)
      fail($sformatf("%s has %0d entries, not %0d", name, found[name], count));
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // Decimal number with an optional sign, point and exponent
  function automatic bit is_number(string text);
    int  i = 0;
    int  digits = 0;
    if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
    while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      i++;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      digits = 0;
      while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // One line: blank, a comment, or "name value" / "name[index] value"
  function automatic void parse(string line, int number);
    string name = "", value_text = "";
    int first, last, bracket, index, count;
    real value;

    first = 0;
    while (first < line.len() && is_space(line.getc(first))) first++;
    last = line.len() - 1;
    while (last >= first && is_space(line.getc(last))) last--;
    if (last < first) return;
    if (line.getc(first) == "#") begin
      count = $sscanf(line.substr(first, last), "# corner %s", name);
      if (count == 1) corner = name;
      return;
    end

    // Two fields
    count = 0;
    for (int i = first; i <= last; i++) begin
      if (is_space(line.getc(i))) continue;
      if (i == first || is_space(line.getc(i - 1))) count++;
      if (count == 1) name = {name, string'(line.getc(i))};
      else if (count == 2) value_text = {value_text, string'(line.getc(i))};
    end
    if (count != 2) fail($sformatf("line %0d is not 'name value': %s", number, line.substr(first, last)));
    if (!is_number(value_text)) fail($sformatf("line %0d: %s is not a number", number, value_text));
    void'($sscanf(value_text, "%f", value));

    index = -1;
    bracket = -1;
    for (int i = 0; i < name.len(); i++) if (name.getc(i) == "[") bracket = i;
    if (bracket >= 0) begin
      if (name.getc(name.len() - 1) != "]" || bracket == 0 || bracket + 2 > name.len() - 1)
        fail($sformatf("line %0d: bad index in %s", number, name));
      for (int i = bracket + 1; i < name.len() - 1; i++)
        if (name.getc(i) < "0" || name.getc(i) > "9") fail($sformatf("line %0d: bad index in %s", number, name));
      index = name.substr(bracket + 1, name.len() - 2).atoi();
      name = name.substr(0, bracket - 1);
    end
    put(name, index, value);
  endfunction

  function automatic void load(string file);
    int fd, number;
    string line;

    path = file;
    fd = $fopen(file, "r");
    if (fd == 0) fail("cannot open the file");
    number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      number++;
      parse(line, number);
    end
    $fclose(fd);

    // Every key once, every array whole
    foreach (found[name]) begin
      if (name == "pulse_mv") continue;
      if (name.substr(0, 4) == "ctle1" || name.substr(0, 4) == "ctle2") expect_keys(name, CODES);
      else if (name == "sampler_offset_mv" || name == "dac_step_mv") expect_keys(name, SAMPLERS);
      else if (name == "pi_phase_ps") expect_keys(name, PI_CODES);
      else expect_keys(name, 1);
    end
    foreach (scalar_keys[i]) expect_keys(scalar_keys[i], 1);
    foreach (array_keys[i]) if (!found.exists(array_keys[i])) fail($sformatf("%s is missing", array_keys[i]));
    if (pulse_points < 2 || pulse_points > PULSE_MAX) fail($sformatf("pulse_points %0d is outside 2..%0d", pulse_points, PULSE_MAX));
    expect_keys("pulse_mv", pulse_points);

    // Values that the equations divide by
    if (ui_ps <= 0.0 || pulse_step_ps <= 0.0) fail("ui_ps and pulse_step_ps must be positive");
    if (ui_ps / pulse_step_ps > 32.000001 || ui_ps / pulse_step_ps < 31.999999)
      fail("pulse_step_ps must be ui_ps / 32");
    if (input_pole_ghz <= 0.0 || input_switch_pole_ghz <= 0.0)
      fail("input_pole_ghz and input_switch_pole_ghz must be positive");
    for (int c = 0; c < CODES; c++)
      if (ctle1_zero_ghz[c] <= 0.0 || ctle1_gamma[c] <= 0.0 || ctle1_out_pole_ghz[c] <= 0.0 ||
          ctle2_zero_ghz[c] <= 0.0 || ctle2_gamma[c] <= 0.0 || ctle2_out_pole_ghz[c] <= 0.0)
        fail($sformatf("a zero, gamma or pole of code %0d is not positive", c));
    if (corner_index < 0 || corner_index > 3) fail($sformatf("corner_index %0d is outside 0..3", corner_index));
    if (noise_mv_rms < 0.0 || random_jitter_ps_rms < 0.0 || ripple_jitter_ps_pp < 0.0 ||
        sampler_aperture_ps < 0.0 || pi_latency_ns < 0.0 || lvlshift_rise_ns < 0.0 || lvlshift_fall_ns < 0.0)
      fail("a noise, jitter, aperture or delay is negative");
    if (!(front_large_signal_ratio > 0.0 && front_large_signal_ratio <= 1.5))
      fail($sformatf("front_large_signal_ratio %g is outside (0, 1.5]", front_large_signal_ratio));
    loaded = 1;
  endfunction

  string scalar_keys [] = '{
    "corner_index", "ui_ps", "pulse_step_ps", "pulse_points", "input_dc_gain", "input_pole_ghz",
    "input_switch_pole_ghz", "front_large_signal_ratio", "ftrim_step_mv", "frontend_offset_mv", "sampler_aperture_ps", "sampler_hysteresis_mv",
    "sampler_sensitivity_mv", "pi_latency_ns", "lvlshift_rise_ns", "lvlshift_fall_ns",
    "noise_mv_rms", "random_jitter_ps_rms", "ripple_jitter_ps_pp"};

  string array_keys [] = '{
    "ctle1_dc_gain", "ctle1_zero_ghz", "ctle1_gamma", "ctle1_out_pole_ghz",
    "ctle2_dc_gain", "ctle2_zero_ghz", "ctle2_gamma", "ctle2_out_pole_ghz",
    "sampler_offset_mv", "dac_step_mv", "pi_phase_ps"};

  // Loads once, from +params=FILE; the slice's top calls it at time 0 and
  // every model waits for loaded
  function automatic void get();
    string file;
    if (loaded) return;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "rnm_params: give +params=FILE");
    load(file);
  endfunction

endpackage
