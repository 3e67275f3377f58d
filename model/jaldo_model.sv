`timescale 1fs / 1fs

module jaldo_model (
  input  wire en,      // regulator enable (1 = regulate)
  input  wire range,   // 0 = 1.000 v, 1 = 1.200 v
  input  wire [4:0] trim,
  input  real vin,     // V
  input  real iload,   // A, drawn from VOUT
  output real vout,    // V
  output real iin      // A, drawn from VIN
);

  localparam real PI = 3.14159265358979;

  // parameter file
  localparam int COUNT = 54;
  string names [0:COUNT-1] = '{
    "vin_v", "vref_v", "div_share_range0", "div_share_range1", "div_time_range0_s", "div_time_range1_s",
    "div_current_a", "ea_offset_v", "ea_a0", "follower_gain", "loop_fu_hz", "loop_p2_hz", "loop_fp_hz", "supply_gain",
    "vg_cap_f", "loop_gain_5ma", "loop_fp_5ma_hz", "supply_gain_5ma", "supply_gain_hf_5ma", "ea_max_a",
    "pass_vgs_50ua", "pass_vgs_100ua", "pass_vgs_200ua", "pass_vgs_500ua", "pass_vgs_1ma", "pass_vgs_2ma",
    "pass_vgs_5ma", "pass_vgs_10ma", "pass_cgs_f", "pass_off_1ua_v", "pass_off_10ua_v", "pass_off_100ua_v",
    "pass_off_1ma_v", "cout_f", "clamp_release_s", "bias_start_s",
    "precharge_time_s", "precharge_vg_v", "precharge_vout_v", "boost_band_v", "boost_20mv_a", "boost_30mv_a",
    "boost_50mv_a", "boost_100mv_a", "boost_delay_s", "ground_50ua_a", "ground_5ma_a", "sleep_current_a",
    "bias_ratio_200ns", "bias_ratio_400ns", "bias_ratio_600ns", "bias_ratio_800ns", "bias_ratio_1us", "bias_ratio_2us"};
  real low [0:COUNT-1] = '{
    1.0, 0.1, 0.2, 0.2, 1e-9, 1e-9,
    0.0, -0.05, 10.0, 0.3, 1e4, 1e4, 1.0, 0.0,
    1e-14, 1.0, 1.0, 0.0, 0.0, 1e-8,
    -0.6, -0.6, -0.6, -0.6, -0.6, -0.6,
    -0.6, -0.6, 1e-14, 0.0, 0.0, 0.0,
    0.0, 1e-12, 0.0, 0.0,
    1e-9, 0.2, 0.2, 0.0, 0.0, 0.0,
    0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
    0.2, 0.2, 0.2, 0.2, 0.2, 0.2};
  real high [0:COUNT-1] = '{
    3.6, 1.0, 0.95, 0.95, 1e-5, 1e-5,
    1e-3, 0.05, 1e6, 1.0, 1e8, 1e10, 1e7, 2.0,
    1e-9, 1e6, 1e7, 2.0, 2.0, 1e-4,
    0.8, 0.8, 0.8, 0.8, 0.8, 0.8,
    0.8, 0.8, 1e-9, 1.0, 1.0, 1.0,
    1.0, 1e-8, 1e-6, 1e-5,
    1e-5, 2.0, 1.5, 0.1, 1e-3, 1e-3,
    1e-3, 1e-3, 1e-5, 1e-3, 1e-3, 1e-4,
    20.0, 20.0, 20.0, 20.0, 20.0, 20.0};
  real value [0:COUNT-1];
  bit found [0:COUNT-1];

  // divider ratio of every range and trim code, from the divider's run
  real ratio_table [0:1][0:31];
  bit ratio_found [0:1][0:31];

  function automatic int index_of(string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(string name);
    int i = index_of(name);
    if (i < 0) $fatal(1, "jaldo_model: no parameter %s in the model", name);
    return value[i];
  endfunction

  task automatic read_parameters;
    string file, line, name, rest, digit;
    real number;
    int fd, fields, number_of_line, i, cut, table_range, code;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "jaldo_model: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "jaldo_model: cannot open parameter file %s", file);
    number_of_line = 0;
    while ($fgets(line, fd)) begin
      number_of_line++;
      cut = line.len();
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#" && cut == line.len()) cut = k;
      line = line.substr(0, cut - 1);
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, number, rest);
      if (name == "") continue;
      if (fields != 2)
        $fatal(1, "jaldo_model: %s line %0d does not read as 'name value': %s", file, number_of_line, line);
      if (name.substr(0, 14) == "div_ratio_range") begin
        digit = name.substr(15, 15);
        table_range = digit.atoi();
        if ($sscanf(name.substr(21, name.len() - 1), "%d", code) != 1 || table_range < 0 || table_range > 1
            || code < -16 || code > 15 || name != $sformatf("div_ratio_range%0d_code%0d", table_range, code))
          $fatal(1, "jaldo_model: %s line %0d: unknown parameter %s", file, number_of_line, name);
        if (ratio_found[table_range][code + 16])
          $fatal(1, "jaldo_model: %s line %0d: %s given twice", file, number_of_line, name);
        if (number < 0.2 || number > 0.8)
          $fatal(1, "jaldo_model: %s line %0d: %s = %g is outside 0.2 to 0.8", file, number_of_line, name, number);
        ratio_table[table_range][code + 16] = number;
        ratio_found[table_range][code + 16] = 1;
        continue;
      end
      i = index_of(name);
      if (i < 0) $fatal(1, "jaldo_model: %s line %0d: unknown parameter %s", file, number_of_line, name);
      if (found[i]) $fatal(1, "jaldo_model: %s line %0d: %s given twice", file, number_of_line, name);
      if (number < low[i] || number > high[i])
        $fatal(1, "jaldo_model: %s line %0d: %s = %g is outside %g to %g", file, number_of_line, name, number,
               low[i], high[i]);
      value[i] = number;
      found[i] = 1;
    end
    $fclose(fd);
    for (int k = 0; k < COUNT; k++)
      if (!found[k]) $fatal(1, "jaldo_model: %s has no parameter %s", file, names[k]);
    for (int r = 0; r < 2; r++)
      for (int c = -16; c < 16; c++)
        if (!ratio_found[r][c + 16])
          $fatal(1, "jaldo_model: %s has no parameter div_ratio_range%0d_code%0d", file, r, c);
    if (p("precharge_time_s") <= p("clamp_release_s"))
      $fatal(1, "jaldo_model: %s: precharge_time_s ends before clamp_release_s", file);
    for (int k = index_of("pass_vgs_50ua"); k < index_of("pass_vgs_10ma"); k++)
      if (value[k + 1] <= value[k]) $fatal(1, "jaldo_model: %s: %s does not rise with current", file, names[k + 1]);
    cache_parameters();
  endtask

  // the recovery's parameters, copied once read, because its equations run at every step and p() searches by name
  real fu_hz, pole_hz, ea_max_a, vg_cap_f, follower_gain, cout_f, div_current_a, band_v;
  int bias_first;

  task automatic cache_parameters;
    fu_hz = p("loop_fu_hz");
    pole_hz = p("loop_p2_hz");
    ea_max_a = p("ea_max_a");
    vg_cap_f = p("vg_cap_f");
    follower_gain = p("follower_gain");
    cout_f = p("cout_f");
    div_current_a = p("div_current_a");
    band_v = p("boost_band_v");
    bias_first = index_of("bias_ratio_200ns");
  endtask

  // pass array: vgs at vsb 1 v, linear in log current between the points of the table
  real table_current [0:7] = '{50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3, 5e-3, 10e-3};

  // the table's segment that holds a current
  function automatic int segment(real current);
    int k = 0;
    while (k < 6 && current > table_current[k + 1]) k++;
    return k;
  endfunction

  // below 1 na the table has no resolution
  function automatic real pass_vgs(real load);
    int first = index_of("pass_vgs_50ua");
    real current = load < 1e-9 ? 1e-9 : load;
    int k = segment(current);
    real share = $ln(current / table_current[k]) / $ln(table_current[k + 1] / table_current[k]);
    return value[first + k] + share * (value[first + k + 1] - value[first + k]);
  endfunction

  // in sleep the native array, its gate clamped, still conducts the load at this source level; linear in log current
  // between the points of its table, held at the ends
  real off_current [0:3] = '{1e-6, 10e-6, 100e-6, 1e-3};

  function automatic real sleep_level(real load);
    int first = index_of("pass_off_1ua_v");
    real position;
    int k = 0;
    if (load <= off_current[0]) return value[first];
    if (load >= off_current[3]) return value[first + 3];
    while (load > off_current[k + 1]) k++;
    position = $ln(load / off_current[k]) / $ln(10.0);
    return value[first + k] + position * (value[first + k + 1] - value[first + k]);
  endfunction

  // the follower's output time constant, cout over its small-signal output conductance at the current
  function automatic real output_time(real load);
    int first = index_of("pass_vgs_50ua");
    real current = load < 1e-9 ? 1e-9 : load;
    int k = segment(current);
    real slope = (value[first + k + 1] - value[first + k]) / $ln(table_current[k + 1] / table_current[k]);
    return p("cout_f") * p("follower_gain") * slope / current;
  endfunction

  // divider at the range and trim code taken when en rose
  real ratio;          // fb over vout
  real share;          // fb's share of a fast vout edge, through the feed-forward capacitors
  real relax_rate;     // 1 / the time that fb's excess over the ratio takes to relax through the string

  task automatic take_code;
    int r, c;
    if ((^{range, trim}) === 1'bx) $fatal(1, "jaldo_model: RANGE %b or TRIM %b unknown when EN rose", range, trim);
    r = range;
    c = $signed(trim);
    ratio = ratio_table[r][c + 16];
    share = r ? p("div_share_range1") : p("div_share_range0");
    relax_rate = 1.0 / (r ? p("div_time_range1_s") : p("div_time_range0_s"));
  endtask

  // loop
  function automatic real loop_gain();
    return p("ea_a0") * ratio * p("follower_gain");
  endfunction

  function automatic real loop_rate();
    return 2.0 * PI * fu_hz * bias_ratio();
  endfunction

  // the forward path's second pole, from its phase at the unity-gain frequency
  function automatic real pole_rate();
    return 2.0 * PI * pole_hz;
  endfunction

  // dc output: divider, offset, then load and line regulation against the 1 ma point at the corner's vin
  function automatic real vout_dc(real load, real supply);
    real pass_current = load + p("div_current_a");
    real pass_reference = 1e-3 + p("div_current_a");
    return (p("vref_v") + p("ea_offset_v")) / ratio
           - p("follower_gain") * (pass_vgs(pass_current) - pass_vgs(pass_reference)) / (1.0 + loop_gain())
           + p("supply_gain") * (supply - p("vin_v")) / (1.0 + loop_gain());
  endfunction

  // ripple rejection at 5 ma: the open-loop supply gain falls from supply_gain_5ma at the loop's pole to the
  // floor that the mirror and the pass device's cgd leave at vg, so the rejection flattens above f_p
  function automatic real rejection_db(real frequency);
    real relative = frequency / p("loop_fp_5ma_hz");
    real loop_re = 1.0 + p("loop_gain_5ma");
    real supply_re = p("supply_gain_5ma");
    real supply_im = relative * p("supply_gain_hf_5ma");
    return 20.0 * $log10($sqrt(loop_re * loop_re + relative * relative)
                         / $sqrt(supply_re * supply_re + supply_im * supply_im));
  endfunction

  // supply current in regulation
  function automatic real ground_current(real load);
    real position;
    if (load <= 50e-6) return p("ground_50ua_a");
    if (load >= 5e-3) return p("ground_5ma_a");
    position = $ln(load / 50e-6) / $ln(100.0);
    return p("ground_50ua_a") + position * (p("ground_5ma_a") - p("ground_50ua_a"));
  endfunction

  // booster: current into vg against the fb error beyond its dead band, source and sink alike
  function automatic real boost_current(real error_fb);
    real size = error_fb < 0 ? -error_fb : error_fb;
    real current;
    real band = p("boost_band_v");
    if (size <= band) return 0.0;
    if (size < 0.02) current = p("boost_20mv_a") * (size - band) / (0.02 - band);
    else if (size < 0.03) current = p("boost_20mv_a") + (p("boost_30mv_a") - p("boost_20mv_a")) * (size - 0.02) / 0.01;
    else if (size < 0.05) current = p("boost_30mv_a") + (p("boost_50mv_a") - p("boost_30mv_a")) * (size - 0.03) / 0.02;
    else if (size < 0.1) current = p("boost_50mv_a") + (p("boost_100mv_a") - p("boost_50mv_a")) * (size - 0.05) / 0.05;
    else current = p("boost_100mv_a");
    return current;
  endfunction

  // state
  typedef enum {SLEEP, CLAMPED, PRECHARGE, SETTLE, REGULATE} mode_t;
  mode_t mode;
  real error;            // vout less its dc value
  real seen;             // fb's error in volts at vout as the amplifier answers it, past the second pole
  real excess;           // fb above ratio times vout, volts at fb
  real pending;          // part of a load step that vout has yet to take
  real output_rate;      // 1 / the follower's output time constant
  real load_seen;        // iload at the last update
  real ramp_start_v;     // vout where the pre-charge starts
  real wake_start;       // en rising, s
  longint since;         // time of the last update, fs
  longint due;           // time of the next recovery step, fs, negative when none is due
  bit drained;           // cout is down to the sleep level
  bit boost_on;          // the booster takes part in the recovery
  bit beyond;            // the fb error is beyond the booster's band
  longint boost_start;   // time the booster answers, fs, its delay after the fb error last left the band

  // time in femtosecond ticks, exact at any simulated time
  function automatic real now_s();
    return $time * 1e-15;
  endfunction

  function automatic longint ticks(real seconds);
    longint count = longint'(seconds * 1e15);
    return count < 1 ? 1 : count;
  endfunction

  // the reference current after en, over its final value: the amplifier's gm and slew scale with it through a wake,
  // and it is back to its final value at the end of the 5 us bias run
  real ratio_time [0:6] = '{200e-9, 400e-9, 600e-9, 800e-9, 1e-6, 2e-6, 5e-6};

  function automatic real bias_ratio();
    int first = bias_first;
    real since_en, ratio_here, ratio_next;
    int k = 0;
    if (wake_start < 0) return 1.0;
    since_en = now_s() - wake_start;
    if (since_en >= ratio_time[6]) return 1.0;
    if (since_en <= ratio_time[0]) return value[first];
    while (since_en > ratio_time[k + 1]) k++;
    ratio_here = value[first + k];
    ratio_next = k + 1 < 6 ? value[first + k + 1] : 1.0;
    return ratio_here + (ratio_next - ratio_here) * (since_en - ratio_time[k]) / (ratio_time[k + 1] - ratio_time[k]);
  endfunction

  // vout slews at most at the amplifier's full output current into the capacitance at vg
  function automatic real slew_rate();
    return follower_gain * ea_max_a * bias_ratio() / vg_cap_f;
  endfunction

  function automatic bit boost_conducts();
    return boost_on && beyond && $time >= boost_start;
  endfunction

  // vout's falling speed: the amplifier's tanh-shaped output current at the error it has seen, plus the booster's
  // once its mirrors have answered; the follower cannot sink, so a high vout falls no faster than the load and the
  // divider discharge cout
  function automatic real fall_speed(real seen_error, real fb_error);
    real speed = slew_rate() * $tanh(loop_rate() * seen_error / slew_rate());
    real discharge = (iload + div_current_a) / cout_f;
    if (boost_conducts())
      speed = speed + (fb_error < 0 ? -1.0 : 1.0) * follower_gain * boost_current(fb_error) / vg_cap_f;
    return speed > discharge ? discharge : speed;
  endfunction

  // the recovery's equations: vout, the amplifier's view of fb through the second pole, fb's excess through the
  // feed-forward capacitors, and the part of a load step still on its way through the follower
  task automatic slopes(input real e, s, x, q, output real de, ds, dx, dq);
    de = -fall_speed(s, ratio * e + x) + output_rate * q;
    ds = pole_rate() * (e + x / ratio - s);
    dx = (share - ratio) * de - relax_rate * x;
    dq = -output_rate * q;
  endtask

  // runge-kutta steps of at most 0.4 of the fastest time constant
  function automatic real step_limit();
    real fastest = loop_rate();
    if (pole_rate() > fastest) fastest = pole_rate();
    if (relax_rate > fastest) fastest = relax_rate;
    if (pending != 0.0 && output_rate > fastest) fastest = output_rate;
    return 0.4 / fastest;
  endfunction

  task automatic integrate(real dt);
    real de1, ds1, dx1, dq1, de2, ds2, dx2, dq2, de3, ds3, dx3, dq3, de4, ds4, dx4, dq4;
    slopes(error, seen, excess, pending, de1, ds1, dx1, dq1);
    slopes(error + de1 * dt / 2, seen + ds1 * dt / 2, excess + dx1 * dt / 2, pending + dq1 * dt / 2,
           de2, ds2, dx2, dq2);
    slopes(error + de2 * dt / 2, seen + ds2 * dt / 2, excess + dx2 * dt / 2, pending + dq2 * dt / 2,
           de3, ds3, dx3, dq3);
    slopes(error + de3 * dt, seen + ds3 * dt, excess + dx3 * dt, pending + dq3 * dt, de4, ds4, dx4, dq4);
    error = error + (de1 + 2 * de2 + 2 * de3 + de4) * dt / 6;
    seen = seen + (ds1 + 2 * ds2 + 2 * ds3 + ds4) * dt / 6;
    excess = excess + (dx1 + 2 * dx2 + 2 * dx3 + dx4) * dt / 6;
    pending = pending + (dq1 + 2 * dq2 + 2 * dq3 + dq4) * dt / 6;
    if ((pending < 0 ? -pending : pending) < 1e-7) pending = 0.0;
  endtask

  // the booster's timer starts where the fb error leaves the band
  task automatic watch_band;
    real error_fb = ratio * error + excess;
    bit outside = (error_fb < 0 ? -error_fb : error_fb) > band_v;
    if (outside && !beyond) boost_start = $time + ticks(p("boost_delay_s"));
    beyond = outside;
  endtask

  // dc value and supply current at the present load and supply, worked out when either changes
  real dc_now, ground_now;

  task automatic update_dc;
    dc_now = vout_dc(iload, vin);
    ground_now = iload + ground_current(iload);
  endtask

  task automatic set_output;
    real de, ds, dx, dq;
    slopes(error, seen, excess, pending, de, ds, dx, dq);
    vout = dc_now + error;
    iin = ground_now + cout_f * de;
  endtask

  // recovery: advance the state to now in steps no longer than the limit
  task automatic advance;
    real left = ($time - since) * 1e-15;
    real dt;
    if (mode == REGULATE) left = 0.0;
    while (left > 0) begin
      dt = step_limit();
      if (dt > left) dt = left;
      integrate(dt);
      left = left - dt;
    end
    since = $time;
    watch_band();
  endtask

  function automatic bit settled();
    real band = 2e-4 * dc_now;
    real fb_error = error + excess / ratio;
    return pending == 0.0 && (error < 0 ? -error : error) < band && (seen < 0 ? -seen : seen) < band
           && (fb_error < 0 ? -fb_error : fb_error) < band;
  endfunction

  // the next step, or where the booster joins if that is sooner; a later call moves the due time, and only the
  // step due now runs, compared in whole ticks
  task automatic schedule_recovery;
    longint step;
    if (settled()) begin
      error = 0.0;
      seen = 0.0;
      excess = 0.0;
      due = -1;
      mode = REGULATE;
      set_output();
      return;
    end
    step = ticks(step_limit());
    if (boost_on && beyond && $time < boost_start && boost_start - $time < step) step = boost_start - $time;
    set_output();
    due = $time + step;
    fork
      begin
        #(step);
        if ($time == due) begin
          due = -1;
          advance();
          schedule_recovery();
        end
      end
    join_none
  endtask

  // wake: clamp release, pre-charge of vg that vout follows, then the loop from the pre-charge level
  function automatic real precharge_level(real load);
    real reference = 1e-3 + p("div_current_a");
    return p("precharge_vout_v")
           - p("follower_gain") * (pass_vgs(load + p("div_current_a")) - pass_vgs(reference));
  endfunction

  // fb's excess relaxes through the string while vout moves at a steady rate, and the amplifier's view of fb's error
  // follows through the second pole; the error moves at the ramp's rate and the excess's rate, taken as steady
  task automatic relax_excess(real rate, real dt);
    real decay = $exp(-relax_rate * dt);
    real held = excess;
    real error_rate, lag, error_fb;
    excess = excess * decay + (share - ratio) * rate / relax_rate * (1.0 - decay);
    error_rate = rate + (excess - held) / ratio / dt;
    lag = $exp(-pole_rate() * dt);
    error_fb = vout - dc_now + held / ratio;
    seen = error_fb + error_rate * dt - error_rate / pole_rate()
           + (seen - error_fb + error_rate / pole_rate()) * lag;
  endtask

  // named blocks, so that the opposite edge of en cancels a wake or a sleep under way by disable
  always @(posedge en) begin : waking
    real t_ramp, level, ramp_rate, settle_start;
    disable sleeping;
    take_code();
    mode = CLAMPED;
    pending = 0.0;
    due = -1;
    wake_start = now_s();
    ramp_start_v = vout;
    iin = ground_current(iload) + iload;

    // the open cut-off leaves fb at vout in sleep
    update_dc();
    excess = (1.0 - ratio) * vout;
    seen = vout - dc_now + excess / ratio;
    #(ticks(p("clamp_release_s")));
    relax_excess(0.0, p("clamp_release_s"));
    mode = PRECHARGE;

    // vg ramps at the pull-up's fixed current; eight events on the way
    t_ramp = p("precharge_time_s") - p("clamp_release_s");
    for (int k = 1; k <= 8; k++) begin
      level = precharge_level(iload);
      ramp_rate = (level - ramp_start_v) / t_ramp;
      vout = ramp_start_v + (level - ramp_start_v) * (k - 1) / 8.0;
      iin = iload + ground_current(iload) + p("cout_f") * ramp_rate + p("vg_cap_f") * p("precharge_vg_v") / t_ramp;
      update_dc();
      #(ticks(t_ramp / 8.0));
      relax_excess(ramp_rate, t_ramp / 8.0);
    end

    // the loop answers once the pre-charge has ended and the bias has started
    level = precharge_level(iload);
    vout = level;
    iin = iload + ground_current(iload);
    settle_start = p("bias_start_s") > p("precharge_time_s") ? p("bias_start_s") : p("precharge_time_s");
    if (settle_start > p("precharge_time_s")) begin
      #(ticks(settle_start - p("precharge_time_s")));
      relax_excess(0.0, settle_start - p("precharge_time_s"));
    end

    // the booster stays out of the wake: the divider's feed-forward capacitor lifts fb after the fast
    // pre-charge ramp, so fb sits near the band's edge while vout is still tens of mv low
    mode = SETTLE;
    boost_on = 0;
    beyond = 0;
    update_dc();
    error = level - dc_now;
    since = $time;
    load_seen = iload;
    schedule_recovery();
  end

  always @(negedge en) begin : sleeping
    real level;
    disable waking;
    mode = SLEEP;
    drained = 0;
    pending = 0.0;
    due = -1;
    iin = p("sleep_current_a");

    // the load empties cout with vg clamped, down to where the array's own conduction carries it
    level = sleep_level(iload);
    if (iload > 0 && vout > level) #(ticks(p("cout_f") * (vout - level) / iload));
    drained = 1;
    vout = sleep_level(iload);
  end

  initial begin
    read_parameters();
    mode = SLEEP;
    drained = 1;
    vout = sleep_level(iload);
    iin = p("sleep_current_a");
    boost_on = 0;
    due = -1;
    pending = 0.0;
    output_rate = 1.0;
    beyond = 0;
    boost_start = 0;
    error = 0.0;
    seen = 0.0;
    excess = 0.0;
    since = 0;
    load_seen = 0.0;
    wake_start = -1.0;
    ratio = ratio_table[0][16];
    share = p("div_share_range0");
    relax_rate = 1.0 / p("div_time_range0_s");
  end

  // a load step in regulation: the follower's vgs step, and the share that cgs pulls vg with it, reach vout at the
  // follower's output time constant while the loop and the booster recover; changes below 1 na are below the
  // table's resolution and only move the dc value
  always @(iload or vin) begin : load_change
    real step_v, cgs_share, shift;
    if (mode == REGULATE || mode == SETTLE) begin
      advance();
      update_dc();
      if ((iload - load_seen > 1e-9) || (load_seen - iload > 1e-9)) begin
        shift = vout_dc(load_seen, vin) - dc_now;
        error = error + shift;
        seen = seen + shift;
        if (mode == REGULATE || boost_on) begin
          cgs_share = p("follower_gain") * p("pass_cgs_f") / p("vg_cap_f");
          step_v = -p("follower_gain") * (pass_vgs(iload + p("div_current_a"))
                   - pass_vgs(load_seen + p("div_current_a"))) * (1.0 + cgs_share);
          pending = pending + step_v;
          output_rate = 1.0 / output_time(iload + p("div_current_a"));
          boost_on = 1;
          mode = SETTLE;
          load_seen = iload;
          schedule_recovery();
        end
        load_seen = iload;
      end else if (mode == REGULATE) begin
        set_output();
      end
    end else if (mode == SLEEP) begin
      iin = p("sleep_current_a");
      if (drained && (vout - sleep_level(iload) > 1e-6 || sleep_level(iload) - vout > 1e-6)) vout = sleep_level(iload);
    end
  end

endmodule
