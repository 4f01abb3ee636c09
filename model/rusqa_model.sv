// ------------------------------------------------------------------------------
// rusqa_model.sv   Real-number model of the I/Q mixer
// ------------------------------------------------------------------------------

module rusqa_model;

  // Channel and curve indices use one bit of their int, and the class name
  // cannot match the file name.
  /* verilator lint_off UNUSEDSIGNAL */
  /* verilator lint_off DECLFILENAME */

  typedef struct {
    real re;
    real im;
  } complex_t;

  localparam real PI           = 3.14159265358979323846;
  localparam int  CHANNELS     = 2;
  localparam int  GM_CURVE     = 0;
  localparam int  LOAD_CURVE   = 1;
  localparam real SWEEP_START  = -40.0;    // dBm
  localparam real SWEEP_STOP   = 20.0;     // dBm
  localparam int  SWEEP_STEPS  = 120;      // 0.5 dB
  localparam real RESOLUTION   = 1e-3;     // dB
  localparam real TABLE_STEP   = 0.5;      // dB
  localparam real TABLE_PAST   = 5.0;      // dB past the larger P1dB
  localparam real PHASE_STEP   = 5.0;      // degrees
  localparam int  THETA_POINTS = 256;
  localparam real IF_TOLERANCE = 1e-6;     // of f_rf

  // The model lives in a class because Verilator inlines every call of a
  // module function, which made the C++ over ten times larger and the build slow.
  class Mixer;

    // ----------------------------------------------------------------------------
    // Parameters
    // ----------------------------------------------------------------------------

    string    params_path;
    string    channel_names [CHANNELS] = '{"i", "q"};
    string    curve_names   [2]        = '{"gm_curve", "load_curve"};

    real      f_lo;
    real      f_rf;
    real      f_if;
    real      emf_ref;
    real      p_ref;
    real      gain_ref;
    int       samples;
    int       harmonics;

    complex_t gm        [CHANNELS];
    complex_t zl        [CHANNELS];
    complex_t zld       [CHANNELS];
    real      port_gain [CHANNELS];
    real      fce       [CHANNELS];
    real      delay     [CHANNELS];
    bit       held      [CHANNELS];
    real      s_lower   [CHANNELS][$];
    real      s_upper   [CHANNELS][$];
    real      curve_x   [CHANNELS][2][$];
    real      curve_y   [CHANNELS][2][$];
    real      slope     [CHANNELS][2];     // g0

    // Coefficient n is held at index n + harmonics + 2.
    complex_t c_lower   [CHANNELS][$];
    complex_t c_upper   [CHANNELS][$];

    real      shift;                       // radians of LO phase
    real      sigma     [CHANNELS];        // |Sigma| at shift

    // parser state
    string    tokens      [$];
    int       token_lines [$];
    int       cursor;
    bit       seen        [string];

    // ----------------------------------------------------------------------------
    // Errors
    // ----------------------------------------------------------------------------

    function void fail(string fault);
      $fatal(1, "error: %s: %s", params_path, fault);
    endfunction

    function void fail_at(int line, string fault);
      fail($sformatf("line %0d: %s", line, fault));
    endfunction

    // ----------------------------------------------------------------------------
    // Complex arithmetic
    // ----------------------------------------------------------------------------

    function complex_t complex(real re, real im);
      complex_t z;
      z.re = re;
      z.im = im;
      return z;
    endfunction

    function complex_t add(complex_t a, complex_t b);
      return complex(a.re + b.re, a.im + b.im);
    endfunction

    function complex_t mul(complex_t a, complex_t b);
      return complex(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
    endfunction

    function complex_t scale(real k, complex_t a);
      return complex(k * a.re, k * a.im);
    endfunction

    function complex_t inverse(complex_t a);
      real norm = a.re * a.re + a.im * a.im;
      return complex(a.re / norm, -a.im / norm);
    endfunction

    function complex_t expj(real angle);
      return complex($cos(angle), $sin(angle));
    endfunction

    function real magnitude(complex_t a);
      return $hypot(a.re, a.im);
    endfunction

    function real absolute(real x);
      return x < 0.0 ? -x : x;
    endfunction

    // ----------------------------------------------------------------------------
    // Tokens
    // ----------------------------------------------------------------------------

    function bit is_digit(byte c);
      return c >= "0" && c <= "9";
    endfunction

    function bit is_space(byte c);
      return c == " " || c == "\t" || c == "\r" || c == "\n";
    endfunction

    // [+-] digits [. digits] [e [+-] digits], so inf and nan are refused
    function bit is_number(string text);
      int position = 0;
      int digits = 0;
      int exponent_digits = 0;

      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (position < text.len() && text[position] == ".") begin
        position++;
        while (position < text.len() && is_digit(text[position])) begin
          position++;
          digits++;
        end
      end
      if (digits == 0) return 0;

      if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
        position++;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin
          position++;
          exponent_digits++;
        end
        if (exponent_digits == 0) return 0;
      end
      return position == text.len();
    endfunction

    function bit is_global_key(string key);
      return key inside {"f_lo_hz", "f_rf_hz", "f_if_hz", "emf_ref_v", "p_ref_dbm",
                         "gain_ref_v", "samples", "harmonics"};
    endfunction

    function bit is_channel_key(string key);
      return key inside {"gm", "port_gain", "fce_hz", "delay_s", "zl", "zld", "s_lower", "s_upper",
                         "gm_curve", "load_curve"};
    endfunction

    function bit is_keyword(string text);
      return text == "channel" || is_global_key(text) || is_channel_key(text);
    endfunction

    task read_tokens();
      int    file;
      int    line_number = 0;
      string line;
      string token;

      file = $fopen(params_path, "r");
      if (file == 0) fail("cannot open the parameter file");

      while ($fgets(line, file) != 0) begin
        line_number++;
        token = "";
        for (int k = 0; k <= line.len(); k++) begin
          if (k == line.len() || is_space(line[k]) || line[k] == "#") begin
            if (token.len() > 0) begin
              tokens.push_back(token);
              token_lines.push_back(line_number);
            end
            token = "";
            if (k < line.len() && line[k] == "#") break;
          end else begin
            token = {token, string'(line[k])};
          end
        end
      end
      $fclose(file);
    endtask

    // ----------------------------------------------------------------------------
    // Values
    // ----------------------------------------------------------------------------

    // index and count word the message when a list ends early
    function real take_number(string label, int index, int count);
      string text;

      if (cursor >= tokens.size())
        fail($sformatf("%s ends after %0d of %0d values, at the end of the file", label, index, count));
      text = tokens[cursor];
      if (is_keyword(text))
        fail_at(token_lines[cursor], $sformatf("%s ends after %0d of %0d values, at '%s'",
                                               label, index, count, text));
      if (!is_number(text))
        fail_at(token_lines[cursor], $sformatf("'%s' in %s is not a number", text, label));
      if (text.atoreal() - text.atoreal() != 0.0)
        fail_at(token_lines[cursor], $sformatf("'%s' in %s is out of range", text, label));
      cursor++;
      return text.atoreal();
    endfunction

    function int take_count(string label, int minimum);
      real value = take_number(label, 0, 1);
      int  line = token_lines[cursor - 1];

      if (value < minimum || value > 1e6 || value != real'($rtoi(value)))
        fail_at(line, $sformatf("%s must be a whole number of at least %0d, not %g", label, minimum, value));
      return $rtoi(value);
    endfunction

    function complex_t take_complex(string label);
      real re = take_number(label, 0, 2);
      real im = take_number(label, 1, 2);
      return complex(re, im);
    endfunction

    task take_list(string label, int count, inout real values [$]);
      for (int k = 0; k < count; k++) values.push_back(take_number(label, k, count));
    endtask

    // M, then M pairs of input and output
    task take_curve(string label, int channel, int curve);
      int line = token_lines[cursor - 1];
      int points = take_count({label, " point count"}, 2);

      for (int k = 0; k < points; k++) begin
        curve_x[channel][curve].push_back(take_number(label, 1 + 2 * k, 1 + 2 * points));
        curve_y[channel][curve].push_back(take_number(label, 2 + 2 * k, 1 + 2 * points));
      end

      for (int k = 1; k < points; k++)
        if (curve_x[channel][curve][k] <= curve_x[channel][curve][k - 1])
          fail_at(line, $sformatf("%s input is not increasing at point %0d", label, k + 1));
      if (curve_x[channel][curve][0] >= 0.0 || curve_x[channel][curve][points - 1] <= 0.0)
        fail_at(line, $sformatf("%s must span negative and positive inputs", label));

      slope[channel][curve] = slope_at_zero(channel, curve);
      if (slope[channel][curve] == 0.0) fail_at(line, $sformatf("%s has no slope at zero", label));
    endtask

    // ----------------------------------------------------------------------------
    // Parameter file
    // ----------------------------------------------------------------------------

    task take_global(string key);
      case (key)
        "f_lo_hz":    f_lo      = take_number(key, 0, 1);
        "f_rf_hz":    f_rf      = take_number(key, 0, 1);
        "f_if_hz":    f_if      = take_number(key, 0, 1);
        "emf_ref_v":  emf_ref   = take_number(key, 0, 1);
        "p_ref_dbm":  p_ref     = take_number(key, 0, 1);
        "gain_ref_v": gain_ref  = take_number(key, 0, 1);
        "samples":    samples   = take_count(key, 8);
        "harmonics":  harmonics = take_count(key, 1);
        default:      fail($sformatf("no rule for key %s", key));
      endcase
    endtask

    task take_channel(int channel, string key);
      string label = $sformatf("%s of channel %s", key, channel_names[channel]);

      case (key)
        "gm":         gm[channel]        = take_complex(label);
        "zl":         zl[channel]        = take_complex(label);
        "zld":        zld[channel]       = take_complex(label);
        "port_gain":  port_gain[channel] = take_number(label, 0, 1);
        "fce_hz":     fce[channel]       = take_number(label, 0, 1);
        "delay_s":    delay[channel]     = take_number(label, 0, 1);
        "s_lower":    take_list(label, samples, s_lower[channel]);
        "s_upper":    take_list(label, samples, s_upper[channel]);
        "gm_curve":   take_curve(label, channel, GM_CURVE);
        "load_curve": take_curve(label, channel, LOAD_CURVE);
        default:      fail($sformatf("no rule for key %s", key));
      endcase
    endtask

    task read_params();
      int    channel = -1;
      string key;
      string previous = "";
      int    line;

      read_tokens();
      cursor = 0;

      while (cursor < tokens.size()) begin
        key  = tokens[cursor];
        line = token_lines[cursor];
        cursor++;

        if (is_number(key) && previous != "")
          fail_at(line, $sformatf("%s holds more values than it should", previous));

        if (key == "channel") begin
          if (cursor >= tokens.size()) fail_at(line, "channel line without a name");
          key = tokens[cursor];
          cursor++;
          if (key == "i") channel = 0;
          else if (key == "q") channel = 1;
          else fail_at(line, $sformatf("unknown channel '%s', expected i or q", key));
          if (seen.exists({"channel ", key})) fail_at(line, $sformatf("channel %s given twice", key));
          seen[{"channel ", key}] = 1;
          previous = "";

        end else if (is_global_key(key)) begin
          if (channel >= 0)
            fail_at(line, $sformatf("global key %s inside channel %s", key, channel_names[channel]));
          if (seen.exists(key)) fail_at(line, $sformatf("%s given twice", key));
          seen[key] = 1;
          take_global(key);
          previous = key;

        end else if (is_channel_key(key)) begin
          if (channel < 0) fail_at(line, $sformatf("%s comes before any channel line", key));
          if (key inside {"s_lower", "s_upper"} && !seen.exists("samples"))
            fail_at(line, $sformatf("%s comes before samples", key));
          previous = $sformatf("%s of channel %s", key, channel_names[channel]);
          if (seen.exists(previous)) fail_at(line, $sformatf("%s given twice", previous));
          seen[previous] = 1;
          take_channel(channel, key);

        end else begin
          fail_at(line, $sformatf("unknown key '%s'", key));
        end
      end

      check_complete();
    endtask

    task check_complete();
      string global_keys [] = '{"f_lo_hz", "f_rf_hz", "f_if_hz", "emf_ref_v", "p_ref_dbm",
                                "gain_ref_v", "samples", "harmonics"};
      string channel_keys [] = '{"gm", "port_gain", "fce_hz", "delay_s", "zl", "zld", "s_lower", "s_upper",
                                 "gm_curve", "load_curve"};

      foreach (global_keys[k])
        if (!seen.exists(global_keys[k])) fail($sformatf("missing key %s", global_keys[k]));
      foreach (channel_names[channel]) begin
        if (!seen.exists({"channel ", channel_names[channel]}))
          fail($sformatf("missing channel %s", channel_names[channel]));
        foreach (channel_keys[k])
          if (!seen.exists($sformatf("%s of channel %s", channel_keys[k], channel_names[channel])))
            fail($sformatf("missing key %s in channel %s", channel_keys[k], channel_names[channel]));
      end

      if (f_lo <= 0.0 || f_rf <= 0.0) fail("f_lo_hz and f_rf_hz must be positive");
      if (absolute(f_if - absolute(f_rf - 2.0 * f_lo)) > IF_TOLERANCE * f_rf)
        fail($sformatf("f_if_hz %g is not |f_rf_hz - 2 f_lo_hz| = %g", f_if, absolute(f_rf - 2.0 * f_lo)));
      if (emf_ref <= 0.0 || gain_ref <= 0.0) fail("emf_ref_v and gain_ref_v must be positive");
      if (2 * (harmonics + 2) >= samples)
        fail($sformatf("%0d samples cannot resolve harmonic %0d", samples, harmonics + 2));
      foreach (channel_names[channel]) begin
        if (port_gain[channel] <= 0.0)
          fail($sformatf("port_gain of channel %s must be positive", channel_names[channel]));
        if (fce[channel] <= 0.0)
          fail($sformatf("fce_hz of channel %s must be positive", channel_names[channel]));
        if (delay[channel] < 0.0)
          fail($sformatf("delay_s of channel %s must not be negative", channel_names[channel]));
      end
    endtask

    // ----------------------------------------------------------------------------
    // Switching functions
    // ----------------------------------------------------------------------------

    // c_n = (1/N) sum_k s[k] exp(-j 2 pi n k / N)
    function complex_t fourier(input real s [$], int n);
      complex_t sum = complex(0.0, 0.0);

      foreach (s[k]) sum = add(sum, scale(s[k], expj(-2.0 * PI * n * k / s.size())));
      return scale(1.0 / s.size(), sum);
    endfunction

    // H_ce(f) = exp(-j 2 pi f tau) / (1 + j f / f_ce), f signed
    function complex_t ce_pole(real f, real f_ce, real tau);
      return mul(inverse(complex(1.0, f / f_ce)), expj(-2.0 * PI * f * tau));
    endfunction

    // Sigma(phi) = sum_n c_lower(n) H_ce(f_rf + n f_lo) c_upper(m) exp(-j m phi), m = -2 - n
    function complex_t harmonic_sum(int channel, real phi);
      complex_t sum = complex(0.0, 0.0);
      int       offset = harmonics + 2;
      int       m;

      for (int n = -harmonics; n <= harmonics; n++) begin
        m = -2 - n;
        sum = add(sum, mul(mul(c_lower[channel][n + offset], ce_pole(f_rf + n * f_lo, fce[channel], delay[channel])),
                           mul(c_upper[channel][m + offset], expj(-m * phi))));
      end
      return sum;
    endfunction

    // ----------------------------------------------------------------------------
    // Transfer curves
    // ----------------------------------------------------------------------------

    function real interpolate(int channel, int curve, real at);
      int  low = 0;
      int  high = curve_x[channel][curve].size() - 1;
      int  middle;
      real x_low;
      real x_high;

      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (curve_x[channel][curve][middle] <= at) low = middle;
        else high = middle;
      end
      x_low = curve_x[channel][curve][low];
      x_high = curve_x[channel][curve][high];
      if (at <= curve_x[channel][curve][0]) return curve_y[channel][curve][0];
      if (at >= x_high && high == curve_x[channel][curve].size() - 1) return curve_y[channel][curve][high];
      return curve_y[channel][curve][low]
             + (curve_y[channel][curve][high] - curve_y[channel][curve][low]) * (at - x_low) / (x_high - x_low);
    endfunction

    // The mean of both sides when 0 is a table point.
    function real slope_at_zero(int channel, int curve);
      real left = 0.0;
      real right = 0.0;
      real rise;
      real run;

      for (int k = 1; k < curve_x[channel][curve].size(); k++) begin
        rise = curve_y[channel][curve][k] - curve_y[channel][curve][k - 1];
        run = curve_x[channel][curve][k] - curve_x[channel][curve][k - 1];
        if (curve_x[channel][curve][k - 1] < 0.0 && curve_x[channel][curve][k] >= 0.0) left = rise / run;
        if (curve_x[channel][curve][k - 1] <= 0.0 && curve_x[channel][curve][k] > 0.0) right = rise / run;
      end
      return (left + right) / 2.0;
    endfunction

    // N(A) = [(1/pi) integral y(A sin theta) sin theta dtheta] / (g0 A)
    function real describing(int channel, int curve, real amplitude);
      real sum = 0.0;
      real theta;

      if (amplitude <= 0.0) return 1.0;
      for (int k = 0; k < THETA_POINTS; k++) begin
        theta = 2.0 * PI * (k + 0.5) / THETA_POINTS;
        sum += interpolate(channel, curve, amplitude * $sin(theta)) * $sin(theta);
      end
      return 2.0 * sum / THETA_POINTS / (slope[channel][curve] * amplitude);
    endfunction

    // The input must stay within the transconductor's sweep. The output may
    // leave its own: it is held at the curve's end, the furthest that the
    // swept drive took it, and a note says so once a channel.
    function void check_range(int channel, int curve, real amplitude, real p_dbm);
      real first = curve_x[channel][curve][0];
      real last = curve_x[channel][curve][curve_x[channel][curve].size() - 1];

      if (amplitude < last && -amplitude > first) return;
      if (curve == GM_CURVE)
        fail($sformatf("amplitude %g of %s of channel %s at %g dBm lies beyond the curve (%g to %g)",
                       amplitude, curve_names[curve], channel_names[channel], p_dbm, first, last));
      if (!held[channel]) begin
        held[channel] = 1'b1;
        $display("note: channel %s output from %0g dBm held at the end of its curve (%g to %g)",
                 channel_names[channel], p_dbm, first, last);
      end
    endfunction

    // ----------------------------------------------------------------------------
    // Gain and compression
    // ----------------------------------------------------------------------------

    // E = emf_ref 10^((P - p_ref) / 20)
    function real emf_at(real p_dbm);
      return emf_ref * $pow(10.0, (p_dbm - p_ref) / 20.0);
    endfunction

    // V_if = |zl| |gm E| |Sigma| at E = emf_ref
    function real small_signal_db(int channel, real sigma_magnitude);
      return 20.0 * $log10(magnitude(zl[channel]) * magnitude(gm[channel]) * emf_ref * sigma_magnitude
                           / gain_ref);
    endfunction

    // N_gm(port_gain E) N_load(V_ld N_gm), V_ld = |zld| |gm E| |Sigma|
    function real compression(int channel, real p_dbm);
      real emf = emf_at(p_dbm);
      real drive = port_gain[channel] * emf;
      real n_gm;
      real swing;

      check_range(channel, GM_CURVE, drive, p_dbm);
      n_gm = describing(channel, GM_CURVE, drive);
      swing = magnitude(zld[channel]) * magnitude(gm[channel]) * emf * sigma[channel] * n_gm;
      check_range(channel, LOAD_CURVE, swing, p_dbm);
      return n_gm * describing(channel, LOAD_CURVE, swing);
    endfunction

    function real gain_db(int channel, real p_dbm);
      return small_signal_db(channel, sigma[channel]) + 20.0 * $log10(compression(channel, p_dbm));
    endfunction

    function bit compressed(int channel, real p_dbm);
      return -20.0 * $log10(compression(channel, p_dbm)) >= 1.0;
    endfunction

    // first 1 dB drop, coarse steps and then bisection in the step that crosses
    function real p1db(int channel);
      real step = (SWEEP_STOP - SWEEP_START) / SWEEP_STEPS;
      real low;
      real high;
      real middle;

      if (compressed(channel, SWEEP_START)) begin
        $display("note: channel %s compressed 1 dB or more at %0g dBm, the start of the sweep",
                 channel_names[channel], SWEEP_START);
        return SWEEP_START;
      end

      for (int k = 1; k <= SWEEP_STEPS; k++) begin
        high = SWEEP_START + k * step;
        if (compressed(channel, high)) begin
          low = high - step;
          while (high - low > RESOLUTION) begin
            middle = (low + high) / 2.0;
            if (compressed(channel, middle)) high = middle;
            else low = middle;
          end
          return (low + high) / 2.0;
        end
      end
      fail($sformatf("channel %s is not compressed by 1 dB at %0g dBm", channel_names[channel], SWEEP_STOP));
      return SWEEP_STOP;
    endfunction

    // ----------------------------------------------------------------------------
    // Tables
    // ----------------------------------------------------------------------------

    function int open_table(string path, string header);
      int file = $fopen(path, "w");

      if (file == 0) $fatal(1, "error: %s: cannot write the table", path);
      $fdisplay(file, "# %s", header);
      return file;
    endfunction

    task write_phase_table(string path);
      int  file = open_table(path, "shift_deg cg_i_db cg_q_db");
      real radians;

      for (int k = 0; k * PHASE_STEP < 360.0; k++) begin
        radians = k * PHASE_STEP * PI / 180.0;
        $fdisplay(file, "%5.1f %10.4f %10.4f", k * PHASE_STEP,
                  small_signal_db(0, magnitude(harmonic_sum(0, radians))),
                  small_signal_db(1, magnitude(harmonic_sum(1, radians))));
      end
      $fclose(file);
    endtask

    task write_compression_table(string path, real last_dbm);
      int  file = open_table(path, "p_dbm cg_i_db cg_q_db");
      real p_dbm;

      for (int k = 0; SWEEP_START + k * TABLE_STEP <= last_dbm + 1e-9; k++) begin
        p_dbm = SWEEP_START + k * TABLE_STEP;
        $fdisplay(file, "%6.1f %10.4f %10.4f", p_dbm, gain_db(0, p_dbm), gain_db(1, p_dbm));
      end
      $fclose(file);
    endtask

    // ----------------------------------------------------------------------------
    // Run
    // ----------------------------------------------------------------------------

    task run();
      string text;
      string phase_path;
      string compression_path;
      real   cg           [CHANNELS];
      real   p1db_channel [CHANNELS];
      real   last_dbm;

      if (!$value$plusargs("params=%s", params_path)) begin
        params_path = "(none)";
        fail("no parameter file, give +params=FILE");
      end

      shift = 0.0;
      if ($value$plusargs("upper_shift_deg=%s", text)) begin
        if (!is_number(text)) $fatal(1, "error: +upper_shift_deg=%s is not a number", text);
        shift = text.atoreal() * PI / 180.0;
      end

      read_params();

      foreach (channel_names[channel]) begin
        for (int n = -(harmonics + 2); n <= harmonics + 2; n++) begin
          c_lower[channel].push_back(fourier(s_lower[channel], n));
          c_upper[channel].push_back(fourier(s_upper[channel], n));
        end
        sigma[channel] = magnitude(harmonic_sum(channel, shift));
        cg[channel] = small_signal_db(channel, sigma[channel]);
        p1db_channel[channel] = p1db(channel);
      end

      $display("cg_i_db = %.6g", cg[0]);
      $display("cg_q_db = %.6g", cg[1]);
      $display("p1db_i_dbm = %.6g", p1db_channel[0]);
      $display("p1db_q_dbm = %.6g", p1db_channel[1]);
      $display("p1db_dbm = %.6g", p1db_channel[0] < p1db_channel[1] ? p1db_channel[0] : p1db_channel[1]);

      if ($value$plusargs("phase_table=%s", phase_path)) write_phase_table(phase_path);

      if ($value$plusargs("compression_table=%s", compression_path)) begin
        last_dbm = (p1db_channel[0] > p1db_channel[1] ? p1db_channel[0] : p1db_channel[1]) + TABLE_PAST;
        write_compression_table(compression_path, last_dbm < SWEEP_STOP ? last_dbm : SWEEP_STOP);
      end
    endtask

  endclass

  // The run ends with the initial block. Verilator prints a line on stdout
  // for $finish, whatever its argument.
  initial begin
    Mixer mixer;

    mixer = new;
    mixer.run();
  end

endmodule
