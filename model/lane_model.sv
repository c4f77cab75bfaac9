// Real-number model of the receive lane around rx_logic
//
// The clock input is ck2. At every rising edge we take four clk periods of samples from a linear pulse model
// of channel and CTLE, at instants set by the measured PI tables, the clock offset, the random walk and
// jitter, and launch them to rx_logic as the demultiplexers do. The code and threshold that rx_logic puts
// out at each ck2 edge set the samples after the interpolator's own latency.

/* verilator lint_off WIDTH */

module lane_model (
  input logic clk
);

  import "DPI-C" function int  param_count(input string name);
  import "DPI-C" function real param_value(input string name, input int index);
  import "DPI-C" function void model_fail(input string message);
  import "DPI-C" function void model_exit(input int code);

  localparam int MAX_PULSE     = 16384;
  localparam int RING          = 4096;
  localparam int LOCK_RUN      = 256;
  localparam int LOCK_LIMIT    = 16384;
  localparam int IDLE_WORDS    = 1000;   // 1 us at 1 GHz
  localparam int TRACK_WORDS   = 768;    // between wakes, past the 512-word lock gear
  localparam int WAKE_WATCH    = 256;
  localparam int RESET_FROM    = 1;      // rising ck2 edges: rst_n low from here
  localparam int RESET_UNTIL   = 5;      // and high again here
  localparam int START_LIMIT   = 4096;   // words from reset to the estimator's start
  localparam int HISTORY       = 64;     // clk periods of bus and sample history, enough for the checks at 16 periods of latency
  localparam int PORT_QUEUE    = 128;
  localparam int PHASE_WORDS   = 256;    // words averaged for the phase before and after a step
  localparam int RELOCK_RUN    = 64;
  localparam int SJ_LOCK_LIMIT = 65536;  // twice the slowest lock seen at tt
  localparam real PI           = 3.14159265358979;

  // parameters from the file
  real ui, pulse_step, thr_lsb, thr_zero;
  real offset_even, offset_odd, offset_err, noise, jitter, slope_factor, main_slope;
  real pulse [MAX_PULSE];
  int  pulse_length;
  real even_table [64], odd_table [64];   // as given, folded into one period
  real even_phase [64], odd_phase [64];   // unwrapped over the codes
  real code_phase_table [64];

  // derived
  real period, code_ps, peak_ps, lock_ps;
  real main_cursor;
  int  span_bits;

  // options
  string mode, trace_path;
  int    seed, trace_file, bits_wanted, wakes;
  real   freq_offset, start_ui;
  bit    walk_on, verbose, loop_cut;
  int    code_latency, walk_setting, depth_setting;
  real   input_gain;

  // sinusoidal jitter
  real   sj_uipp, sj_mhz;
  bit    sj_on;
  real   sj_origin, sj_angle;

  // logic bench hooks
  int    scenario_words, step_after, idle_words, idle_after;
  real   step_ui;

  // Random numbers, xorshift64* with Box-Muller
  longint unsigned rng_state;
  bit  spare_ready;
  real spare;

  function automatic real uniform();
    rng_state ^= rng_state >> 12;
    rng_state ^= rng_state << 25;
    rng_state ^= rng_state >> 27;
    return (real'((rng_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // Sent bits
  bit [30:0] prbs_state;
  bit        prbs_long;
  bit        ring [RING];
  int        bits_made;

  function automatic bit prbs_next();
    bit value;
    if (prbs_long) begin
      value = prbs_state[30] ^ prbs_state[27];
      prbs_state = {prbs_state[29:0], value};
    end else begin
      value = prbs_state[6] ^ prbs_state[5];
      prbs_state[6:0] = {prbs_state[5:0], value};
    end
    return value;
  endfunction

  function automatic real pulse_at(real t);
    real x;
    int  index;
    x = t / pulse_step;
    if (x < 0.0) return 0.0;
    index = $rtoi(x);
    if (index >= pulse_length - 1) return 0.0;
    return pulse[index] + (x - real'(index)) * (pulse[index+1] - pulse[index]);
  endfunction

  // slicer input at absolute time t, bit j launched at j*ui
  function automatic real signal_at(real t);
    int  last, first;
    real sum;
    last  = $rtoi($floor(t / ui));
    first = last - span_bits;
    if (first < 0) first = 0;
    while (bits_made <= last) begin
      ring[bits_made % RING] = prbs_next();
      bits_made++;
    end
    sum = 0.0;
    for (int j = first; j <= last; j++)
      sum += (ring[j % RING] ? 1.0 : -1.0) * pulse_at(t - real'(j) * ui);
    return sum;
  endfunction

  function automatic real wrap(real value, real range);
    return value - range * $floor(value / range + 0.5);
  endfunction

  function automatic real fp_value(logic [15:0] value);
    if (value[9:0] == 0) return 0.0;
    return real'(value[9:0]) * (2.0 ** (real'(value[15:10]) - 41.0));
  endfunction

  function automatic int code_of(real instant);
    int  best;
    real distance, smallest;
    best = 0;
    smallest = 1.0e9;
    for (int c = 0; c < 64; c++) begin
      distance = wrap(even_table[c] - instant, period);
      if (distance < 0) distance = -distance;
      if (distance < smallest) begin
        smallest = distance;
        best = c;
      end
    end
    return best;
  endfunction

  // Horizontal eye opening at zero volts of the noiseless PRBS7 waveform
  real eye_width_ps, eye_centre_ps;

  task automatic measure_eye();
    localparam real STEP = 0.25;
    bit  pattern [127];
    bit  crossed [];
    int  slots, run, best_run, best_end, start_bin;
    real t, previous, value, centre;

    prbs_long = 0;
    prbs_state = 31'h7f;
    for (int j = 0; j < 127; j++) pattern[j] = prbs_next();

    slots = $rtoi(ui / STEP + 0.5);
    crossed = new[slots];
    previous = 0.0;
    for (int step = 0; step <= 127 * slots; step++) begin
      t = real'(step) * STEP;
      value = 0.0;
      for (int m = -span_bits - 1; m <= span_bits + 1; m++) begin
        int j;
        j = $rtoi($floor(t / ui)) - m;
        value += (pattern[((j % 127) + 127) % 127] ? 1.0 : -1.0) * pulse_at(t - real'(j) * ui);
      end
      if (step > 0 && ((value > 0.0) != (previous > 0.0) || value == 0.0))
        crossed[(step - 1) % slots] = 1;
      previous = value;
    end

    // longest run of slots without a crossing, around the circle
    best_run = 0;
    best_end = 0;
    start_bin = 0;
    for (int b = 0; b < slots; b++)
      if (crossed[b]) start_bin = b;
    run = 0;
    for (int k = 1; k <= slots; k++) begin
      int b;
      b = (start_bin + k) % slots;
      if (crossed[b]) run = 0;
      else begin
        run++;
        if (run > best_run) begin
          best_run = run;
          best_end = b;
        end
      end
    end

    eye_width_ps = real'(best_run) * STEP;
    centre = (real'(best_end) + 1.0) * STEP - eye_width_ps / 2.0;
    // refer the centre to the launch of the bit whose pulse peak is nearest
    centre = peak_ps + wrap(centre - peak_ps, ui);
    eye_centre_ps = centre - period * $floor(centre / period);
  endtask

  // Clock of the lane: offset, random walk and the samples of one clk period
  longint sample_index;
  real    origin, walk_phase, walk_slope;
  real    walk_a, walk_b, walk_c;
  real    period_error;   // codes, even sample of the last period taken

  function automatic void setup_walk();
    real k11, k12, k22;
    // Cholesky factor of K_v(2 UI), sigma_R = sigma_S = 1e-5
    k11 = 1e-10 * 2.0 + 1e-10 * 8.0 / 3.0;
    k12 = 1e-10 * 2.0;
    k22 = 1e-10 * 2.0;
    walk_a = $sqrt(k11);
    walk_b = k12 / walk_a;
    walk_c = $sqrt(k22 - walk_b * walk_b);
    walk_phase = 0.0;
    walk_slope = 0.0;
  endfunction

  function automatic void walk_step();
    real first, second;
    if (!walk_on) return;
    first  = gauss();
    second = gauss();
    walk_phase += 2.0 * walk_slope + walk_a * first;
    walk_slope += walk_b * first + walk_c * second;
  endfunction

  function automatic real clock_base();
    return origin + real'(sample_index) * period * (1.0 - freq_offset) + walk_phase * ui;
  endfunction

  function automatic real sj_shift(real instant);
    sj_angle = 2.0 * PI * sj_mhz * 1.0e-6 * (instant - sj_origin);
    return 0.5 * sj_uipp * ui * $sin(sj_angle);
  endfunction

  function automatic real unwrapped_phase(bit odd, int code);
    int turns;
    turns = (code >= 0) ? code / 64 : -((63 - code) / 64);
    return (odd ? odd_phase[code - 64 * turns] : even_phase[code - 64 * turns]) + period * real'(turns);
  endfunction

  function automatic real sampling_error(real instant);
    return wrap(instant - real'($rtoi($floor(instant / ui))) * ui - lock_ps, ui);
  endfunction

  // even, error and odd decisions of one clk period; while idle the slicers stop and only the clock moves
  function automatic void take_period(input int code, input real threshold, input bit idle,
                                      output bit even, output bit error, output bit odd);
    real base, instant, value;
    walk_step();
    base = clock_base();
    if (sj_on) base += sj_shift(base);
    instant = base + unwrapped_phase(0, code);
    period_error = sampling_error(instant) / code_ps;
    if (sj_on) follow_slips(period_error);
    even = 0;
    error = 0;
    odd = 0;
    if (!idle) begin
      instant += jitter * ui * gauss();
      value = input_gain * signal_at(instant);
      even  = (value + offset_even + noise * gauss()) > 0.0;
      error = (value - threshold + offset_err + noise * gauss()) > 0.0;

      instant = base + unwrapped_phase(1, code) + jitter * ui * gauss();
      value = input_gain * signal_at(instant);
      odd = (value + offset_odd + noise * gauss()) > 0.0;
    end
    sample_index++;
  endfunction

  // move the lane's clock so that the next period's even sample lands error_ui off the lock point
  function automatic void set_phase_error(input int code, input real error_ui);
    real instant;
    instant = clock_base() + unwrapped_phase(0, code);
    origin += error_ui * ui - sampling_error(instant);
  endfunction

  // Load and check parameters
  initial begin
    real step, previous_phase;

    ui           = param_value("ui_ps", 0);
    pulse_step   = param_value("pulse_step_ps", 0);
    thr_lsb      = param_value("thr_lsb_v", 0);
    thr_zero     = param_value("thr_zero_v", 0);
    offset_even  = param_value("offset_even_v", 0);
    offset_odd   = param_value("offset_odd_v", 0);
    offset_err   = param_value("offset_err_v", 0);
    noise        = param_value("noise_v", 0);
    jitter       = param_value("jitter_ui_rms", 0);
    slope_factor = param_value("slope_factor", 0);
    main_slope   = param_value("main_slope", 0);
    period       = 2.0 * ui;
    code_ps      = period / 64.0;

    pulse_length = param_count("pulse");
    if (pulse_length > MAX_PULSE) model_fail("pulse is too long");
    for (int k = 0; k < pulse_length; k++) pulse[k] = param_value("pulse", k);
    span_bits = $rtoi(real'(pulse_length) * pulse_step / ui) + 2;
    if (span_bits > RING / 2) model_fail("pulse is too long for the bit history");

    peak_ps = 0.0;
    main_cursor = pulse[0];
    for (int k = 1; k < pulse_length; k++)
      if (pulse[k] > main_cursor) begin
        main_cursor = pulse[k];
        peak_ps = real'(k) * pulse_step;
      end
    if (main_cursor <= 0.0) model_fail("pulse has no positive peak");
    if (slope_factor >= 4.0) model_fail("slope_factor must be below 4");
    if (main_slope <= -8.0 || main_slope >= 8.0) model_fail("main_slope must lie within +-8 steps a code");

    // PI tables, unwrapped; the phase must rise with the code
    for (int c = 0; c < 64; c++) begin
      even_table[c] = param_value("even_sample_ps", c);
      odd_table[c]  = param_value("odd_sample_ps", c);
      code_phase_table[c] = param_value("code_phase", c);
      if (code_phase_table[c] < 0.0 || code_phase_table[c] >= 64.0)
        model_fail("code_phase entries must lie in 0 to 64 codes");
    end
    even_phase[0] = even_table[0];
    odd_phase[0]  = even_table[0] + (odd_table[0] - even_table[0]) - period * $floor((odd_table[0] - even_table[0]) / period);
    for (int c = 1; c < 64; c++) begin
      even_phase[c] = even_phase[c-1] + wrap(even_table[c] - even_table[c-1], period);
      odd_phase[c]  = odd_phase[c-1] + wrap(odd_table[c] - odd_table[c-1], period);
    end
    step = (even_phase[63] - even_phase[0]) / 63.0;
    if (step < 0.3 * code_ps || step > 1.7 * code_ps)
      model_fail("even_sample_ps does not rise by about one code step a code");
    step = (odd_phase[63] - odd_phase[0]) / 63.0;
    if (step < 0.3 * code_ps || step > 1.7 * code_ps)
      model_fail("odd_sample_ps does not rise by about one code step a code");

    // lock point where the first pre- and post-cursor are equal
    lock_ps = peak_ps;
    previous_phase = 1.0e9;
    for (real x = peak_ps - ui / 2.0; x <= peak_ps + ui / 2.0; x += 0.01) begin
      real difference;
      difference = pulse_at(x + ui) - pulse_at(x - ui);
      if (difference < 0) difference = -difference;
      if (difference < previous_phase) begin
        previous_phase = difference;
        lock_ps = x;
      end
    end

    // options
    if (!$value$plusargs("mode=%s", mode)) mode = "code";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";
    if (!$value$plusargs("bits=%d", bits_wanted)) bits_wanted = 1000000;
    if (!$value$plusargs("wakes=%d", wakes)) wakes = 32;
    if (!$value$plusargs("freq_offset=%f", freq_offset)) freq_offset = 0.004;
    if (!$value$plusargs("start_ui=%f", start_ui)) start_ui = 0.5;
    verbose = $test$plusargs("verbose");
    loop_cut = $test$plusargs("cut_loop");
    if (!$value$plusargs("code_latency=%d", code_latency)) code_latency = 7;
    if (!$value$plusargs("input_gain=%f", input_gain)) input_gain = 1.0;
    if ($value$plusargs("offset_even_mv=%f", offset_even)) offset_even *= 1e-3;
    if ($value$plusargs("offset_odd_mv=%f", offset_odd)) offset_odd *= 1e-3;
    if (!$value$plusargs("walk=%d", walk_setting)) walk_setting = 1;
    if (!$value$plusargs("filter_depth=%d", depth_setting)) depth_setting = -1;
    if (!$value$plusargs("words=%d", scenario_words)) scenario_words = 8192;
    if (!$value$plusargs("step_ui=%f", step_ui)) step_ui = 0.0;
    if (!$value$plusargs("step_after=%d", step_after)) step_after = 1024;
    if (!$value$plusargs("idle_words=%d", idle_words)) idle_words = 0;
    if (!$value$plusargs("idle_after=%d", idle_after)) idle_after = 1024;
    if (!$value$plusargs("sj_uipp=%f", sj_uipp)) sj_uipp = -1.0;
    if (!$value$plusargs("sj_mhz=%f", sj_mhz)) sj_mhz = -1.0;
    if (wakes < 1) model_fail("wakes must be 1 or more");
    if (code_latency < 0 || code_latency > 16) model_fail("code_latency must lie in 0 to 16 clk periods");
    if (depth_setting < -1 || depth_setting > 2) model_fail("filter_depth must lie in 0 to 2");
    if (input_gain < 0.0) model_fail("input_gain must not be negative");
    if (scenario_words < 1 || step_after < PHASE_WORDS || idle_after < 1 || idle_words < 0)
      model_fail("scenario word counts out of range");

    rng_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    for (int k = 0; k < 8; k++) void'(uniform());
    spare_ready = 0;

    trace_file = 0;
    if (trace_path != "") begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) model_fail("cannot write the trace file");
      $fwrite(trace_file, "# word phase_error_codes code p11_codes2 thr_code locked errors slope p12 p22 true_slope\n");
    end

    if (mode == "eye") begin
      measure_eye();
      $display("eye_width_ui = %0.4f", eye_width_ps / ui);
      $display("eye_centre_ps = %0.3f", eye_centre_ps);
      $display("eye_centre_code = %0d", code_of(eye_centre_ps));
      $finish(0);
    end else if (mode == "code") begin
      freq_offset = 0.0;
      walk_on = 0;
    end else if (mode == "track" || mode == "wake" || mode == "scenario") begin
      walk_on = walk_setting != 0;
    end else if (mode == "sj") begin
      walk_on = walk_setting != 0;
      if (sj_uipp < 0.0 || sj_uipp > 64.0) model_fail("sj mode needs +sj_uipp within 0 to 64 UIpp");
      if (sj_mhz <= 0.0 || sj_mhz > 1000.0) model_fail("sj mode needs +sj_mhz within 0 to 1000 MHz");
    end else begin
      model_fail({"unknown mode ", mode});
    end
    setup_run();
  end

  // Logic under test
  logic        rst_n = 1'b1;
  logic        idle_req = 1'b0;
  logic [3:0]  ev = '0, od = '0, er = '0;
  logic        reg_write = 1'b0;
  logic [7:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;

  logic [1:0]  pi_q;
  logic [15:0] pi_w, word_out, reg_rdata;
  logic [5:0]  thr_code;
  logic        word_clk, rx_locked, flag_no_transitions, flag_level_rail, flag_no_lock;

  rx_logic logic_under_test (
    .ck2                 (clk),
    .rst_n               (rst_n),
    .ev                  (ev),
    .od                  (od),
    .er                  (er),
    .idle_req            (idle_req),
    .pi_q                (pi_q),
    .pi_w                (pi_w),
    .thr_code            (thr_code),
    .word_clk            (word_clk),
    .word                (word_out),
    .locked              (rx_locked),
    .flag_no_transitions (flag_no_transitions),
    .flag_level_rail     (flag_level_rail),
    .flag_no_lock        (flag_no_lock),
    .reg_write           (reg_write),
    .reg_addr            (reg_addr),
    .reg_wdata           (reg_wdata),
    .reg_rdata           (reg_rdata)
  );

  // register map
  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] CODES        = 8'h01;
  localparam logic [7:0] SIGMA_E      = 8'h02;
  localparam logic [7:0] SLOPE_FACTOR = 8'h03;
  localparam logic [7:0] STATUS       = 8'h04;
  localparam logic [7:0] FLAGS        = 8'h05;
  localparam logic [7:0] LEVELS       = 8'h06;
  localparam logic [7:0] PRBS_ERRORS  = 8'h08;
  localparam logic [7:0] CODE         = 8'h09;
  localparam logic [7:0] MAIN_SLOPE   = 8'h0e;
  localparam logic [7:0] FILTER_DEPTH = 8'h0f;
  localparam logic [7:0] PHASE_TABLE  = 8'h40;
  localparam logic [15:0] CHECK_PRBS31 = 16'h0008;
  localparam logic [15:0] FORCE_CODE   = 16'h0002;

  // Register port, one access a rising ck2 edge
  // regs answers a read at the rising edge after its address, so we take the data at the one after that.
  logic [7:0]  port_address [PORT_QUEUE];
  logic [15:0] port_data [PORT_QUEUE];
  bit          port_is_read [PORT_QUEUE];
  int          port_head, port_tail;
  logic [7:0]  read_address [2];
  bit          read_waiting [2];
  logic [15:0] read_back [256];

  function automatic void port_write(input logic [7:0] address, input logic [15:0] data);
    if (port_tail - port_head >= PORT_QUEUE) model_fail("register port queue is full");
    port_address[port_tail % PORT_QUEUE] = address;
    port_data[port_tail % PORT_QUEUE] = data;
    port_is_read[port_tail % PORT_QUEUE] = 0;
    port_tail++;
  endfunction

  function automatic void port_read(input logic [7:0] address);
    port_write(address, '0);
    port_is_read[(port_tail - 1) % PORT_QUEUE] = 1;
  endfunction

  function automatic bit port_busy();
    return port_tail != port_head || read_waiting[0] || read_waiting[1];
  endfunction

  task automatic serve_port();
    if (read_waiting[1]) read_back[read_address[1]] = reg_rdata;
    read_waiting[1] = read_waiting[0];
    read_address[1] = read_address[0];
    read_waiting[0] = 0;
    if (port_head != port_tail) begin
      reg_write <= !port_is_read[port_head % PORT_QUEUE];
      reg_addr  <= port_address[port_head % PORT_QUEUE];
      reg_wdata <= port_data[port_head % PORT_QUEUE];
      read_waiting[0] = port_is_read[port_head % PORT_QUEUE];
      read_address[0] = port_address[port_head % PORT_QUEUE];
      port_head++;
    end else begin
      reg_write <= 1'b0;
    end
  endtask

  // level of an informative sample at instant t for d[n-1] = earlier and d[n+1] = -earlier
  function automatic real level_at(real t, real earlier);
    return pulse_at(t) + earlier * pulse_at(t + ui) - earlier * pulse_at(t - ui);
  endfunction

  // registers the lane script loads after reset
  task automatic load_registers();
    int scaled;
    real residual, cursor, rise_slope, fall_slope;
    localparam real TRACKING_P11 = 2.0;

    // level slopes of (-1, +1, +1) and (+1, +1, -1) at the lock point, volts a code
    rise_slope = level_at(lock_ps + code_ps / 2.0, -1.0) - level_at(lock_ps - code_ps / 2.0, -1.0);
    fall_slope = level_at(lock_ps + code_ps / 2.0, 1.0) - level_at(lock_ps - code_ps / 2.0, 1.0);

    // sigma from noise, jitter and the cursors that the logic's level prediction leaves out (the post-cursors
    // past h7 and every pre-cursor past h-1), and from the phase's own uncertainty in tracking. A sample is
    // predicted at the estimated phase, which is off by P11 of about TRACKING_P11 codes^2, so the two
    // patterns' level slopes times that spread add to the noise that each sign is read against.
    residual = noise * noise + (jitter * main_cursor) ** 2;
    for (int m = 2; m < span_bits; m++) begin
      cursor = (m <= 7) ? 0.0 : pulse_at(lock_ps + real'(m) * ui);
      residual += cursor * cursor;
      cursor = pulse_at(lock_ps - real'(m) * ui);
      residual += cursor * cursor;
    end
    residual += TRACKING_P11 * (rise_slope ** 2 + fall_slope ** 2) / 2.0;
    residual = $sqrt(residual) / thr_lsb;
    if (residual < 0.25) residual = 0.25;
    if (residual > 15.0) residual = 15.0;
    sigma_e = 12'($rtoi(residual * 256.0));

    scaled = $rtoi(slope_factor * 256.0 + 0.5);
    // With the loop cut the force mode holds the bus at the start code, so the phase slips at the
    // frequency offset while the estimator still runs.
    port_write(CODES, {2'b00, 6'(first_code), 2'b00, 6'(first_code)});
    port_write(SIGMA_E, 16'(sigma_e));
    port_write(SLOPE_FACTOR, 16'((scaled < 1) ? 1 : scaled));
    port_write(MAIN_SLOPE, 16'($rtoi(main_slope * 256.0 + (main_slope < 0.0 ? -0.5 : 0.5))));
    if (depth_setting >= 0) port_write(FILTER_DEPTH, 16'(depth_setting));
    for (int c = 1; c < 64; c++) begin
      scaled = $rtoi(code_phase_table[c] * 64.0 + 0.5);
      port_write(PHASE_TABLE + 8'(c), 16'((scaled > 4095) ? 4095 : scaled));
    end
    port_write(CONTROL, loop_cut ? CHECK_PRBS31 | FORCE_CODE : CHECK_PRBS31);
  endtask

  // Code and threshold of every clk period
  // A code first sets the sample code_latency clk periods after the clk edge that toggles its ck2 edge.
  // The interpolator's step runs put that at 4 to 7 periods, with the plan's 160 to 330 ps from ck2 to the
  // bus, depending on the corner, the code and where in the clk period the bus changes. We take the latest,
  // 7, at every corner, because a later code is the harder case for the loop and a fixed latency can't
  // follow the spread. The threshold gets the same delay, although its path has no capture stage.
  int     period_code [HISTORY];
  int     period_level [HISTORY];
  int     bus_code, bus_last;
  longint edges;

  task automatic read_bus();
    int     raw, ones;
    longint first;
    ones = $countones(pi_w);
    if (pi_w != 16'((32'd1 << ones) - 1)) model_fail("pi_w is not a thermometer code");
    raw = 16 * int'(pi_q) + ones;
    bus_code += ((raw - bus_last + 32) & 63) - 32;
    bus_last = raw;

    // the values read at this edge were put out at the edge before
    first = 2 * (edges - 1) + longint'(code_latency);
    for (longint n = first; n <= first + 1; n++)
      if (n >= 0) begin
        period_code[n % HISTORY] = bus_code;
        period_level[n % HISTORY] = int'(thr_code);
      end
    edges++;
  endtask

  // Run state
  longint rises, next_period, word, locked_words;
  longint code_words_checked, code_mismatch_words, eye_words_checked, eye_mismatch_words;
  longint threshold_words_checked, threshold_mismatch_words, threshold_split_words;
  bit     even_bits [HISTORY], error_bits [HISTORY], odd_bits [HISTORY];
  bit     stopped, word_errors;
  int     word_code, periods_in_word;
  real    word_error;
  bit     started, locked;
  longint start_word, lock_word;
  int     in_lock_run, first_code;
  logic [11:0] sigma_e;

  // checker on the received stream, self-synchronising
  bit [30:0] received;
  longint    received_count, checked_bits, errors;
  bit        counting;

  // tracking error and code steps over the checked words
  longint tracked_words, outside_words;
  real    tracked_square, step_sum, step_square, slope_peak;
  int     last_word_code;

  // code mode
  longint settle_words;
  real    code_sum;

  // wake mode
  int  wake_number, wake_phase_left, worst_wake, worst_wake_number, last_error_word;
  int  wake_state;   // 0 tracking, 1 idle, 2 watching after wake
  real worst_wake_ui;

  // sj mode, phase error in codes unwrapped from the first jittered period
  real    sj_error, sj_last_error, sj_peak_error;
  real    sj_sine_sum, sj_cosine_sum;
  longint sj_slips, sj_periods;

  // A slip is counted each time the sampling phase passes half a UI from the lock point, because the
  // self-synchronising checker can pass a slipped bit without an error.
  function automatic void follow_slips(real error);
    real bit_codes;
    bit_codes = ui / code_ps;
    sj_error += wrap(error - sj_last_error, bit_codes);
    sj_last_error = error;
    if (sj_error > sj_peak_error) sj_peak_error = sj_error;
    if (-sj_error > sj_peak_error) sj_peak_error = -sj_error;
    sj_sine_sum += sj_error * $sin(sj_angle);
    sj_cosine_sum += sj_error * $cos(sj_angle);
    sj_periods++;
    if (sj_error > 0.5 * bit_codes) begin
      sj_slips++;
      sj_error -= bit_codes;
    end else if (sj_error < -0.5 * bit_codes) begin
      sj_slips++;
      sj_error += bit_codes;
    end
  endfunction

  // scenario mode
  longint rx_locked_word, no_transitions_word, level_rail_word, no_lock_word;
  longint step_word, relock_word, relock_run_start, last_step_error;
  longint idle_word, wake_word, wake_lock_word, last_wake_error;
  real    phase_ring [PHASE_WORDS];
  real    phase_before, step_error, error_before_step;
  int     h0_idle_start, h0_idle_end;
  real    slope_idle_start, slope_idle_end;
  real    p11_idle, p12_idle, p22_idle, p11_wake, p12_wake, p22_wake;
  bit     estimator_idle_seen, wake_covariance_taken, reading_out;
  bit     estimator_woke, wake_fold_taken;
  real    wake_prior11, wake_gain1;
  longint wake_info;
  longint errors_cleared_word;

  function automatic bit check_bit(bit value);
    bit expected, wrong;
    expected = prbs_long ? (received[30] ^ received[27]) : (received[6] ^ received[5]);
    wrong = 0;
    if (counting && received_count >= 31) begin
      checked_bits++;
      wrong = value != expected;
      if (wrong) errors++;
    end
    received = {received[29:0], value};
    received_count++;
    return wrong;
  endfunction

  function automatic real wake_error_ui(int number);
    return wrap(real'(number) / real'(wakes), 1.0);
  endfunction

  function automatic real slope_codes();
    return real'(logic_under_test.est_slope) / 1048576.0;
  endfunction

  task automatic setup_run();
    // PRBS31 from all ones has long runs for thousands of bits, so start from a mixed state
    prbs_long = 1;
    prbs_state = 31'($rtoi(uniform() * 2147483647.0)) | 31'd1;
    bits_made = 0;
    origin = real'(span_bits + 4) * ui;
    sample_index = 0;
    setup_walk();

    first_code = code_of(lock_ps + start_ui * ui);
    for (int k = 0; k < HISTORY; k++) begin
      period_code[k] = 0;
      period_level[k] = 32;
      even_bits[k] = 0;
      error_bits[k] = 0;
      odd_bits[k] = 0;
    end
    bus_code = 0;
    bus_last = 0;
    edges = 0;
    rises = 0;
    next_period = 0;
    word = 0;
    locked_words = 0;
    code_words_checked = 0;
    code_mismatch_words = 0;
    eye_words_checked = 0;
    eye_mismatch_words = 0;
    threshold_words_checked = 0;
    threshold_mismatch_words = 0;
    threshold_split_words = 0;
    port_head = 0;
    port_tail = 0;
    read_waiting[0] = 0;
    read_waiting[1] = 0;
    for (int k = 0; k < 256; k++) read_back[k] = '0;

    stopped = 0;
    word_errors = 0;
    periods_in_word = 0;
    started = 0;
    start_word = -1;
    received = '0;
    received_count = 0;
    checked_bits = 0;
    errors = 0;
    counting = 0;
    in_lock_run = 0;
    locked = 0;
    lock_word = -1;
    settle_words = 0;
    code_sum = 0.0;
    tracked_words = 0;
    outside_words = 0;
    tracked_square = 0.0;
    step_sum = 0.0;
    step_square = 0.0;
    slope_peak = 0.0;
    last_word_code = 0;
    wake_number = 0;
    wake_state = 0;
    wake_phase_left = TRACK_WORDS;
    worst_wake = -1;
    worst_wake_number = 0;
    worst_wake_ui = 0.0;
    sj_on = 0;
    sj_origin = 0.0;
    sj_error = 0.0;
    sj_last_error = 0.0;
    sj_peak_error = 0.0;
    sj_slips = 0;
    sj_periods = 0;
    sj_sine_sum = 0.0;
    sj_cosine_sum = 0.0;
    sj_angle = 0.0;

    rx_locked_word = -1;
    no_transitions_word = -1;
    level_rail_word = -1;
    no_lock_word = -1;
    step_word = -1;
    relock_word = -1;
    relock_run_start = -1;
    last_step_error = -1;
    idle_word = -1;
    wake_word = -1;
    wake_lock_word = -1;
    last_wake_error = -1;
    phase_before = 0.0;
    step_error = 0.0;
    error_before_step = 0.0;
    estimator_idle_seen = 0;
    wake_covariance_taken = 0;
    reading_out = 0;
    estimator_woke = 0;
    wake_fold_taken = 0;
    wake_prior11 = 0.0;
    wake_gain1 = 0.0;
    wake_info = 0;
    errors_cleared_word = -1;
    h0_idle_start = -1;
    h0_idle_end = -1;
    slope_idle_start = 0.0;
    slope_idle_end = 0.0;
    p11_idle = 0.0;
    p12_idle = 0.0;
    p22_idle = 0.0;
    p11_wake = 0.0;
    p12_wake = 0.0;
    p22_wake = 0.0;
  endtask

  // adapted cursors h2 to h7 in mV against the pulse's own at the lock point
  function automatic void print_cursors();
    for (int k = 2; k < 8; k++) begin
      $display("cursor_h%0d_mv = %0.4f", k, real'($signed(logic_under_test.cursor_taps[k-2])) / 4096.0
               * real'(sigma_e) / 256.0 * thr_lsb * 1.0e3);
      $display("pulse_h%0d_mv = %0.4f", k, pulse_at(lock_ps + real'(k) * ui) * 1.0e3);
    end
  endfunction

  function automatic void report_and_finish(int code);
    if (trace_file != 0) $fclose(trace_file);
    model_exit(code);
    $finish(0);
  endfunction

  task automatic wake_step(input bit errors_in_word);
    if (wake_state == 0) begin
      counting = 0;
      if (--wake_phase_left == 0) begin
        wake_state = 1;
        wake_phase_left = IDLE_WORDS;
      end
    end else if (wake_state == 1) begin
      wake_phase_left--;
    end else begin
      if (errors_in_word) last_error_word = WAKE_WATCH - wake_phase_left + 1;
      if (--wake_phase_left == 0) begin
        if (verbose)
          $display("wake %0d at %0.4f UI: last error in word %0d", wake_number, wake_error_ui(wake_number),
                   last_error_word);
        if (last_error_word > worst_wake) begin
          worst_wake = last_error_word;
          worst_wake_number = wake_number;
          worst_wake_ui = wake_error_ui(wake_number);
        end
        wake_number++;
        wake_state = 0;
        counting = 0;
        wake_phase_left = TRACK_WORDS;
        if (wake_number == wakes) begin
          $display("lock_words = %0d", locked ? lock_word - start_word : LOCK_LIMIT);
          $display("wake_error_words = %0d", worst_wake);
          $display("wakes = %0d", wakes);
          $display("worst_wake = %0d", worst_wake_number);
          $display("worst_wake_phase_ui = %0.4f", worst_wake_ui);
          $display("wake_bits = %0d", checked_bits);
          report_and_finish(0);
        end
      end
    end
  endtask

  // Scenario: the hooks of the logic bench, then the flags, levels and registers at the end
  function automatic void print_figure(input string name, input longint value);
    $display("%s = %0d", name, value);
  endfunction

  task automatic scenario_step();
    real phase_now;
    int  slot;

    if (rx_locked && rx_locked_word < 0) rx_locked_word = word;
    if (flag_no_transitions && no_transitions_word < 0) no_transitions_word = word;
    if (flag_level_rail && level_rail_word < 0) level_rail_word = word;
    if (flag_no_lock && no_lock_word < 0) no_lock_word = word;
    if (slope_codes() > slope_peak) slope_peak = slope_codes();
    if (-slope_codes() > slope_peak) slope_peak = -slope_codes();

    // the logic's own checker counts from 256 words after lock
    if (rx_locked_word >= 0 && errors_cleared_word < 0 && word == rx_locked_word + 256) begin
      port_write(PRBS_ERRORS, '0);
      errors_cleared_word = word;
    end

    // sampling phase of the word in measured codes, for the step
    phase_now = unwrapped_phase(0, word_code) / code_ps;
    slot = int'(word % PHASE_WORDS);

    // phase step: the data moves step_ui later, so the sampling phase has to follow by as much
    if (step_ui != 0.0 && step_word < 0 && rx_locked_word >= 0 && word == rx_locked_word + step_after) begin
      phase_before = 0.0;
      for (int k = 0; k < PHASE_WORDS; k++) phase_before += phase_ring[k];
      phase_before /= real'(PHASE_WORDS);
      origin -= step_ui * ui;
      step_word = word;
      error_before_step = word_error;
    end
    phase_ring[slot] = phase_now;

    if (step_word >= 0 && word > step_word) begin
      // the jump across the step, so the tracking error of that one word is not counted
      if (word == step_word + 1) step_error = word_error - error_before_step;
      if (word_errors) last_step_error = word - step_word;
      if (word_error < 3.2 && word_error > -3.2) begin
        if (relock_run_start < 0) relock_run_start = word;
        if (relock_word < 0 && word - relock_run_start + 1 >= RELOCK_RUN) relock_word = relock_run_start;
      end else begin
        relock_run_start = -1;
      end
    end

    // idle and wake: the slicers stop and idle_req is held for idle_words words
    if (idle_words > 0 && idle_word < 0 && rx_locked_word >= 0 && word == rx_locked_word + idle_after)
      idle_word = word;
    if (idle_word >= 0 && wake_word < 0 && word == idle_word + idle_words) begin
      wake_word = word + 1;
      received_count = 0;
    end
    if (wake_word >= 0 && word >= wake_word) begin
      if (word_errors) last_wake_error = word - wake_word + 1;
      if (rx_locked && wake_lock_word < 0) wake_lock_word = word;
    end

    // The estimator holds its state through idle, so we take it on the first and the last word of
    // the estimator's idle, and the covariance again on the first word after idle that differs.
    if (idle_word >= 0) begin
      if (logic_under_test.est_idle) begin
        if (!estimator_idle_seen) begin
          h0_idle_start = int'(logic_under_test.h0_code);
          slope_idle_start = slope_codes();
          p11_idle = fp_value(logic_under_test.p11);
          p12_idle = fp_value(logic_under_test.p12);
          p22_idle = fp_value(logic_under_test.p22);
        end
        estimator_idle_seen = 1;
        h0_idle_end = int'(logic_under_test.h0_code);
        slope_idle_end = slope_codes();
        p11_wake = fp_value(logic_under_test.p11);
        p12_wake = fp_value(logic_under_test.p12);
        p22_wake = fp_value(logic_under_test.p22);
      end else if (estimator_idle_seen && !wake_covariance_taken) begin
        if (fp_value(logic_under_test.p11) != p11_wake || fp_value(logic_under_test.p12) != p12_wake
            || fp_value(logic_under_test.p22) != p22_wake) begin
          p11_wake = fp_value(logic_under_test.p11);
          p12_wake = fp_value(logic_under_test.p12);
          p22_wake = fp_value(logic_under_test.p22);
          wake_covariance_taken = 1;
        end
      end
    end

    // end of the run: read the registers back, then print
    if (word == longint'(scenario_words)) begin
      port_read(STATUS);
      port_read(FLAGS);
      port_read(LEVELS);
      port_read(PRBS_ERRORS);
      port_read(CODE);
      reading_out = 1;
    end
  endtask

  task automatic finish_scenario();
    real phase_after;
    phase_after = 0.0;
    for (int k = 0; k < PHASE_WORDS; k++) phase_after += phase_ring[k];
    phase_after /= real'(PHASE_WORDS);

    print_figure("words", word);
    print_figure("start_word", start_word);
    print_figure("model_lock_word", lock_word);
    print_figure("locked_word", rx_locked_word);
    print_figure("flag_no_transitions_word", no_transitions_word);
    print_figure("flag_level_rail_word", level_rail_word);
    print_figure("flag_no_lock_word", no_lock_word);
    $display("slope_peak_codes = %0.3f", slope_peak);
    print_figure("code_words_checked", code_words_checked);
    print_figure("code_mismatch_words", code_mismatch_words);
    print_figure("eye_words_checked", eye_words_checked);
    print_figure("eye_mismatch_words", eye_mismatch_words);
    print_figure("threshold_words_checked", threshold_words_checked);
    print_figure("threshold_mismatch_words", threshold_mismatch_words);
    print_figure("threshold_split_words", threshold_split_words);
    if (step_word >= 0) begin
      print_figure("step_word", step_word);
      $display("step_codes = %0.3f", step_ui * ui / code_ps);
      $display("step_error_codes = %0.3f", step_error);
      print_figure("relock_words", relock_word < 0 ? -1 : relock_word - step_word);
      print_figure("step_error_words", last_step_error);
      $display("phase_moved_codes = %0.3f", phase_after - phase_before);
    end
    if (idle_word >= 0) begin
      print_figure("idle_word", idle_word);
      print_figure("wake_word", wake_word);
      print_figure("wake_error_words", last_wake_error);
      print_figure("wake_lock_words", wake_lock_word < 0 ? -1 : wake_lock_word - wake_word);
      print_figure("h0_idle_start", h0_idle_start);
      print_figure("h0_idle_end", h0_idle_end);
      $display("slope_idle_start = %0.4f", slope_idle_start);
      $display("slope_idle_end = %0.4f", slope_idle_end);
      $display("p11_idle = %0.6g", p11_idle);
      $display("p12_idle = %0.6g", p12_idle);
      $display("p22_idle = %0.6g", p22_idle);
      print_figure("wake_covariance_seen", wake_covariance_taken);
      $display("p11_wake = %0.6g", p11_wake);
      $display("p12_wake = %0.6g", p12_wake);
      $display("p22_wake = %0.6g", p22_wake);
      print_figure("wake_fold_seen", wake_fold_taken);
      $display("wake_prior11 = %0.6g", wake_prior11);
      $display("wake_gain1 = %0.6g", wake_gain1);
      print_figure("wake_info", wake_info);
    end
    print_cursors();
    print_figure("state", read_back[STATUS][2:0]);
    print_figure("prbs_locked", read_back[STATUS][5]);
    print_figure("flags", read_back[FLAGS][2:0]);
    print_figure("h0_code", read_back[LEVELS][5:0]);
    print_figure("thr_code", read_back[LEVELS][13:8]);
    print_figure("prbs_errors", errors_cleared_word < 0 ? -1 : longint'(read_back[PRBS_ERRORS]));
    print_figure("code", read_back[CODE][5:0]);
    report_and_finish(0);
  endtask

  // One model word: lock, trace and the mode's own steps, then the state of the next word
  task automatic word_step();
    if (logic_under_test.est_locked) locked_words++;

    if (started) begin
      if (word_error < 3.2 && word_error > -3.2) in_lock_run++;
      else in_lock_run = 0;
      if (!locked && in_lock_run >= LOCK_RUN) begin
        locked = 1;
        lock_word = word - LOCK_RUN + 1;
      end
    end else if (mode != "scenario" && word >= START_LIMIT) begin
      model_fail("the estimator did not start within 4096 words of reset");
    end

    if (trace_file != 0)
      $fwrite(trace_file, "%0d %0.4f %0d %0.6g %0d %0d %0d %0.4f %0.6g %0.6g %0.4f\n", word, word_error, word_code & 63,
              fp_value(logic_under_test.p11), thr_code, logic_under_test.est_locked, word_errors, slope_codes(),
              fp_value(logic_under_test.p12), fp_value(logic_under_test.p22),
              (walk_slope * 16.0 - freq_offset * 16.0) * 32.0);

    if (mode == "code") begin
      if (locked && word - start_word >= 1024) begin
        code_sum += real'(word_code);
        settle_words++;
      end
      if (settle_words == 1024) begin
        int code;
        code = $rtoi($floor(code_sum / real'(settle_words) + 0.5)) & 63;
        $display("code = %0d", code);
        $display("thr_code = %0d", thr_code);
        $display("h0_code = %0d", logic_under_test.h0_code);
        $display("post_code = %0d", logic_under_test.post_code);
        $display("pre_code = %0d", logic_under_test.pre_code);
        $display("lock_words = %0d", lock_word - start_word);
        $display("bring_up_words = %0d", start_word);
        $display("phase_ps = %0.3f", even_table[code]);
        $display("lock_point_ps = %0.3f", lock_ps - period * $floor(lock_ps / period));
        $display("gamma_rise_steps = %0.4f", real'($signed(logic_under_test.gamma_rise)) / 256.0);
        $display("gamma_fall_steps = %0.4f", real'($signed(logic_under_test.gamma_fall)) / 256.0);
        $display("sigma_e_steps = %0.3f", real'(sigma_e) / 256.0);
        report_and_finish(0);
      end else if (started && word - start_word >= LOCK_LIMIT && !locked) begin
        $display("lock_words = %0d", word - start_word);
        model_fail("no lock within 16384 words");
      end
    end

    // A seed that does not lock still checks its bits from the limit on, so its rows fail on figures.
    if (mode == "track") begin
      if ((locked || (started && word - start_word >= LOCK_LIMIT)) && !counting) counting = 1;
      if (counting) begin
        // word_code is unwrapped, so a step across code 63 to 0 counts as one code
        if (tracked_words > 0) begin
          step_sum += real'(word_code - last_word_code);
          step_square += real'(word_code - last_word_code) ** 2;
        end
        last_word_code = word_code;
        if (slope_codes() > slope_peak) slope_peak = slope_codes();
        if (-slope_codes() > slope_peak) slope_peak = -slope_codes();
        tracked_words++;
        tracked_square += word_error * word_error;
        if (word_error >= 3.2 || word_error <= -3.2) outside_words++;
      end
      if (counting && checked_bits >= longint'(bits_wanted)) begin
        $display("lock_words = %0d", locked ? lock_word - start_word : LOCK_LIMIT);
        $display("bring_up_words = %0d", start_word);
        $display("prbs31_errors = %0d", errors);
        $display("prbs31_bits = %0d", checked_bits);
        $display("thr_code = %0d", thr_code);
        $display("h0_code = %0d", logic_under_test.h0_code);
        $display("post_code = %0d", logic_under_test.post_code);
        $display("pre_code = %0d", logic_under_test.pre_code);
        $display("sigma_e_steps = %0.3f", real'(sigma_e) / 256.0);
        $display("estimator_locked_words = %0d", locked_words);
        $display("tracking_rms_codes = %0.3f", $sqrt(tracked_square / real'(tracked_words)));
        print_cursors();
        $display("words_outside_band = %0d", outside_words);
        $display("code_step_mean_codes = %0.3f", step_sum / real'(tracked_words - 1));
        $display("code_step_rms_codes = %0.3f", $sqrt(step_square / real'(tracked_words - 1)));
        $display("slope_peak_codes = %0.3f", slope_peak);
        $display("noise_mv = %0.3f", noise * 1.0e3);
        $display("jitter_ui_rms = %0.4f", jitter);
        report_and_finish(0);
      end
    end

    // Jitter starts at lock from zero phase, and every bit after that is checked.
    if (mode == "sj") begin
      if (locked && !counting) begin
        counting = 1;
        sj_on = 1;
        sj_origin = clock_base();
        sj_last_error = word_error;
        sj_error = word_error;
      end else if (!locked && started && word - start_word >= SJ_LOCK_LIMIT) begin
        $display("lock_words = %0d", word - start_word);
        model_fail("no lock within 65536 words");
      end

      if (counting && checked_bits >= longint'(bits_wanted)) begin
        $display("lock_words = %0d", lock_word - start_word);
        $display("sj_uipp = %0.4f", sj_uipp);
        $display("sj_mhz = %0.3f", sj_mhz);
        $display("sj_errors = %0d", errors);
        $display("sj_slips = %0d", sj_slips);
        $display("sj_bits = %0d", checked_bits);
        $display("sj_peak_error_ui = %0.4f", sj_peak_error * code_ps / ui);
        // the phase error's own component at the jitter frequency, over the jitter's amplitude
        if (sj_uipp > 0.0)
          $display("sj_error_gain = %0.4f", 2.0 / real'(sj_periods) * $sqrt(sj_sine_sum ** 2 + sj_cosine_sum ** 2)
                   * code_ps / (0.5 * sj_uipp * ui));
        $display("noise_mv = %0.3f", noise * 1.0e3);
        $display("jitter_ui_rms = %0.4f", jitter);
        report_and_finish(0);
      end
    end

    // Wake: lock once, then track, idle for 1 us and watch the words after each wake. Without lock the
    // wakes still run from the limit on, so the row fails on its figure.
    if (mode == "wake" && (locked || (started && word - start_word >= LOCK_LIMIT)))
      wake_step(word_errors);

    if (mode == "scenario") begin
      scenario_step();
      if (reading_out && !port_busy()) finish_scenario();
    end

    // next word
    if (!started && logic_under_test.est_start) begin
      // every seed starts its timing acquisition start_ui off the lock point
      set_phase_error(period_code[next_period % HISTORY], start_ui);
      started = 1;
      start_word = word + 1;
      counting = mode == "scenario";
    end
    if (mode == "wake" && wake_state == 1 && wake_phase_left == 0) begin
      // wake with the sampling phase set off the lock point by this wake's share of a UI
      set_phase_error(period_code[next_period % HISTORY], wake_error_ui(wake_number));
      wake_state = 2;
      wake_phase_left = WAKE_WATCH;
      last_error_word = 0;
      received_count = 0;
      counting = 1;
    end
    if (mode == "wake")
      stopped = wake_state == 1;
    else if (mode == "scenario")
      stopped = idle_word >= 0 && word >= idle_word && word < idle_word + longint'(idle_words);
    idle_req <= stopped;
  endtask

  // One rising ck2 edge: reset and registers, the samples up to two clk periods before the edge, and
  // the groups that the demultiplexers launch on it
  task automatic rising_edge();
    longint m, first;
    int     slot;
    bit     even, error, odd;
    logic [3:0] even_group, odd_group, error_group;

    m = rises;
    rises++;
    if (m == RESET_FROM) rst_n <= 1'b0;
    if (m == RESET_UNTIL) rst_n <= 1'b1;
    // rx_logic holds its registers in reset for two more ck2 edges
    if (m == RESET_UNTIL + 3) load_registers();
    serve_port();

    while (next_period <= 4 * m - 2) begin
      slot = int'(next_period % HISTORY);
      take_period(period_code[slot], thr_zero + thr_lsb * real'(period_level[slot]), stopped, even, error, odd);
      even_bits[slot] = even;
      error_bits[slot] = error;
      odd_bits[slot] = odd;
      if (periods_in_word == 0) begin
        word_error = period_error;
        word_code = period_code[slot];
      end
      periods_in_word++;
      if (!stopped) begin
        word_errors |= check_bit(even);
        word_errors |= check_bit(odd);
      end
      next_period++;
    end

    // ev[k] and er[k] are the even sample of period 4m-5+k, and od[k] the odd sample just before it
    first = 4 * m - 5;
    for (int k = 0; k < 4; k++) begin
      even_group[k]  = (first + k >= 0) && even_bits[(first + k) % HISTORY];
      error_group[k] = (first + k >= 0) && error_bits[(first + k) % HISTORY];
      odd_group[k]   = (first + k - 1 >= 0) && odd_bits[(first + k - 1) % HISTORY];
    end
    ev <= even_group;
    od <= odd_group;
    er <= error_group;

    // At a word clock edge map_est pairs the word read there, the groups launched two and three edges
    // before, with codes from the stepper's plans that must be those its even samples were taken at.
    if (!word_clk && m > RESET_UNTIL + 8) begin
      bit mismatch;
      mismatch = 0;
      for (int k = 0; k < 8; k++)
        if ((period_code[(4 * (m - 3) - 5 + k) % HISTORY] & 63) != int'(logic_under_test.estimator.codes_used[k / 2]))
          mismatch = 1;
      code_words_checked++;
      if (mismatch) code_mismatch_words++;

      // and with the threshold that each of its error samples was taken at
      mismatch = 0;
      for (int k = 0; k < 8; k++)
        if (period_level[(4 * (m - 3) - 5 + k) % HISTORY] != int'(logic_under_test.estimator.thresholds_used[k / 4]))
          mismatch = 1;
      threshold_words_checked++;
      if (mismatch) threshold_mismatch_words++;
      if (period_level[(4 * (m - 3) - 5) % HISTORY] != period_level[(4 * (m - 3) - 1) % HISTORY])
        threshold_split_words++;

      // the first word that the estimator folds in after its wake word, with the prior and gain it used
      if (idle_word >= 0 && !wake_fold_taken) begin
        if (logic_under_test.estimator.waking) begin
          estimator_woke = 1;
        end else if (estimator_woke && logic_under_test.estimator.folding) begin
          wake_prior11 = fp_value(logic_under_test.estimator.prior11);
          wake_gain1 = fp_value(logic_under_test.estimator.gain1);
          wake_info = longint'(logic_under_test.estimator.info);
          wake_fold_taken = 1;
        end
      end

      // An eye word's error samples were all taken at half the target level. The level may step by one code
      // during the window while the target level adapts, so half of it may differ by one from the sample's.
      if (logic_under_test.eye_word) begin
        mismatch = 0;
        for (int k = 0; k < 8; k++)
          if (period_level[(4 * (m - 1) - 13 + k) % HISTORY] > int'(logic_under_test.h0_code >> 1) + 1
              || period_level[(4 * (m - 1) - 13 + k) % HISTORY] < int'(logic_under_test.h0_code >> 1) - 1)
            mismatch = 1;
        eye_words_checked++;
        if (mismatch) eye_mismatch_words++;
      end
    end

    if (m % 2 == 1) begin
      if (m > RESET_UNTIL) begin
        word_step();
        word++;
      end
      word_errors = 0;
      periods_in_word = 0;
    end
  endtask

  always @(posedge clk or negedge clk) begin
    read_bus();
    if (clk) rising_edge();
  end

endmodule
