`timescale 1ps / 1fs

package model_pkg;

  localparam int GRID = 64;
  localparam int MAX_SPAN = 64;
  localparam int MAX_POINTS = GRID * MAX_SPAN;
  localparam int HISTORY = 256;

  localparam int CH_LONG = 0;
  localparam int CH_SHORT = 1;

  localparam int S_D0 = 0;
  localparam int S_D1 = 1;
  localparam int S_E0 = 2;
  localparam int S_E1 = 3;
  localparam int S_MON = 4;

  // common selector delay that keeps every clock's delay positive, taken out by the cdr
  localparam real SELECTOR_BASE_PS = 600.0;
  // the demuxes present the first rank's levels this long before its clock edge
  localparam real RANK_LEAD_PS = 1.0;

  // parameters read from model.par, times in ps
  real vdd;
  real ui_ps;
  real grid_ps;
  int pulse_points;
  real pulse [2 * 4 * MAX_POINTS];
  real pulse_delay_ps [2];
  real ctle_offset [2][4];
  real swing [2][4];
  real slicer_offset [5];
  real trim_gain [5];
  real noise_rms [4];
  real ladder [16];
  real dco_freq [4096];
  real dco_pull [7];
  real dco_jitter_ps;
  real phase_data_ps [8];
  real phase_mon_ps [16];
  real phase_edge_ps;
  real clock_skew_ps [5];
  real zero_residual;
  real clock_high_ps [5];
  real demux_retime_ps [5];
  real demux_cq_ps [10][2];
  real div_delay_ps [4];
  real rank_delay_ps;
  real rank_setup_ps;
  real rank_hold_ps;

  // channel state shared by the transmitter and the slicers
  real tx_start_ps;
  real tx_ui_ps;
  int tx_launched;
  bit tx_symbol [HISTORY];
  int channel;
  int boost;
  bit zero_mode;
  real pulse_scale = 1.0;

  function automatic void load_error(string path, string message);
    $fatal(1, "%s: %s", path, message);
  endfunction

  function automatic void read_values(int fd, string path, string key, int count, int expected, ref real values [$]);
    real value;
    if (expected >= 0 && count != expected)
      load_error(path, $sformatf("%s has %0d values, expected %0d", key, count, expected));
    values.delete();
    for (int i = 0; i < count; i++) begin
      if ($fscanf(fd, "%f", value) != 1)
        load_error(path, $sformatf("%s: value %0d of %0d is missing or not a number", key, i + 1, count));
      if (value != value)
        load_error(path, $sformatf("%s: value %0d is not a number", key, i + 1));
      values.push_back(value);
    end
  endfunction

  function automatic string channel_name(int ch);
    string name;
    name = ch == CH_LONG ? "long" : "short";
    return name;
  endfunction

  // splits keys such as swing_short_2 into channel and boost code
  function automatic bit channel_key(string key, string stem, output int ch, output int code);
    for (ch = 0; ch < 2; ch++)
      for (code = 0; code < 4; code++)
        if (key == $sformatf("%s%s_%0d", stem, channel_name(ch), code)) return 1'b1;
    return 1'b0;
  endfunction

  function automatic void load_par(string path);
    int fd;
    int count;
    string key;
    string rest;
    real values [$];
    bit seen [string];
    string required [$];
    int ch;
    int code;

    fd = $fopen(path, "r");
    if (fd == 0) load_error(path, "cannot open the parameter file");
    pulse_points = -1;

    forever begin
      if ($fscanf(fd, "%s", key) != 1) break;
      if (key.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      if ($fscanf(fd, "%d", count) != 1 || count < 1)
        load_error(path, $sformatf("%s has no valid count", key));
      if (seen.exists(key)) load_error(path, $sformatf("%s appears twice", key));
      seen[key] = 1'b1;

      if (channel_key(key, "pulse_", ch, code)) begin
        if (count % GRID != 0 || count > MAX_POINTS)
          load_error(path, $sformatf("%s has %0d points, not a whole number of UIs up to %0d", key, count, MAX_SPAN));
        if (pulse_points >= 0 && count != pulse_points)
          load_error(path, $sformatf("%s has %0d points, other pulses have %0d", key, count, pulse_points));
        pulse_points = count;
        read_values(fd, path, key, count, count, values);
        for (int i = 0; i < count; i++) pulse[pulse_base(ch, code) + i] = values[i];
      end else begin
        read_values(fd, path, key, count, -1, values);
        if (key == "vdd" && count == 1) vdd = values[0];
        else if (key == "ui_s" && count == 1) ui_ps = values[0] * 1e12;
        else if (key == "pulse_delay_long" && count == 1) pulse_delay_ps[CH_LONG] = values[0] * 1e12;
        else if (key == "pulse_delay_short" && count == 1) pulse_delay_ps[CH_SHORT] = values[0] * 1e12;
        else if (channel_key(key, "offset_", ch, code) && count == 1) ctle_offset[ch][code] = values[0];
        else if (channel_key(key, "swing_", ch, code) && count == 1) swing[ch][code] = values[0];
        else if (key == "slicer_offset" && count == 5) foreach (slicer_offset[i]) slicer_offset[i] = values[i];
        else if (key == "trim_gain" && count == 5) foreach (trim_gain[i]) trim_gain[i] = values[i];
        else if (key == "noise_rms" && count == 4) foreach (noise_rms[i]) noise_rms[i] = values[i];
        else if (key == "ladder" && count == 16) foreach (ladder[i]) ladder[i] = values[i];
        else if (key == "dco_freq" && count == 4096) foreach (dco_freq[i]) dco_freq[i] = values[i];
        else if (key == "dco_pull" && (count == 6 || count == 7)) begin
          foreach (dco_pull[i]) dco_pull[i] = i < count ? values[i] : values[S_MON];
        end
        else if (key == "phase_data" && count == 8) foreach (phase_data_ps[i]) phase_data_ps[i] = values[i] * 1e12;
        else if (key == "phase_mon" && count == 16) foreach (phase_mon_ps[i]) phase_mon_ps[i] = values[i] * 1e12;
        else if (key == "phase_edge" && count == 1) phase_edge_ps = values[0] * 1e12;
        else if (key == "dco_jitter_ps" && count == 1) dco_jitter_ps = values[0];
        else if (key == "clock_skew_ps" && count == 5) foreach (clock_skew_ps[i]) clock_skew_ps[i] = values[i];
        else if (key == "zero_residual" && count == 1) zero_residual = values[0];
        else if (key == "clock_high" && count == 5) foreach (clock_high_ps[i]) clock_high_ps[i] = values[i] * 1e12;
        else if (key == "demux_retime" && count == 5) foreach (demux_retime_ps[i]) demux_retime_ps[i] = values[i] * 1e12;
        else if (key == "demux_cq" && count == 20) begin
          foreach (demux_cq_ps[i, j]) demux_cq_ps[i][j] = values[2 * i + j] * 1e12;
        end
        else if (key == "div_delay" && count == 4) foreach (div_delay_ps[i]) div_delay_ps[i] = values[i] * 1e12;
        else if (key == "rank_delay" && count == 1) rank_delay_ps = values[0] * 1e12;
        else if (key == "rank_window" && count == 2) begin
          rank_setup_ps = values[0] * 1e12;
          rank_hold_ps = values[1] * 1e12;
        end
        else load_error(path, $sformatf("unknown key %s or wrong count %0d", key, count));
      end
    end
    $fclose(fd);

    // every key must be present
    required = '{"vdd", "ui_s", "pulse_delay_long", "pulse_delay_short", "slicer_offset", "trim_gain",
                 "noise_rms", "ladder", "dco_freq", "dco_pull", "dco_jitter_ps", "phase_data", "phase_mon",
                 "phase_edge", "clock_skew_ps", "zero_residual", "clock_high", "demux_retime", "demux_cq", "div_delay", "rank_delay", "rank_window"};
    foreach (required[i])
      if (!seen.exists(required[i])) load_error(path, $sformatf("%s is missing", required[i]));
    for (code = 0; code < 4; code++) begin
      if (!seen.exists($sformatf("pulse_long_%0d", code)) || !seen.exists($sformatf("pulse_short_%0d", code)) ||
          !seen.exists($sformatf("offset_long_%0d", code)) || !seen.exists($sformatf("offset_short_%0d", code)) ||
          !seen.exists($sformatf("swing_long_%0d", code)) || !seen.exists($sformatf("swing_short_%0d", code)))
        load_error(path, $sformatf("a pulse, offset or swing key of boost code %0d is missing", code));
    end
    if (!(ui_ps > 100.0 && ui_ps < 10000.0)) load_error(path, "ui_s is out of range");
    foreach (noise_rms[i])
      if (!(noise_rms[i] >= 0.0)) load_error(path, "noise_rms is negative");
    if (!(dco_jitter_ps >= 0.0 && dco_jitter_ps < 100.0)) load_error(path, "dco_jitter_ps is outside 0 to 100 ps");
    foreach (dco_freq[i])
      if (!(dco_freq[i] > 1e6)) load_error(path, $sformatf("dco_freq entry %0d is not a frequency", i));
    for (code = 0; code < 4; code++)
      for (ch = 0; ch < 2; ch++)
        if (!(swing[ch][code] > 0.0)) load_error(path, "a swing is not positive");
    check_timing(path);
    grid_ps = ui_ps / GRID;
  endfunction

  // the demux and first-rank times must describe one 4 UI frame, and every output change must be known
  // before the first rank's hold ends, because the demuxes look ahead by their clock to q
  function automatic void check_timing(string path);
    foreach (clock_high_ps[i])
      if (!(clock_high_ps[i] > 0.0 && clock_high_ps[i] < 2.0 * ui_ps)) load_error(path, "a clock_high is outside 0 to 2 UI");
    foreach (demux_retime_ps[i])
      if (!(demux_retime_ps[i] > 0.0 && demux_retime_ps[i] < ui_ps)) load_error(path, "a demux_retime is outside 0 to 1 UI");
    foreach (demux_cq_ps[i, j])
      if (!(demux_cq_ps[i][j] > rank_hold_ps + RANK_LEAD_PS && demux_cq_ps[i][j] < 4.0 * ui_ps))
        load_error(path, "a demux_cq is not between the first rank's hold and 4 UI");
    foreach (div_delay_ps[i])
      if (!(div_delay_ps[i] >= 0.0 && div_delay_ps[i] < 4.0 * ui_ps)) load_error(path, "a div_delay is outside 0 to 4 UI");
    if (!(rank_delay_ps > RANK_LEAD_PS && rank_delay_ps < 4.0 * ui_ps)) load_error(path, "rank_delay is outside 0 to 4 UI");
    if (!(rank_setup_ps + rank_hold_ps >= 0.0 && rank_setup_ps < ui_ps && rank_hold_ps < ui_ps))
      load_error(path, "rank_window is not a window of setup and hold");
  endfunction

  // synthetic eyes for the logic's cases, the same on every boost code and channel
  function automatic void synthetic_eye(string kind);
    real amplitude;
    real t;
    real h;
    if (pulse_points < 3 * GRID) $fatal(1, "the pulses are too short for a synthetic eye");
    amplitude = kind == "symmetric" ? 0.15 : kind == "flat" ? 0.1 : kind == "saturated" ? 0.4 : -1.0;
    if (amplitude < 0.0) $fatal(1, "unknown synthetic eye %s (symmetric, flat or saturated)", kind);
    for (int i = 0; i < pulse_points; i++) begin
      t = real'(i) / GRID;
      if (kind == "symmetric")
        h = t < 2.0 ? amplitude * (1.0 - (t > 1.0 ? t - 1.0 : 1.0 - t)) : 0.0;
      else if (t < 0.4 || t > 1.6)
        h = 0.0;
      else if (t < 0.6)
        h = amplitude * (t - 0.4) / 0.2;
      else if (t > 1.4)
        h = amplitude * (1.6 - t) / 0.2;
      else
        h = amplitude;
      for (int ch = 0; ch < 2; ch++)
        for (int code = 0; code < 4; code++)
          pulse[pulse_base(ch, code) + i] = h;
    end
    for (int ch = 0; ch < 2; ch++)
      for (int code = 0; code < 4; code++) begin
        ctle_offset[ch][code] = 0.0;
        swing[ch][code] = 0.5;
      end
  endfunction

  // gaussian deviate by box-muller on the seeded $urandom stream
  function automatic real gauss();
    real u1;
    real u2;
    u1 = (real'($urandom) + 1.0) / 4294967297.0;
    u2 = real'($urandom) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real pulse_at(int ch, int code, real dt);
    real x;
    int i;
    int at;
    x = dt / grid_ps;
    if (x < 0.0) return 0.0;
    i = int'($floor(x));
    if (i + 1 >= pulse_points) return 0.0;
    at = pulse_base(ch, code) + i;
    return pulse[at] + (x - i) * (pulse[at + 1] - pulse[at]);
  endfunction

  function automatic int pulse_base(int ch, int code);
    return (ch * 4 + code) * MAX_POINTS;
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real limit(real v, real level);
    return v > level ? level : v < -level ? -level : v;
  endfunction

  // ctle output at time t from the symbols the transmitter launched
  function automatic real ctle_at(real t);
    int last;
    int first;
    real sum;
    if (zero_mode) return zero_residual;
    sum = ctle_offset[channel][boost];
    last = int'($floor((t - tx_start_ps) / tx_ui_ps));
    if (last >= tx_launched) last = tx_launched - 1;
    first = last - pulse_points / GRID;
    if (first < 0) first = 0;
    for (int k = last; k >= first; k--)
      sum += (tx_symbol[k & (HISTORY - 1)] ? pulse_scale : -pulse_scale)
             * pulse_at(channel, boost, t - (tx_start_ps + k * tx_ui_ps));
    return limit(sum, swing[channel][boost]);
  endfunction

  // noiseless ctle output for a fixed bit list launched from 0 at the lane's ui, at grid point i
  function automatic real static_at(int ch, int code, int i, ref bit bits [$]);
    int last;
    int first;
    int base;
    real sum;
    sum = ctle_offset[ch][code];
    base = pulse_base(ch, code);
    last = i / GRID;
    if (last >= bits.size()) last = bits.size() - 1;
    first = last - pulse_points / GRID;
    if (first < 0) first = 0;
    for (int k = last; k >= first; k--)
      if (i - k * GRID < pulse_points)
        sum += (bits[k] ? pulse_scale : -pulse_scale) * pulse[base + i - k * GRID];
    return limit(sum, swing[ch][code]);
  endfunction

  function automatic bit prbs7_next(ref logic [6:0] state);
    bit feedback;
    feedback = state[6] ^ state[5];
    state = {state[5:0], feedback};
    return feedback;
  endfunction

endpackage
