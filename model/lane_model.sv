// Real-number model of the receive lane around the timing and level logic
//
// One clock cycle is one 16-bit word. Every cycle we take the word's samples from a linear pulse model
// of channel and CTLE at instants set by the measured PI tables, the clock offset, the random walk and
// jitter, and hand the decisions to the logic, which returns the phase for the word PREDICT_WORDS later.
// The lane side lives in its own functions so that the logic side can be exchanged as one block.

module lane_model (
  input logic clk
);

  import "DPI-C" function int  param_count(input string name);
  import "DPI-C" function real param_value(input string name, input int index);
  import "DPI-C" function void model_fail(input string message);
  import "DPI-C" function void model_exit(input int code);

  localparam int PREDICT_WORDS = 3;
  localparam int MAX_PULSE     = 16384;
  localparam int RING          = 4096;
  localparam int MAX_STEP      = 6;
  localparam int LOCK_RUN      = 256;
  localparam int LOCK_LIMIT    = 16384;
  localparam int WINDOW_EVERY  = 32;
  localparam int IDLE_WORDS    = 1000;   // 1 us at 1 GHz
  localparam int TRACK_WORDS   = 768;    // between wakes, past the 512-word lock gear
  localparam int WAKE_WATCH    = 256;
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

  // Clock of the lane: offset, random walk and the sample instants of one word
  longint sample_index;
  real    origin, walk_phase, walk_slope;
  real    walk_a, walk_b, walk_c;
  real    phase_error;   // codes, first even sample of the last word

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

  function automatic real unwrapped_phase(bit odd, int code);
    int turns;
    turns = (code >= 0) ? code / 64 : -((63 - code) / 64);
    return (odd ? odd_phase[code - 64 * turns] : even_phase[code - 64 * turns]) + period * real'(turns);
  endfunction

  function automatic real sampling_error(real instant);
    return wrap(instant - real'($rtoi($floor(instant / ui))) * ui - lock_ps, ui);
  endfunction

  // samples of one word at the four quarter codes; an idle word only moves the clock
  function automatic void take_word(input int unwrapped [4], input bit idle, input real threshold,
                                    output logic [15:0] dec, output logic [7:0] err);
    real base, instant, value;
    int  code;
    dec = '0;
    err = '0;
    for (int i = 0; i < 8; i++) begin
      code = unwrapped[i/2];
      walk_step();
      base = clock_base();
      instant = base + unwrapped_phase(0, code);
      if (i == 0)
        phase_error = sampling_error(instant) / code_ps;
      if (!idle) begin
        instant += jitter * ui * gauss();
        value = signal_at(instant);
        dec[2*i] = (value + offset_even + noise * gauss()) > 0.0;
        err[i]   = (value - threshold + offset_err + noise * gauss()) > 0.0;

        instant = base + unwrapped_phase(1, code) + jitter * ui * gauss();
        value = signal_at(instant);
        dec[2*i+1] = (value + offset_odd + noise * gauss()) > 0.0;
      end
      sample_index++;
    end
  endfunction

  // move the lane's clock so that the next word's first even sample lands error_ui off the lock point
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
    if (wakes < 1) model_fail("wakes must be 1 or more");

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
    end else if (mode == "track" || mode == "wake") begin
      walk_on = 1;
    end else begin
      model_fail({"unknown mode ", mode});
    end
    setup_run();
  end

  // Logic under test
  logic        start = 1'b1;
  logic        idle = 1'b0;
  logic        obs_valid = 1'b0;
  logic        level_valid = 1'b0;
  logic        predict_only = 1'b0;
  logic [15:0] obs_dec = '0;
  logic [7:0]  obs_err = '0;
  logic [3:0][5:0] code_applied = '0;
  logic [5:0]  start_code = '0;
  logic [11:0] sigma_e = 12'd384;
  logic [9:0]  slope_register = 10'd256;
  logic [11:0] main_slope_register = '0;
  logic [63:0][11:0] code_phase = '0;

  logic [5:0]         thr_code;
  logic               thr_rail;
  logic [7:0][11:0]   gamma;
  logic [21:0]        est_phase;
  logic signed [27:0] est_slope;
  logic [15:0]        p11, p12, p22;
  logic               acquiring, est_locked;

  adapt level (
    .clk       (clk),
    .rst_n     (1'b1),
    .start     (start),
    .obs_valid (level_valid),
    .dec       (obs_dec),
    .err       (obs_err),
    .thr_code  (thr_code),
    .at_rail   (thr_rail)
  );

  // adapt keeps no cursor levels yet, so both sit at the target, as they do at the lock point
  gamma_table gains (
    .clk          (clk),
    .rst_n        (1'b1),
    .h0_code      (thr_code),
    .post_code    (thr_code),
    .pre_code     (thr_code),
    .slope_factor (slope_register),
    .main_slope   (main_slope_register),
    .gamma        (gamma)
  );

  map_est #(.PREDICT_WORDS(PREDICT_WORDS), .CODE_DELAY(1)) estimator (
    .clk          (clk),
    .rst_n        (1'b1),
    .start        (start),
    .start_code   (start_code),
    .idle         (idle),
    .code_applied (code_applied),
    .obs_valid    (obs_valid),
    .predict_only (predict_only),
    .dec          (obs_dec),
    .err          (obs_err),
    .sigma_e      (sigma_e),
    .gamma        (gamma),
    .code_phase   (code_phase),
    .phase        (est_phase),
    .slope        (est_slope),
    .p11          (p11),
    .p12          (p12),
    .p22          (p22),
    .acquiring    (acquiring),
    .locked       (est_locked)
  );

  // Code stepper, four steps a word of up to MAX_STEP codes, split at quadrant boundaries
  int last_code, unwrapped_code, first_code;

  function automatic void step_codes(input logic [21:0] target_phase, input logic signed [27:0] slope,
                                     output int codes [4], output int unwrapped [4]);
    int target, difference, boundary;
    for (int q = 0; q < 4; q++) begin
      target = int'(target_phase) + int'((36'(slope) * 36'(4 * q + 1)) >>> 8);
      target = ((target + 32768) >>> 16) & 63;
      difference = ((target - last_code + 32) & 63) - 32;
      if (difference > MAX_STEP) difference = MAX_STEP;
      if (difference < -MAX_STEP) difference = -MAX_STEP;
      if (difference > 0) begin
        boundary = (last_code / 16 + 1) * 16;
        if (last_code + difference > boundary) difference = boundary - last_code;
      end else if (difference < 0) begin
        boundary = (last_code % 16 == 0) ? last_code - 16 : (last_code / 16) * 16;
        if (last_code + difference < boundary) difference = boundary - last_code;
      end
      last_code = (last_code + difference) & 63;
      unwrapped_code += difference;
      codes[q] = last_code;
      unwrapped[q] = unwrapped_code;
    end
  endfunction

  // Run state
  longint word, locked_words;
  logic [15:0] held_dec;
  logic [7:0]  held_err;
  bit     held_valid, held_window;
  int     in_lock_run, lock_word;
  bit     locked;

  // checker on the received stream, self-synchronising
  bit [30:0] received;
  longint    received_count, checked_bits, errors;
  bit        counting;

  // code mode
  longint settle_words;
  real    code_sum;

  // wake mode
  int  wake_number, wake_phase_left, worst_wake, worst_wake_number, last_error_word;
  int  wake_state;   // 0 tracking, 1 idle, 2 watching after wake
  real worst_wake_ui;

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

  task automatic setup_run();
    real residual, cursor;
    int  code0, scaled;

    // PRBS31 from all ones has long runs for thousands of bits, so start from a mixed state
    prbs_long = 1;
    prbs_state = 31'($rtoi(uniform() * 2147483647.0)) | 31'd1;
    bits_made = 0;
    origin = real'(span_bits + 4) * ui;
    sample_index = 0;
    setup_walk();

    // sigma_e from noise, jitter and the cursors beyond the first
    residual = noise * noise + (jitter * main_cursor) ** 2;
    for (int m = 2; m < span_bits; m++) begin
      cursor = pulse_at(lock_ps + real'(m) * ui);
      residual += cursor * cursor;
      cursor = pulse_at(lock_ps - real'(m) * ui);
      residual += cursor * cursor;
    end
    residual = $sqrt(PI / 2.0 * residual) / thr_lsb;
    if (residual < 1.5) residual = 1.5;
    if (residual > 15.0) residual = 15.0;
    sigma_e = 12'($rtoi(residual * 256.0));

    // registers the lane script loads
    scaled = $rtoi(slope_factor * 256.0 + 0.5);
    slope_register = 10'((scaled < 1) ? 1 : scaled);
    main_slope_register = 12'($rtoi(main_slope * 256.0 + (main_slope < 0 ? -0.5 : 0.5)));
    for (int c = 0; c < 64; c++) begin
      scaled = $rtoi(code_phase_table[c] * 64.0 + 0.5);
      code_phase[c] = 12'((scaled > 4095) ? 4095 : scaled);
    end

    code0 = code_of(lock_ps + start_ui * ui);
    start_code = 6'(code0);
    last_code = code0;
    first_code = code0;
    unwrapped_code = code0;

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
    held_valid = 0;
    held_window = 0;
    wake_number = 0;
    wake_state = 0;
    wake_phase_left = TRACK_WORDS;
    worst_wake = -1;
    worst_wake_number = 0;
    worst_wake_ui = 0.0;
  endtask

  function automatic void report_and_finish(int code);
    if (trace_file != 0) $fclose(trace_file);
    model_exit(code);
    $finish(0);
  endfunction

  task automatic wake_step(input bit word_errors);
    if (wake_state == 0) begin
      counting = 0;
      if (--wake_phase_left == 0) begin
        wake_state = 1;
        wake_phase_left = IDLE_WORDS;
      end
    end else if (wake_state == 1) begin
      wake_phase_left--;
    end else begin
      if (word_errors) last_error_word = WAKE_WATCH - wake_phase_left + 1;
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
          $display("lock_words = %0d", locked ? lock_word : LOCK_LIMIT);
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

  initial begin
    word = 0;
    locked_words = 0;
  end

  always @(posedge clk) begin
    int codes [4], unwrapped [4];
    logic [15:0] dec;
    logic [7:0]  err;
    bit idle_word, window_word, word_errors;

    // phase for this word
    // with the loop cut the code stays at the start code, so the phase slips at the frequency offset
    if (word == 0 || loop_cut) step_codes({start_code, 16'd0}, 28'sd0, codes, unwrapped);
    else step_codes(est_phase, est_slope, codes, unwrapped);

    if (est_locked) locked_words++;

    idle_word = (mode == "wake") && wake_state == 1;
    window_word = (word % WINDOW_EVERY) >= WINDOW_EVERY - 2;

    // wake with the sampling phase set off the lock point by this wake's share of a UI
    if (mode == "wake" && wake_state == 1 && wake_phase_left == 0) begin
      set_phase_error(unwrapped[0], wake_error_ui(wake_number));
      wake_state = 2;
      wake_phase_left = WAKE_WATCH;
      last_error_word = 0;
      received_count = 0;
      counting = 1;
      idle_word = 0;
    end

    take_word(unwrapped, idle_word, thr_zero + thr_lsb * real'(thr_code), dec, err);

    // the logic sees this word's codes now and its decisions next cycle
    start        <= (word == 0);
    idle         <= idle_word;
    code_applied <= {6'(codes[3]), 6'(codes[2]), 6'(codes[1]), 6'(codes[0])};
    obs_valid    <= held_valid;
    level_valid  <= held_valid && !held_window;
    predict_only <= held_window;
    obs_dec      <= held_dec;
    obs_err      <= held_err;
    held_valid  = !idle_word;
    held_window = window_word;
    held_dec    = dec;
    held_err    = err;

    word_errors = 0;
    if (!idle_word)
      for (int i = 0; i < 16; i++) word_errors |= check_bit(dec[i]);

    // locked once the phase error stays within 0.1 UI for LOCK_RUN words
    if (phase_error < 3.2 && phase_error > -3.2) in_lock_run++;
    else in_lock_run = 0;
    if (!locked && in_lock_run >= LOCK_RUN) begin
      locked = 1;
      lock_word = int'(word) - LOCK_RUN + 1;
    end

    if (trace_file != 0)
      $fwrite(trace_file, "%0d %0.4f %0d %0.6g %0d %0d %0d %0.4f %0.6g %0.6g %0.4f\n", word, phase_error, codes[0],
              fp_value(p11), thr_code, est_locked, word_errors, real'(est_slope) / 1048576.0, fp_value(p12),
              fp_value(p22), (walk_slope * 16.0 - freq_offset * 16.0) * 32.0);

    if (mode == "code") begin
      if (locked && word >= 1024) begin
        code_sum += real'(unwrapped_code - first_code);
        settle_words++;
      end
      if (settle_words == 1024) begin
        int code;
        real mean;
        mean = code_sum / real'(settle_words) + real'(first_code);
        code = $rtoi($floor(mean + 0.5)) & 63;
        $display("code = %0d", code);
        $display("thr_code = %0d", thr_code);
        $display("lock_words = %0d", lock_word);
        $display("phase_ps = %0.3f", even_table[code]);
        $display("lock_point_ps = %0.3f", lock_ps - period * $floor(lock_ps / period));
        $display("gamma_rise_steps = %0.4f", real'($signed(gamma[3])) / 256.0);
        $display("gamma_fall_steps = %0.4f", real'($signed(gamma[6])) / 256.0);
        $display("sigma_e_steps = %0.3f", real'(sigma_e) / 256.0);
        report_and_finish(0);
      end else if (word >= LOCK_LIMIT && !locked) begin
        $display("lock_words = %0d", word);
        model_fail("no lock within 16384 words");
      end
    end

    // A seed that does not lock still checks its bits from the limit on, so its rows fail on figures.
    if (mode == "track") begin
      if ((locked || word >= LOCK_LIMIT) && !counting) counting = 1;
      if (counting && checked_bits >= longint'(bits_wanted)) begin
        $display("lock_words = %0d", locked ? lock_word : LOCK_LIMIT);
        $display("prbs31_errors = %0d", errors);
        $display("prbs31_bits = %0d", checked_bits);
        $display("thr_code = %0d", thr_code);
        $display("sigma_e_steps = %0.3f", real'(sigma_e) / 256.0);
        $display("estimator_locked_words = %0d", locked_words);
        $display("noise_mv = %0.3f", noise * 1.0e3);
        $display("jitter_ui_rms = %0.4f", jitter);
        report_and_finish(0);
      end
    end

    // Wake: lock once, then track, idle for 1 us and watch the words after each wake. Without lock the
    // wakes still run from the limit on, so the row fails on its figure.
    if (mode == "wake" && (locked || word >= LOCK_LIMIT))
      wake_step(word_errors);

    word++;
  end

endmodule
