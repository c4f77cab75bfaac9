// MAP timing estimator
//
// The state is the sampling phase tau (measured codes) and its slope mu (codes a word), with covariance P
// in a small floating-point format. Every word we fold in the informative even samples that adapt marks as
// matching the target level's pattern, in information form, using the innovation
// sigma_e*e + (threshold - level) + gamma*(c - tau) with c the measured phase of the code at which the
// sample was really taken. We then predict one word ahead and add the random-walk covariance K_v(16 UI).
// The phase for the code stepper is predicted PREDICT_STEPS code steps past the observed word and mapped
// back to a code through the measured phase table.

module map_est #(
  parameter int PREDICT_STEPS = 14,
  parameter int CODE_STEPS    = 6,
  parameter int LOCK_GEAR     = 512,
  parameter int WAKE_GEAR     = 128,
  parameter int LOCK_WIDE     = 64,
  parameter int WAKE_WIDE     = 12,
  parameter int WAKE_RELEASE  = 3,
  parameter int WIDE_SHIFT    = 2,
  parameter int RATIO_SHIFT   = 3,
  parameter int GEAR_MU_LIMIT = 4,
  parameter int GEAR_MU_STEP  = 3,
  parameter int WAIT_WINDOWS  = 16,
  parameter int EYE_SAMPLES   = 32,
  parameter int EYE_CLEAN     = 0,
  parameter int EYE_CLOSED    = 3
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [5:0]         start_code,
  input  logic               idle,
  input  logic [3:0][5:0]    code_applied,
  input  logic               obs_valid,
  input  logic               predict_only,
  input  logic               eye_word,
  input  logic [7:0]         matched,
  input  logic signed [8:0]  level_offset,   // threshold less target level, Q.8 steps
  input  logic [15:0]        dec,
  input  logic [7:0]         err,
  input  logic [11:0]        sigma_e,
  input  logic [7:0][11:0]   gamma,
  input  logic [63:0][11:0]  code_phase,
  output logic [21:0]        phase,
  output logic signed [27:0] slope,
  output logic [15:0]        p11,
  output logic [15:0]        p12,
  output logic [15:0]        p22,
  output logic               acquiring,
  output logic               checking,
  output logic               locked
);

  // Floating point: {exponent[5:0], mantissa[9:0]}, value = m * 2^(e - 41),
  // mantissa normalised to 512..1023, zero when the mantissa is zero.
  localparam int BIAS = 41;

  localparam logic [15:0] FP_ONE    = {6'd32, 10'd512};
  localparam logic [15:0] P11_START = {6'd40, 10'd512};  // 256 codes^2, T^2/4
  localparam logic [15:0] P22_START = {6'd36, 10'd839};  // 26.2 (codes/word)^2

  // K_v(16 UI) in codes and words, sigma_R = sigma_S = 1e-5 and ten times that
  localparam logic [15:0] KV11_TRACK = {6'd19, 10'd593};  // 1.414e-4
  localparam logic [15:0] KV12_TRACK = {6'd19, 10'd880};  // 2.097e-4
  localparam logic [15:0] KV22_TRACK = {6'd20, 10'd880};  // 4.194e-4
  localparam logic [15:0] KV11_ACQ   = {6'd25, 10'd927};  // 1.414e-2
  localparam logic [15:0] KV12_ACQ   = {6'd26, 10'd687};  // 2.097e-2
  localparam logic [15:0] KV22_ACQ   = {6'd27, 10'd687};  // 4.194e-2

  // K_v over n idle words: K11 = a*n + b*n^3, K12 = c*n^2, K22 = d*n
  localparam logic [15:0] KV11_LINEAR = {6'd12, 10'd880};  // 1.638e-6
  localparam logic [15:0] KV11_CUBIC  = {6'd19, 10'd586};  // 1.398e-4
  localparam logic [15:0] KV12_SQUARE = KV12_TRACK;
  localparam logic [15:0] KV22_LINEAR = KV22_TRACK;

  localparam logic [15:0] SPREAD_LIMIT = {6'd30, 10'd512};  // 0.25 (codes/word)^2, about 570 idle words from tracking

  localparam logic signed [27:0] MU_LIMIT = 28'sd21 <<< 20;
  localparam int FAR_CODES = 8;   // codes between tau and an applied code that a closed loop never reaches
  localparam int CODE_WORDS = (CODE_STEPS + 3) / 4;

  function automatic logic [15:0] fp_pack(input int exponent, input logic [9:0] mantissa);
    if (mantissa == 0 || exponent < 0)
      return 16'd0;
    if (exponent > 63)
      return 16'hffff;
    return {exponent[5:0], mantissa};
  endfunction

  function automatic logic [15:0] fp_mul(input logic [15:0] a, input logic [15:0] b);
    logic [19:0] product;
    if (a[9:0] == 0 || b[9:0] == 0)
      return 16'd0;
    product = a[9:0] * b[9:0];
    if (product[19])
      return fp_pack(int'(a[15:10]) + int'(b[15:10]) - BIAS + 10, product[19:10]);
    return fp_pack(int'(a[15:10]) + int'(b[15:10]) - BIAS + 9, product[18:9]);
  endfunction

  function automatic logic [15:0] fp_double(input logic [15:0] a);
    if (a[9:0] == 0)
      return 16'd0;
    return fp_pack(int'(a[15:10]) + 1, a[9:0]);
  endfunction

  function automatic logic [15:0] fp_add(input logic [15:0] a, input logic [15:0] b);
    logic [15:0] larger, smaller;
    logic [12:0] sum;
    int shift;
    if (a[9:0] == 0) return b;
    if (b[9:0] == 0) return a;
    if (a[15:10] >= b[15:10]) begin
      larger = a; smaller = b;
    end else begin
      larger = b; smaller = a;
    end
    shift = int'(larger[15:10]) - int'(smaller[15:10]);
    if (shift > 11)
      return larger;
    sum = 13'({larger[9:0], 2'b00}) + (13'({smaller[9:0], 2'b00}) >> shift);
    if (sum[12])
      return fp_pack(int'(larger[15:10]) + 1, sum[12:3]);
    return fp_pack(int'(larger[15:10]), sum[11:2]);
  endfunction

  // a - b, floored at zero
  function automatic logic [15:0] fp_sub(input logic [15:0] a, input logic [15:0] b);
    logic [13:0] diff, aligned;
    int shift, top;
    if (b[9:0] == 0) return a;
    if (a[9:0] == 0 || b[15:10] > a[15:10]) return 16'd0;
    shift = int'(a[15:10]) - int'(b[15:10]);
    aligned = (shift > 13) ? 14'd0 : (14'({b[9:0], 4'b0000}) >> shift);
    if (aligned >= 14'({a[9:0], 4'b0000}))
      return 16'd0;
    diff = 14'({a[9:0], 4'b0000}) - aligned;
    top = 0;
    for (int i = 0; i < 14; i++)
      if (diff[i]) top = i;
    if (top >= 9)
      return fp_pack(int'(a[15:10]) - 13 + top, 10'(diff >> (top - 9)));
    return fp_pack(int'(a[15:10]) - 13 + top, 10'(diff << (9 - top)));
  endfunction

  // a * 2^power
  function automatic logic [15:0] fp_scale_power(input logic [15:0] a, input int power);
    if (a[9:0] == 0)
      return 16'd0;
    return fp_pack(int'(a[15:10]) + power, a[9:0]);
  endfunction

  function automatic logic fp_above(input logic [15:0] a, input logic [15:0] b);
    return a[15:10] > b[15:10] || (a[15:10] == b[15:10] && a[9:0] > b[9:0]);
  endfunction

  // unsigned fixed point with 16 fraction bits to float
  function automatic logic [15:0] fp_from_fixed(input logic [31:0] value);
    int top;
    if (value == 0)
      return 16'd0;
    top = 0;
    for (int i = 0; i < 32; i++)
      if (value[i]) top = i;
    if (top >= 9)
      return fp_pack(top - 16 + 32, 10'(value >> (top - 9)));
    return fp_pack(top - 16 + 32, 10'(value << (9 - top)));
  endfunction

  // float times signed fixed, result with the fixed input's fraction plus extra bits
  function automatic logic signed [47:0] fp_scale(input logic [15:0] a, input logic signed [47:0] value,
                                                  input int extra);
    logic [63:0] magnitude, product;
    int shift;
    if (a[9:0] == 0 || value == 0)
      return 48'sd0;
    magnitude = value < 0 ? 64'(-value) : 64'(value);
    product = magnitude * 64'(a[9:0]);
    shift = int'(a[15:10]) - BIAS + extra;
    if (shift >= 0) begin
      if (shift > 16 || product >= (64'd1 << (46 - shift)))
        product = (64'd1 << 46) - 1;
      else
        product = product << shift;
    end else begin
      product = (shift < -63) ? 64'd0 : product >> (-shift);
      if (product >= (64'd1 << 46))
        product = (64'd1 << 46) - 1;
    end
    return value < 0 ? -48'(product) : 48'(product);
  endfunction

  // state
  logic [21:0]        tau;       // Q6.16 measured codes, wraps with the period
  logic signed [27:0] mu;        // Q8.20 codes a word
  logic [15:0]        cov11, cov12, cov22;
  logic [9:0]         gear_left;
  logic               lock_gear;
  logic [1:0]         widen;
  logic [6:0]         widen_left, widen_span;
  logic               last_bit;
  logic [3:0][5:0]    code_fifo [CODE_WORDS];
  logic               was_idle;
  logic [15:0]        idle_words;
  logic               wake_spread;

  // 1/sigma_e in Q1.15, sigma_e in Q4.8 and at least one step
  logic [9:0]  sigma_recip;
  logic [15:0] inv_sigma;
  int          sigma_top;
  logic [11:0] sigma_clamped;

  always_comb begin
    sigma_clamped = (sigma_e < 12'd256) ? 12'd256 : sigma_e;
    sigma_top = 8;
    for (int i = 8; i < 12; i++)
      if (sigma_clamped[i]) sigma_top = i;
  end

  recip_table sigma_table (
    .index (6'(sigma_clamped >> (sigma_top - 6))),
    .value (sigma_recip)
  );

  // Early in a gear sigma_e is taken 4 and then 2 times larger, with K_v 16 and 4 times larger. The gains
  // stay those of the gear, but a sign then stands for a larger phase error, because the term
  // gamma*(c - tau) otherwise pulls tau back to the applied codes after a step of more than sigma_e/gamma.
  logic [1:0] widen_now;

  assign widen_now = (gear_left != 0) ? widen : 2'd0;
  assign inv_sigma = (16'(sigma_recip) << (13 - sigma_top)) >> widen_now;

  // Observations of one word
  logic                waking, folding;
  logic [3:0][5:0]     codes_used;
  logic [31:0]         info;        // S, Q.16
  logic signed [47:0]  weighted;    // b, Q.16
  logic [4:0]          informative;
  logic signed [4:0]   timing_votes;
  logic                code_far;
  logic signed [47:0]  level_term;  // (threshold - level) / sigma_e, Q.16

  assign waking     = was_idle && !idle;
  assign folding    = obs_valid && !predict_only && !idle && !waking;
  assign level_term = (48'(level_offset) * 48'($signed({1'b0, inv_sigma}))) >>> 7;

  always_comb begin
    logic signed [15:0] gain;
    logic signed [21:0] offset;
    logic signed [27:0] drift;
    logic signed [37:0] product;
    logic signed [47:0] term;
    logic [11:0]        entry;
    logic               earlier, present, later;

    info = '0;
    weighted = '0;
    informative = '0;
    timing_votes = '0;
    code_far = 1'b0;

    for (int i = 0; i < 8; i++) begin
      gain    = '0;
      drift   = '0;
      offset  = '0;
      product = '0;
      term    = '0;
      earlier = (i == 0) ? last_bit : dec[2*i-1];
      present = dec[2*i];
      later   = dec[2*i+1];
      entry   = gamma[{earlier, present, later}];

      if (folding && present && (earlier != later)) begin
        // g = gamma / sigma_e, Q3.12
        gain = 16'((32'($signed(entry)) * 32'($signed({1'b0, inv_sigma}))) >>> 11);

        // c - tau at this sample, wrapped to +-32 codes
        drift  = 28'((36'(mu) * 36'(i)) >>> 7);
        offset = $signed({code_phase[codes_used[i/2]], 10'd0} - tau - 22'(drift));

        if (offset > $signed(22'(FAR_CODES) <<< 16) || offset < -$signed(22'(FAR_CODES) <<< 16))
          code_far = 1'b1;

        // A sample whose d[n-2] (or d[n-3]) differs from the target level's pattern sits a second
        // cursor or more from the threshold, so its sign says little of the phase and is left out.
        if (matched[i]) begin
          info += 32'((32'(gain) * 32'(gain)) >>> 8);

          product = 38'(gain) * 38'(offset);
          term = 48'(err[i] ? 48'sd65536 : -48'sd65536) + 48'(product >>> 12) + level_term;
          weighted += (48'(gain) * term) >>> 12;
        end

        // a phase error shows as error-slicer signs that agree with the slope's sign
        informative += 5'd1;
        timing_votes += (err[i] ^ entry[11]) ? 5'sd1 : -5'sd1;
      end
    end
  end

  // Covariance carried over idle
  logic [15:0] idle_count, idle_square;
  logic [15:0] spread11, spread12, spread22;
  logic [15:0] carried11, carried12, carried22;

  always_comb begin
    idle_count  = fp_from_fixed({idle_words, 16'd0});
    idle_square = fp_mul(idle_count, idle_count);

    // A^n P A^n' + K_v(16 n UI), added once because K_v(16 UI) a word would round away
    spread11 = fp_add(fp_add(cov11, fp_mul(idle_count, fp_double(cov12))), fp_mul(idle_square, cov22));
    spread12 = fp_add(cov12, fp_mul(idle_count, cov22));
    spread22 = cov22;
    spread11 = fp_add(spread11, fp_add(fp_mul(KV11_LINEAR, idle_count),
                                       fp_mul(fp_mul(fp_mul(KV11_CUBIC, idle_count), idle_count), idle_count)));
    spread12 = fp_add(spread12, fp_mul(fp_mul(KV12_SQUARE, idle_count), idle_count));
    spread22 = fp_add(spread22, fp_mul(KV22_LINEAR, idle_count));

    // The phase is known only modulo a UI, so P11 stops at T^2/4. P12 goes to zero with it, because
    // clipping P11 alone leaves P indefinite.
    carried11 = spread11;
    carried12 = spread12;
    carried22 = spread22;
    if (fp_above(spread11, P11_START)) begin
      carried11 = P11_START;
      carried12 = '0;
    end
  end

  // Covariance and state update
  logic [15:0] prior11, prior12, prior22;
  logic [15:0] info_fp, ratio, gain1, gain2;
  logic [15:0] cov11_post, cov12_post, cov22_post;
  logic [15:0] kv11, kv12, kv22;
  logic [15:0] cov11_next, cov12_next, cov22_next;
  logic [9:0]  ratio_mantissa;
  logic [15:0] denominator;
  logic signed [47:0] tau_step, mu_step;
  logic [21:0]        tau_next;
  logic signed [27:0] mu_next;

  // In the lock gear mu stays within GEAR_MU_LIMIT of where the gear began, which keeps sign noise from
  // carrying it off to a false lock on a rotating phase. The gear begins at zero after start and at
  // mu_good after lost lock, the slope last seen with a clean eye while locked, because the slope at the
  // moment the loss is noticed may be the false one that lost it. Restarts that find no lock try that
  // slope twice, then SEARCH_STEP above and below it, which reaches offsets beyond the gear's range.
  localparam logic signed [27:0] SEARCH_STEP = 28'sd8 <<< 20;

  logic signed [27:0] mu_base, mu_high, mu_low, mu_good, mu_restart;
  logic [1:0]         search;

  always_comb begin
    case (search)
      2'd2:    mu_restart = mu_good + SEARCH_STEP;
      2'd3:    mu_restart = mu_good - SEARCH_STEP;
      default: mu_restart = mu_good;
    endcase
  end

  always_comb begin
    mu_high = MU_LIMIT;
    mu_low  = -MU_LIMIT;
    if (gear_left != 0 && lock_gear) begin
      if (mu_base + (28'(GEAR_MU_LIMIT) <<< 20) < MU_LIMIT)
        mu_high = mu_base + (28'(GEAR_MU_LIMIT) <<< 20);
      if (mu_base - (28'(GEAR_MU_LIMIT) <<< 20) > -MU_LIMIT)
        mu_low = mu_base - (28'(GEAR_MU_LIMIT) <<< 20);
    end
  end

  always_comb begin
    prior11 = waking ? carried11 : cov11;
    prior12 = waking ? carried12 : cov12;
    prior22 = waking ? carried22 : cov22;

    info_fp     = fp_from_fixed(info);
    denominator = fp_add(FP_ONE, fp_mul(info_fp, prior11));
  end

  recip_table ratio_table (
    .index (denominator[8:3]),
    .value (ratio_mantissa)
  );

  always_comb begin
    ratio = fp_pack(63 - int'(denominator[15:10]), ratio_mantissa);
    if (info == 0)
      ratio = FP_ONE;

    gain1 = fp_mul(prior11, ratio);
    gain2 = fp_mul(prior12, ratio);

    cov11_post = gain1;
    cov12_post = gain2;
    cov22_post = fp_sub(prior22, fp_mul(fp_mul(info_fp, prior12), gain2));

    kv11 = (gear_left != 0) ? fp_scale_power(KV11_ACQ, 2 * widen_now) : KV11_TRACK;
    kv12 = (gear_left != 0) ? fp_scale_power(KV12_ACQ, 2 * widen_now) : KV12_TRACK;
    kv22 = (gear_left != 0) ? fp_scale_power(KV22_ACQ, 2 * widen_now) : KV22_TRACK;

    // one word ahead with A = [[1, 1], [0, 1]]
    cov11_next = fp_add(fp_add(cov11_post, fp_double(cov12_post)), fp_add(cov22_post, kv11));
    cov12_next = fp_add(fp_add(cov12_post, cov22_post), kv12);
    cov22_next = fp_add(cov22_post, kv22);
    if (fp_above(cov11_next, P11_START)) begin
      cov11_next = P11_START;
      cov12_next = '0;
    end

    if (RATIO_SHIFT > 0 && fp_above(cov12_next, fp_scale_power(cov11_next, -RATIO_SHIFT)))
      cov12_next = fp_scale_power(cov11_next, -RATIO_SHIFT);

    // While the gear is widest we pull in the phase alone, so a phase error that the sign innovations
    // cannot yet remove is not read as a frequency error. After a long idle the slope may have moved by
    // more than the widest gear can follow, so mu is released WAKE_RELEASE words before that stage ends.
    if (widen_now == 2'd2 && (!wake_spread || widen_left >= 7'(WAKE_RELEASE)))
      cov12_next = '0;

    tau_step = fp_scale(gain1, weighted, 0);
    mu_step  = fp_scale(gain2, weighted, 4);

    // In the lock gear mu moves at most 2^-GEAR_MU_STEP codes a word in one word, like the small
    // integral path of a bang-bang loop, so a few early signs cannot throw it to a false lock.
    if (lock_gear && gear_left != 0 && mu_step > (48'sd1 <<< (20 - GEAR_MU_STEP)))
      mu_step = 48'sd1 <<< (20 - GEAR_MU_STEP);
    else if (lock_gear && gear_left != 0 && mu_step < -(48'sd1 <<< (20 - GEAR_MU_STEP)))
      mu_step = -(48'sd1 <<< (20 - GEAR_MU_STEP));

    mu_next = mu + 28'(mu_step);
    if (mu_next > mu_high)
      mu_next = mu_high;
    else if (mu_next < mu_low)
      mu_next = mu_low;
    tau_next = tau + 22'(tau_step) + 22'(mu_next >>> 4);
  end

  // Lock detector
  // The informative samples' slope-signed error signs are summed over blocks of four words. In lock they
  // split about evenly, while a phase that is held off, or that slips slowly because mu is wrong, makes
  // most blocks lean hard one way. A window of 16 blocks with at most two leaning is good and one with ten
  // or more is bad. Tracking at ff wanders 4 to 5 codes for tens of words, which leans up to about half
  // the blocks.
  //
  // A phase that rotates through the UI gives balanced signs as well, because the decisions that pick
  // the informative samples are wrong near the crossing. The eye count cannot be fooled that way. In
  // eye windows the error slicer sits at half the target level. An informative sample sits at the
  // target level in lock whatever the size of h1, so one that reads below half of it is a phase more
  // than about 0.2 UI off. A locked lane almost never gives one, while a rotating phase gives one in
  // five to seven, whatever the decisions. A block of EYE_SAMPLES such samples is clean with at most
  // EYE_CLEAN low and closed with EYE_CLOSED or more. Eye windows run only after the gear, so the
  // blocks judge the loop that the gear has left.
  //
  // Lock needs two good windows in a row and the last two eye blocks clean. Three bad windows in a row,
  // a closed eye block, or 16 windows without lock after the gear drop it, which reopens P and restarts
  // the gear. A phase that slips against the applied codes, because the loop is cut or cannot follow,
  // drives the codes away from tau, which a closed loop never lets happen, so a word with a sample more
  // than FAR_CODES from tau counts against the window (code_far, above).
  localparam int BLOCK_WORDS   = 4;
  localparam int WINDOW_BLOCKS = 16;

  logic [1:0]         block_word;
  logic [4:0]         block_count;
  logic [5:0]         block_informative;
  logic signed [6:0]  block_votes;
  logic [4:0]         leaning_blocks;
  logic [5:0]         block_total;
  logic signed [6:0]  votes_total;
  logic [5:0]         lean_size;
  logic               block_end, leaning, window_end, window_good, window_bad, lock_lost;
  logic [4:0]         leaning_total;
  logic [6:0]         far_words, far_total;
  logic [1:0]         recent_bad;
  logic [1:0]         good_run;
  logic [5:0]         waiting;
  logic               narrowing;

  // eye count
  logic [3:0] word_ones, word_lows;
  logic [7:0] eye_samples, eye_lows, eye_samples_total, eye_lows_total;
  logic       eye_end, eye_clean, eye_closed;
  logic [1:0] clean_run;

  always_comb begin
    word_ones = '0;
    word_lows = '0;
    for (int i = 0; i < 8; i++)
      if (dec[2*i] && ((i == 0 ? last_bit : dec[2*i-1]) != dec[2*i+1])) begin
        word_ones += 4'd1;
        word_lows += 4'(!err[i]);
      end
    eye_samples_total = eye_samples + 8'(word_ones);
    eye_lows_total    = eye_lows + 8'(word_lows);
    eye_end    = eye_word && !idle && !waking && eye_samples_total >= 8'(EYE_SAMPLES);
    eye_clean  = eye_end && eye_lows_total <= 8'(EYE_CLEAN);
    eye_closed = eye_end && eye_lows_total >= 8'(EYE_CLOSED);
  end

  always_comb begin
    block_total   = block_informative + 6'(informative);
    votes_total   = block_votes + 7'(timing_votes);
    lean_size     = 6'(votes_total < 0 ? -votes_total : votes_total);

    block_end     = !idle && !waking && block_word == 2'(BLOCK_WORDS - 1);
    leaning       = block_total >= 6'd4 && 8'(lean_size) * 4 >= 8'(block_total) * 3;
    leaning_total = leaning_blocks + 5'(leaning);
    window_end    = block_end && block_count == 5'(WINDOW_BLOCKS - 1);

    far_total   = far_words + 7'(code_far);
    window_good = leaning_total <= 5'd2 && far_total == 7'd0;
    window_bad  = leaning_total >= 5'd10 || far_total >= 7'd16;
    lock_lost   = gear_left == 0
               && (eye_closed
                || (window_end && window_bad && recent_bad == 2'b11)
                || (window_end && !locked && !window_good && waiting == 6'(WAIT_WINDOWS)));

    narrowing   = widen_now != 0 && widen_left == 0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tau        <= '0;
      mu         <= '0;
      mu_base    <= '0;
      cov11      <= P11_START;
      cov12      <= '0;
      cov22      <= P22_START;
      gear_left  <= '0;
      lock_gear  <= 1'b0;
      widen      <= '0;
      widen_left <= '0;
      widen_span <= '0;
      last_bit   <= 1'b0;
      was_idle   <= 1'b0;
      idle_words <= '0;
      wake_spread <= 1'b0;
    end else if (start) begin
      tau        <= {start_code, 16'd0};
      mu         <= '0;
      mu_base    <= '0;
      cov11      <= P11_START;
      cov12      <= '0;
      cov22      <= P22_START;
      gear_left  <= 10'(LOCK_GEAR);
      lock_gear  <= 1'b1;
      widen      <= 2'(WIDE_SHIFT);
      widen_left <= 7'(LOCK_WIDE);
      widen_span <= 7'(LOCK_WIDE);
      last_bit   <= 1'b0;
      was_idle   <= 1'b0;
      idle_words <= '0;
      wake_spread <= 1'b0;
    end else if (idle) begin
      // P held and the words counted, while tau runs on at mu
      tau        <= tau + 22'(mu >>> 4);
      was_idle   <= 1'b1;
      if (idle_words != 16'hffff)
        idle_words <= idle_words + 16'd1;
    end else begin
      tau        <= tau_next;
      mu         <= mu_next;
      was_idle   <= 1'b0;
      idle_words <= '0;
      if (lock_lost) begin
        mu         <= mu_restart;
        mu_base    <= mu_restart;
        cov11      <= P11_START;
        cov12      <= '0;
        cov22      <= P22_START;
        gear_left  <= 10'(LOCK_GEAR);
        lock_gear  <= 1'b1;
        widen      <= 2'(WIDE_SHIFT);
        widen_left <= 7'(LOCK_WIDE);
        widen_span <= 7'(LOCK_WIDE);
        wake_spread <= 1'b0;
      end else if (waking) begin
        cov11      <= cov11_next;
        cov12      <= cov12_next;
        cov22      <= cov22_next;
        gear_left  <= 10'(WAKE_GEAR);
        lock_gear  <= 1'b0;
        widen      <= 2'(WIDE_SHIFT);
        widen_left <= 7'(WAKE_WIDE);
        widen_span <= 7'(WAKE_WIDE);
        wake_spread <= fp_above(carried22, SPREAD_LIMIT);
      end else if (narrowing) begin
        // sigma_e halves, so P goes to a quarter to keep the gains
        cov11      <= fp_scale_power(cov11_next, -2);
        cov12      <= fp_scale_power(cov12_next, -2);
        cov22      <= fp_scale_power(cov22_next, -2);
        widen      <= widen - 2'd1;
        widen_left <= (widen == 2'd2) ? widen_span : 7'd0;
        gear_left  <= gear_left - 10'd1;
      end else begin
        cov11      <= cov11_next;
        cov12      <= cov12_next;
        cov22      <= cov22_next;
        if (gear_left != 0)
          gear_left <= gear_left - 10'd1;
        if (widen_left != 0)
          widen_left <= widen_left - 7'd1;
      end
      if (obs_valid)
        last_bit <= dec[15];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_word        <= '0;
      block_count       <= '0;
      block_informative <= '0;
      block_votes       <= '0;
      leaning_blocks    <= '0;
      far_words         <= '0;
      recent_bad        <= '0;
      good_run          <= '0;
      waiting           <= '0;
      eye_samples       <= '0;
      eye_lows          <= '0;
      clean_run         <= '0;
      mu_good           <= '0;
      search            <= '0;
      locked            <= 1'b0;
    end else if (start || waking || lock_lost) begin
      block_word        <= '0;
      block_count       <= '0;
      block_informative <= '0;
      block_votes       <= '0;
      leaning_blocks    <= '0;
      far_words         <= '0;
      recent_bad        <= '0;
      good_run          <= '0;
      eye_samples       <= '0;
      eye_lows          <= '0;
      clean_run         <= '0;
      locked            <= 1'b0;
      if (start) begin
        mu_good <= '0;
        search  <= '0;
      end else if (lock_lost) begin
        search  <= locked ? 2'd1 : search + 2'd1;
      end
      // a wake keeps the count of windows without lock, so wakes that never pull in still restart the gear
      if (!waking)
        waiting <= '0;
    end else if (!idle) begin
      block_word <= block_word + 2'd1;
      if (block_end) begin
        block_informative <= '0;
        block_votes       <= '0;
        block_count       <= window_end ? 5'd0 : block_count + 5'd1;
      end else begin
        block_informative <= block_total;
        block_votes       <= votes_total;
      end

      far_words <= window_end ? 7'd0 : far_total;

      if (eye_end) begin
        eye_samples <= '0;
        eye_lows    <= '0;
        clean_run   <= eye_clean ? (clean_run == 2'd3 ? clean_run : clean_run + 2'd1) : 2'd0;
        if (locked && eye_clean)
          mu_good <= mu;
      end else if (eye_word) begin
        eye_samples <= eye_samples_total;
        eye_lows    <= eye_lows_total;
      end

      if (window_end) begin
        leaning_blocks <= '0;
        recent_bad     <= {recent_bad[0], window_bad};
        good_run       <= window_good ? (good_run == 2'd3 ? good_run : good_run + 2'd1) : 2'd0;
        if (gear_left == 0 && !locked && waiting != 6'(WAIT_WINDOWS))
          waiting <= waiting + 6'd1;
        if (!locked && window_good && good_run >= 2'd1 && clean_run >= 2'd2 && gear_left == 0) begin
          locked  <= 1'b1;
          waiting <= '0;
          search  <= '0;
          mu_good <= mu;
        end
      end else begin
        if (block_end)
          leaning_blocks <= leaning_total;
      end
    end
  end

  // applied codes wait here for their decisions
  always_ff @(posedge clk) begin
    code_fifo[0] <= code_applied;
    for (int i = 1; i < CODE_WORDS; i++)
      code_fifo[i] <= code_fifo[i-1];
  end

  // When CODE_STEPS is not a whole number of words, the samples of one word were taken with the last
  // codes of one record and the first codes of the next.
  if (CODE_STEPS < 4) begin : code_steps_check
    $error("a code can't set the samples of the word whose record it is in");
  end

  always_comb
    for (int q = 0; q < 4; q++)
      codes_used[q] = code_fifo[(CODE_STEPS - q + 3) / 4 - 1][(q - CODE_STEPS) & 3];

  // Predicted phase back to a code
  // The code is the last table entry at or below the phase, and the fraction is the phase's place
  // between that entry and the next, so the stepper sees the interpolator's real step sizes.
  logic [21:0] predicted;
  logic [5:0]  below;
  logic [12:0] lower, upper, width;
  logic [21:0] beyond;
  logic [9:0]  width_recip;
  int          width_top;
  logic [31:0] fraction;

  always_comb begin
    predicted = tau + 22'((36'(mu) * 36'(PREDICT_STEPS - 4)) >>> 6);

    below = '0;
    for (int k = 1; k < 64; k++)
      if (code_phase[k] <= predicted[21:10])
        below = 6'(k);
    lower = {1'b0, code_phase[below]};
    upper = (below == 6'd63) ? 13'd4096 : {1'b0, code_phase[below + 6'd1]};
    width = (upper > lower) ? upper - lower : 13'd0;
    beyond = predicted - {lower[11:0], 10'd0};

    width_top = 0;
    for (int i = 0; i < 13; i++)
      if (width[i]) width_top = i;
  end

  recip_table width_table (
    .index (width_top >= 6 ? 6'(width >> (width_top - 6)) : 6'(width << (6 - width_top))),
    .value (width_recip)
  );

  always_comb begin
    // 1/width in codes is width_recip * 2^(-4 - width_top)
    fraction = (width == 0) ? 32'd0 : (32'(beyond[17:0]) * 32'(width_recip)) >> (4 + width_top);
    if (beyond[21:18] != 0 || fraction > 32'hffff)
      fraction = 32'hffff;
  end

  assign phase     = {below, fraction[15:0]};
  assign slope     = mu;
  assign p11       = cov11;
  assign p12       = cov12;
  assign p22       = cov22;
  assign acquiring = gear_left != 0;
  assign checking  = gear_left == 0;

endmodule
