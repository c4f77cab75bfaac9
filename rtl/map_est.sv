// MAP timing estimator
//
// The state is the sampling phase tau (measured codes) and its slope mu (codes a word), with covariance P in a
// small floating-point format. Each informative even sample's level is predicted from the target level and
// the decisions before it, and its error-slicer sign is scored by the probit likelihood against the threshold
// of its own half word, at the phase of the code it was taken with. A word's samples reduce by adds to sums of
// score and observed information for the two informative patterns, which a few products per word turn into
// the information-form update. The phase for the code stepper is predicted PREDICT_STEPS code steps past the
// observed word and mapped to a code through the interpolator's measured phase correction.

module map_est #(
  parameter int PREDICT_STEPS   = 17,
  parameter int CODE_STEPS      = 9,
  parameter int THRESHOLD_STEPS = 6,
  parameter int LOCK_GEAR     = 512,
  parameter int WAKE_GEAR     = 128,
  parameter int PHASE_ONLY    = 64,
  parameter logic [15:0] WAKE_SLOPE_SPREAD = {6'd32, 10'd512},  // 1 (code/word)^2
  parameter int RATIO_SHIFT   = 3,
  parameter int GEAR_MU_LIMIT = 4,
  parameter int GEAR_MU_STEP  = 3,
  parameter int TAP_SHIFT     = 2,
  parameter int WAIT_WINDOWS  = 16,
  parameter int EYE_SAMPLES   = 32,
  parameter int EYE_CLEAN     = 0,
  parameter int EYE_CLOSED    = 3
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               word_enable,  // high in the clk cycle that ends a word
  input  logic               start,
  input  logic [5:0]         start_code,
  input  logic               idle,
  input  logic [3:0][5:0]    code_applied,
  input  logic               obs_valid,
  input  logic               predict_only,
  input  logic               eye_word,
  input  logic [13:0]        target_level,   // Q.8 DAC steps
  input  logic [5:0]         threshold,      // thr_code put out with the codes of code_applied
  input  logic [15:0]        dec,
  input  logic [7:0]         err,
  input  logic [11:0]        sigma_e,
  input  logic [11:0]        gamma_rise,     // (-1, +1, +1), Q4.8 DAC steps a code
  input  logic [11:0]        gamma_fall,     // (+1, +1, -1)
  input  logic [63:0][6:0]   phase_correction,  // measured phase less code, Q3.4 codes
  output logic [21:0]        phase,
  output logic signed [27:0] slope,
  output logic [15:0]        p11,
  output logic [15:0]        p12,
  output logic [15:0]        p22,
  output logic               acquiring,
  output logic               checking,
  output logic               locked,
  output logic [5:0][15:0]   cursor_taps     // h2 to h7 over sigma, Q4.12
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
  localparam logic [23:0] KV22_FIXED = 24'd440;           // 4.194e-4 in Q4.20

  localparam logic signed [27:0] MU_LIMIT = 28'sd21 <<< 20;
  localparam int FAR_CODES  = 8;   // codes between tau and an applied code that a closed loop never reaches
  localparam int CODE_WORDS = (CODE_STEPS + 3) / 4;
  localparam int THRESHOLD_WORDS = (THRESHOLD_STEPS + 3) / 4;

  // Exponent arithmetic is held in nine signed bits, which covers every sum and difference below.
  typedef logic signed [8:0] exponent_t;

  function automatic logic [15:0] fp_pack(input exponent_t exponent, input logic [9:0] mantissa);
    if (mantissa == 0 || exponent < 0)
      return 16'd0;
    if (exponent > 9'sd63)
      return 16'hffff;
    return {exponent[5:0], mantissa};
  endfunction

  function automatic exponent_t exponent_of(input logic [15:0] a);
    return exponent_t'({3'b000, a[15:10]});
  endfunction

  function automatic logic [15:0] fp_mul(input logic [15:0] a, input logic [15:0] b);
    logic [19:0] product;
    if (a[9:0] == 0 || b[9:0] == 0)
      return 16'd0;
    product = a[9:0] * b[9:0];
    if (product[19])
      return fp_pack(exponent_of(a) + exponent_of(b) - 9'(BIAS - 10), product[19:10]);
    return fp_pack(exponent_of(a) + exponent_of(b) - 9'(BIAS - 9), product[18:9]);
  endfunction

  function automatic logic [15:0] fp_add(input logic [15:0] a, input logic [15:0] b);
    logic [15:0] larger, smaller;
    logic [12:0] sum;
    logic [5:0]  shift;
    if (a[9:0] == 0) return b;
    if (b[9:0] == 0) return a;
    if (a[15:10] >= b[15:10]) begin
      larger = a; smaller = b;
    end else begin
      larger = b; smaller = a;
    end
    shift = larger[15:10] - smaller[15:10];
    if (shift > 6'd11)
      return larger;
    sum = 13'({larger[9:0], 2'b00}) + (13'({smaller[9:0], 2'b00}) >> shift);
    if (sum[12])
      return fp_pack(exponent_of(larger) + 9'sd1, sum[12:3]);
    return fp_pack(exponent_of(larger), sum[11:2]);
  endfunction

  // a - b, floored at zero
  function automatic logic [15:0] fp_sub(input logic [15:0] a, input logic [15:0] b);
    logic [13:0] diff, aligned;
    logic [5:0]  shift;
    logic [3:0]  top;
    if (b[9:0] == 0) return a;
    if (a[9:0] == 0 || b[15:10] > a[15:10]) return 16'd0;
    shift = a[15:10] - b[15:10];
    aligned = (shift > 6'd13) ? 14'd0 : (14'({b[9:0], 4'b0000}) >> shift);
    if (aligned >= 14'({a[9:0], 4'b0000}))
      return 16'd0;
    diff = 14'({a[9:0], 4'b0000}) - aligned;
    top = '0;
    for (int i = 0; i < 14; i++)
      if (diff[i]) top = 4'(i);
    return fp_pack(exponent_of(a) - 9'sd13 + exponent_t'({5'd0, top}), 10'({diff, 9'd0} >> top));
  endfunction

  // a * 2^power
  function automatic logic [15:0] fp_scale_power(input logic [15:0] a, input exponent_t power);
    if (a[9:0] == 0)
      return 16'd0;
    return fp_pack(exponent_of(a) + power, a[9:0]);
  endfunction

  function automatic logic fp_above(input logic [15:0] a, input logic [15:0] b);
    return a[15:10] > b[15:10] || (a[15:10] == b[15:10] && a[9:0] > b[9:0]);
  endfunction

  // unsigned fixed point with the given fraction bits to float
  function automatic logic [15:0] fp_from_fixed(input logic [31:0] value, input exponent_t fraction);
    logic [4:0] top;
    if (value == 0)
      return 16'd0;
    top = '0;
    for (int i = 0; i < 32; i++)
      if (value[i]) top = 5'(i);
    return fp_pack(exponent_t'({4'd0, top}) - fraction + 9'sd32, 10'({value, 9'd0} >> top));
  endfunction

  // float times signed fixed, result with the fixed input's fraction plus extra bits, saturated. The product
  // is placed 27 bits up and shifted right once, and anything left above bit 26 saturates.
  function automatic logic signed [27:0] fp_scale(input logic [15:0] a, input logic signed [27:0] value,
                                                  input exponent_t extra);
    logic [26:0] absolute;
    logic [36:0] product;
    logic [63:0] shifted;
    logic [26:0] magnitude;
    exponent_t   right;
    if (a[9:0] == 0 || value == 0)
      return 28'sd0;
    absolute = (value < 0) ? 27'(-value) : 27'(value);
    product  = 37'(absolute) * 37'(a[9:0]);
    right    = 9'sd27 - (exponent_of(a) - 9'(BIAS) + extra);
    if (right < 0) begin
      magnitude = 27'h7ffffff;
    end else if (right > 9'sd63) begin
      magnitude = 27'd0;
    end else begin
      shifted   = {product, 27'd0} >> right;
      magnitude = (shifted[63:27] != 0) ? 27'h7ffffff : shifted[26:0];
    end
    return value < 0 ? -28'($signed({1'b0, magnitude})) : 28'($signed({1'b0, magnitude}));
  endfunction

  // state
  logic [21:0]        tau;       // Q6.16 measured codes, wraps with the period
  logic signed [27:0] mu;        // Q8.20 codes a word
  logic [15:0]        cov11, cov12, cov22;
  logic [9:0]         gear_left;
  logic               lock_gear;
  logic [6:0]         phase_only_left;
  logic [6:0]         past_bits;     // last seven decisions of the word before
  logic signed [15:0] taps [2:7];    // h_k / sigma, Q4.12
  logic [2:0]         tap_turn;      // the tap that this word adapts, 0 for h2
  logic [3:0][5:0]    code_fifo [CODE_WORDS];
  logic [5:0]         threshold_fifo [THRESHOLD_WORDS + 1];
  logic               was_idle;
  logic [15:0]        idle_words;
  logic [15:0]        idle_start22;
  logic [23:0]        idle_walk22;   // K_v22 summed over the idle words, Q4.20

  // 1/sigma in Q3.7, sigma in Q4.8 and at least a quarter step
  logic [9:0]  sigma_recip;
  logic [9:0]  inv_sigma;
  int          sigma_top;
  logic [11:0] sigma_clamped;

  always_comb begin
    sigma_clamped = (sigma_e < 12'd64) ? 12'd64 : sigma_e;
    sigma_top = 6;
    for (int i = 6; i < 12; i++)
      if (sigma_clamped[i]) sigma_top = i;
  end

  recip_table sigma_table (
    .index (6'(sigma_clamped >> (sigma_top - 6))),
    .value (sigma_recip)
  );

  assign inv_sigma = 10'((16'(sigma_recip) << (11 - sigma_top)) >> 6);

  // Gains of the two informative patterns in sigmas a code, Q3.7, and their squares, Q4.8
  logic signed [10:0] gain_rise, gain_fall;
  logic [11:0]        square_rise, square_fall;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_rise   <= '0;
      gain_fall   <= '0;
      square_rise <= '0;
      square_fall <= '0;
    end else if (word_enable) begin
      gain_rise   <= 11'((23'($signed(gamma_rise)) * 23'($signed({1'b0, inv_sigma}))) >>> 8);
      gain_fall   <= 11'((23'($signed(gamma_fall)) * 23'($signed({1'b0, inv_sigma}))) >>> 8);
      square_rise <= 12'((22'(gain_rise) * 22'(gain_rise)) >>> 6);
      square_fall <= 12'((22'(gain_fall) * 22'(gain_fall)) >>> 6);
    end
  end

  // Observations of one word
  logic               waking, folding;
  logic [3:0][5:0]    codes_used;
  logic [1:0][5:0]    thresholds_used;
  logic [22:0]        history;
  logic [31:0]        info;        // S, Q.16
  logic signed [27:0] weighted;    // b, Q.16
  logic [4:0]         informative;
  logic signed [4:0]  timing_votes;
  logic               code_far;

  assign waking  = was_idle && !idle;
  assign folding = obs_valid && !predict_only && !idle && !waking;
  assign history = {dec, past_bits};

  // per half word: (T - threshold) / sigma in Q.3 sigmas
  logic signed [7:0] level_term [2];

  always_comb
    for (int h = 0; h < 2; h++) begin
      logic signed [15:0] difference;
      logic signed [25:0] scaled;
      difference = 16'($signed({2'b00, target_level}) - $signed({2'b00, thresholds_used[h], 8'd0})) >>> 4;
      if (difference > 16'sd255)
        difference = 16'sd255;
      else if (difference < -16'sd256)
        difference = -16'sd256;
      scaled = (26'(difference) * 26'($signed({1'b0, inv_sigma}))) >>> 8;
      level_term[h] = (scaled > 26'sd127) ? 8'sd127 : (scaled < -26'sd128) ? -8'sd128 : 8'(scaled);
    end

  // per quarter: the applied code's phase less the estimate at the quarter's samples, Q4.4 codes
  logic signed [7:0] offset [4];
  logic [3:0]        offset_far;

  always_comb
    for (int q = 0; q < 4; q++) begin
      logic signed [21:0] measured, difference;
      logic signed [6:0]  correction;
      correction    = phase_correction[codes_used[q]];
      measured      = $signed({codes_used[q], 16'd0}) + (22'(correction) <<< 12);
      difference    = measured - $signed(tau) - 22'(mu >>> 8) * 22'(4 * q + 1);
      offset_far[q] = difference > $signed(22'(FAR_CODES) <<< 16) || difference < -$signed(22'(FAR_CODES) <<< 16);
      offset[q]     = offset_far[q] ? (difference < 0 ? -8'sd128 : 8'sd127) : 8'(difference >>> 12);
    end

  // per quarter and pattern: gain times offset, Q.3 sigmas
  logic signed [7:0] offset_term [4][2];

  always_comb
    for (int q = 0; q < 4; q++) begin
      logic signed [18:0] rise, fall;
      rise = (19'(gain_rise) * 19'(offset[q])) >>> 8;
      fall = (19'(gain_fall) * 19'(offset[q])) >>> 8;
      offset_term[q][0] = (rise > 19'sd127) ? 8'sd127 : (rise < -19'sd128) ? -8'sd128 : 8'(rise);
      offset_term[q][1] = (fall > 19'sd127) ? 8'sd127 : (fall < -19'sd128) ? -8'sd128 : 8'(fall);
    end

  // per sample: z = (T - threshold)/sigma + sum of h_k/sigma d[n-k] - gamma/sigma (c - tau), Q.3 sigmas
  logic [7:0][5:0] table_index;
  logic [7:0][7:0] table_score, table_weight;
  logic [7:0]      sample_used, sample_fall;

  always_comb
    for (int i = 0; i < 8; i++) begin
      logic signed [11:0] z, u;
      sample_used[i] = folding && history[7 + 2*i] && (history[6 + 2*i] != history[8 + 2*i]);
      sample_fall[i] = history[6 + 2*i];
      z = 12'(level_term[i/4]) - 12'(offset_term[i/2][sample_fall[i]]);
      for (int k = 2; k < 8; k++)
        z += history[7 + 2*i - k] ? 12'(taps[k] >>> 9) : -12'(taps[k] >>> 9);
      u = err[i] ? z : -z;
      table_index[i] = (u < -12'sd32) ? 6'd0 : (u > 12'sd31) ? 6'd63 : 6'(u + 12'sd32);
    end

  for (genvar i = 0; i < 8; i++) begin : sample_tables
    probit_table likelihood (
      .index  (table_index[i]),
      .score  (table_score[i]),
      .weight (table_weight[i])
    );
  end

  // sums of score and information for each pattern, then S and b
  logic signed [11:0] score_sum [2];
  logic [10:0]        weight_sum [2];
  logic signed [11:0] tap_sum;

  always_comb begin
    logic signed [8:0] score;
    for (int p = 0; p < 2; p++) begin
      score_sum[p]  = '0;
      weight_sum[p] = '0;
    end
    tap_sum       = '0;
    informative   = '0;
    timing_votes  = '0;
    code_far      = 1'b0;
    for (int i = 0; i < 8; i++) begin
      score = err[i] ? $signed({1'b0, table_score[i]}) : -$signed({1'b0, table_score[i]});
      if (sample_used[i]) begin
        score_sum[sample_fall[i]]  += 12'(score);
        weight_sum[sample_fall[i]] += 11'(table_weight[i]);
        tap_sum      += history[5 + 2*i - int'(tap_turn)] ? 12'(score) : -12'(score);
        code_far     |= offset_far[i/2];

        // a phase error shows as error-slicer signs that agree with the slope's sign
        informative  += 5'd1;
        timing_votes += (err[i] ^ (sample_fall[i] ? gain_fall[10] : gain_rise[10])) ? 5'sd1 : -5'sd1;
      end
    end

    weighted = (28'(23'(gain_rise) * 23'(score_sum[0])) + 28'(23'(gain_fall) * 23'(score_sum[1]))) <<< 4;
    info     = 32'(23'(square_rise) * 23'(weight_sum[0])) + 32'(23'(square_fall) * 23'(weight_sum[1]));
  end

  // Covariance and state update
  logic [15:0] prior11, prior12, prior22, wake22;
  logic [15:0] info_fp, ratio, gain1, gain2;
  logic [15:0] cov11_post, cov12_post, cov22_post;
  logic [15:0] kv11, kv12, kv22;
  logic [15:0] cov11_next, cov12_next, cov22_next;
  logic [9:0]  ratio_mantissa;
  logic [15:0] denominator;
  logic signed [27:0] tau_step, mu_step;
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

  // The search steps are clipped like mu_next, because the stepper's reach is 21.3 codes a word.
  always_comb begin
    case (search)
      2'd2:    mu_restart = mu_good + SEARCH_STEP;
      2'd3:    mu_restart = mu_good - SEARCH_STEP;
      default: mu_restart = mu_good;
    endcase
    if (mu_restart > MU_LIMIT)
      mu_restart = MU_LIMIT;
    else if (mu_restart < -MU_LIMIT)
      mu_restart = -MU_LIMIT;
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

  // P goes on one word at a time over idle, so P11 reaches T^2/4 and P12 zero after about 120 words. P22's
  // walk is also summed in fixed point, and on wake P22 is taken from that sum, because K_v22(16 UI) a word
  // rounds away in the 10-bit mantissa once P22 has grown. The walk over a microsecond of idle moves the
  // slope by up to about three times the spread that K_v gives, so the slope's prior is widened on wake.
  assign wake22 = fp_add(fp_add(idle_start22, fp_from_fixed(32'(idle_walk22), 20)), WAKE_SLOPE_SPREAD);

  always_comb begin
    prior11 = cov11;
    prior12 = cov12;
    prior22 = waking ? wake22 : cov22;

    info_fp     = fp_from_fixed(info, 16);
    denominator = fp_add(FP_ONE, fp_mul(info_fp, prior11));
  end

  recip_table ratio_table (
    .index (denominator[8:3]),
    .value (ratio_mantissa)
  );

  always_comb begin
    ratio = fp_pack(9'sd63 - exponent_of(denominator), ratio_mantissa);
    if (info == 0)
      ratio = FP_ONE;

    gain1 = fp_mul(prior11, ratio);
    gain2 = fp_mul(prior12, ratio);

    cov11_post = gain1;
    cov12_post = gain2;
    cov22_post = fp_sub(prior22, fp_mul(fp_mul(info_fp, prior12), gain2));

    kv11 = (gear_left != 0 && !idle) ? KV11_ACQ : KV11_TRACK;
    kv12 = (gear_left != 0 && !idle) ? KV12_ACQ : KV12_TRACK;
    kv22 = (gear_left != 0 && !idle) ? KV22_ACQ : KV22_TRACK;

    // one word ahead with A = [[1, 1], [0, 1]]
    cov11_next = fp_add(fp_add(cov11_post, fp_scale_power(cov12_post, 1)), fp_add(cov22_post, kv11));
    cov12_next = fp_add(fp_add(cov12_post, cov22_post), kv12);
    cov22_next = fp_add(cov22_post, kv22);

    // The phase is known only modulo a UI, so P11 stops at T^2/4. P12 goes to zero with it, because
    // clipping P11 alone leaves P indefinite.
    if (!fp_above(P11_START, cov11_next)) begin
      cov11_next = P11_START;
      cov12_next = '0;
    end

    // Outside idle P12 stays under P11/8, which keeps mu from following the phase noise.
    if (RATIO_SHIFT > 0 && !idle && fp_above(cov12_next, fp_scale_power(cov11_next, -9'(RATIO_SHIFT))))
      cov12_next = fp_scale_power(cov11_next, -9'(RATIO_SHIFT));

    // For the first words of the lock gear we pull in the phase alone, so a phase error that the signs
    // cannot yet remove is not read as a frequency error.
    if (phase_only_left != 0 && !idle)
      cov12_next = '0;

    tau_step = fp_scale(gain1, weighted, 0);
    mu_step  = fp_scale(gain2, weighted, 4);

    // In either gear mu moves at most 2^-GEAR_MU_STEP codes a word in one word, like the small integral
    // path of a bang-bang loop, so a few early signs cannot throw it to a false lock. After a wake, a run of
    // words without information lets P grow, and one sign far from its threshold could otherwise move mu by
    // more than a code a word and settle on a wrong slope.
    if (gear_left != 0 && mu_step > (28'sd1 <<< (20 - GEAR_MU_STEP)))
      mu_step = 28'sd1 <<< (20 - GEAR_MU_STEP);
    else if (gear_left != 0 && mu_step < -(28'sd1 <<< (20 - GEAR_MU_STEP)))
      mu_step = -(28'sd1 <<< (20 - GEAR_MU_STEP));

    mu_next = mu + mu_step;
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

  // eye count
  logic [3:0] word_ones, word_lows;
  logic [7:0] eye_samples, eye_lows, eye_samples_total, eye_lows_total;
  logic       eye_end, eye_clean, eye_closed;
  logic [1:0] clean_run;

  always_comb begin
    word_ones = '0;
    word_lows = '0;
    for (int i = 0; i < 8; i++)
      if (dec[2*i] && (history[6 + 2*i] != dec[2*i+1])) begin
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

  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tau             <= '0;
      mu              <= '0;
      mu_base         <= '0;
      cov11           <= P11_START;
      cov12           <= '0;
      cov22           <= P22_START;
      gear_left       <= '0;
      lock_gear       <= 1'b0;
      phase_only_left <= '0;
      past_bits       <= '0;
      was_idle        <= 1'b0;
      idle_words      <= '0;
      idle_start22    <= '0;
      idle_walk22     <= '0;
    end else if (word_enable) begin
      if (start) begin
        tau             <= {start_code, 16'd0};
        mu              <= '0;
        mu_base         <= '0;
        cov11           <= P11_START;
        cov12           <= '0;
        cov22           <= P22_START;
        gear_left       <= 10'(LOCK_GEAR);
        lock_gear       <= 1'b1;
        phase_only_left <= 7'(PHASE_ONLY);
        past_bits       <= '0;
        was_idle        <= 1'b0;
        idle_words      <= '0;
      end else if (idle) begin
        // the covariance goes on a word at a time while tau runs on at mu
        tau        <= tau + 22'(mu >>> 4);
        cov11      <= cov11_next;
        cov12      <= cov12_next;
        cov22      <= cov22_next;
        was_idle   <= 1'b1;
        if (!was_idle) begin
          idle_start22 <= cov22;
          idle_walk22  <= KV22_FIXED;
        end else if (idle_walk22 < 24'hffffff - KV22_FIXED) begin
          idle_walk22  <= idle_walk22 + KV22_FIXED;
        end
        if (idle_words != 16'hffff)
          idle_words <= idle_words + 16'd1;
      end else begin
        tau        <= tau_next;
        mu         <= mu_next;
        was_idle   <= 1'b0;
        idle_words <= '0;
        if (phase_only_left != 0)
          phase_only_left <= phase_only_left - 7'd1;
        if (lock_lost) begin
          mu              <= mu_restart;
          mu_base         <= mu_restart;
          cov11           <= P11_START;
          cov12           <= '0;
          cov22           <= P22_START;
          gear_left       <= 10'(LOCK_GEAR);
          lock_gear       <= 1'b1;
          phase_only_left <= 7'(PHASE_ONLY);
        end else begin
          cov11 <= cov11_next;
          cov12 <= cov12_next;
          cov22 <= cov22_next;
          if (waking) begin
            gear_left <= 10'(WAKE_GEAR);
            lock_gear <= 1'b0;
          end else if (gear_left != 0) begin
            gear_left <= gear_left - 10'd1;
          end
        end
        if (obs_valid)
          past_bits <= dec[15:9];
      end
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
    end else if (word_enable) begin
      if (start || waking || lock_lost) begin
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
  end

  // Cursor taps along the probit score, one accumulator a tap and one tap a word in turn
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 2; k < 8; k++)
        taps[k] <= '0;
      tap_turn <= '0;
    end else if (word_enable) begin
      if (start) begin
        for (int k = 2; k < 8; k++)
          taps[k] <= '0;
        tap_turn <= '0;
      end else if (folding) begin
        taps[int'(tap_turn) + 2] <= taps[int'(tap_turn) + 2] + (16'(tap_sum) <<< TAP_SHIFT);
        tap_turn <= (tap_turn == 3'd5) ? 3'd0 : tap_turn + 3'd1;
      end
    end
  end

  always_comb
    for (int k = 2; k < 8; k++)
      cursor_taps[k-2] = taps[k];

  // applied codes and thresholds wait here for their decisions
  always_ff @(posedge clk) begin
    if (word_enable) begin
      code_fifo[0]      <= code_applied;
      threshold_fifo[0] <= threshold;
      for (int i = 1; i < CODE_WORDS; i++)
        code_fifo[i] <= code_fifo[i-1];
      for (int i = 1; i <= THRESHOLD_WORDS; i++)
        threshold_fifo[i] <= threshold_fifo[i-1];
    end
  end

  // When CODE_STEPS is not a whole number of words, the samples of one word were taken with the last
  // codes of one record and the first codes of the next.
  if (CODE_STEPS < 4) begin : code_steps_check
    $error("a code can't set the samples of the word whose record it is in");
  end

  // A threshold changes half a word after a word boundary, between two half words of samples, so each half
  // word sees one threshold. THRESHOLD_STEPS counts from that change to the decisions, as CODE_STEPS does
  // from the ck2 edge that puts a code out.
  if (THRESHOLD_STEPS < 2 || THRESHOLD_STEPS % 2 != 0) begin : threshold_steps_check
    $error("a threshold must change between the half words of the samples it sets");
  end

  always_comb begin
    for (int q = 0; q < 4; q++)
      codes_used[q] = code_fifo[(CODE_STEPS - q + 3) / 4 - 1][(q - CODE_STEPS) & 3];
    for (int h = 0; h < 2; h++)
      thresholds_used[h] = threshold_fifo[(THRESHOLD_STEPS - 2 * h + 3) / 4];
  end

  // Predicted phase back to a code
  // The code is the last code whose measured phase is at or below the predicted phase, and the fraction is
  // the phase's place between that code and the next, so the stepper sees the interpolator's real step
  // sizes. A single correction read at the nearest code leaves up to 3.6 codes of error at ff, where the
  // phase bows by that much inside each quadrant, so the table is searched. Corrections lie within 4 codes,
  // so the search covers the predicted quadrant and four codes either side.
  localparam int WINDOW = 25;

  logic [21:0]        predicted;
  logic [5:0]         window_start, below;
  logic signed [11:0] window_phase [WINDOW];   // Q7.4 codes from the quadrant's first code
  logic signed [11:0] target, lower, upper;
  logic [4:0]         chosen;
  logic [11:0]        width;
  logic [21:0]        beyond;
  logic [9:0]         width_recip;
  logic [3:0]         width_top;
  logic [27:0]        fraction;

  always_comb begin
    predicted    = tau + 22'((36'(mu) * 36'(PREDICT_STEPS - 4)) >>> 6);
    window_start = {predicted[21:20], 4'd0} - 6'd4;
    target       = $signed({4'b0000, predicted[19:12]});
    for (int j = 0; j < WINDOW; j++)
      window_phase[j] = 12'sd16 * 12'(j - 4) + 12'($signed(phase_correction[window_start + 6'(j)]));

    chosen = '0;
    for (int j = 1; j < WINDOW - 1; j++)
      if (window_phase[j] <= target)
        chosen = 5'(j);
    below  = window_start + 6'(chosen);
    lower  = window_phase[chosen];
    upper  = window_phase[chosen + 5'd1];
    width  = (upper > lower) ? 12'(upper - lower) : 12'd0;
    beyond = 22'($signed({2'b00, predicted[19:0]}) - (22'(lower) <<< 12));

    width_top = '0;
    for (int i = 0; i < 12; i++)
      if (width[i]) width_top = 4'(i);
  end

  recip_table width_table (
    .index (width_top >= 4'd6 ? 6'(width >> (width_top - 4'd6)) : 6'(width << (4'd6 - width_top))),
    .value (width_recip)
  );

  always_comb begin
    // 1/width in codes is width_recip * 2^(-6 - width_top)
    fraction = (width == 0) ? 28'd0 : (28'(beyond[17:0]) * 28'(width_recip)) >> (5'd6 + 5'(width_top));
    if (beyond[21:18] != 0 || fraction > 28'hffff)
      fraction = 28'hffff;
  end

  assign phase     = {below, fraction[15:0]};
  assign slope     = mu;
  assign p11       = cov11;
  assign p12       = cov12;
  assign p22       = cov22;
  assign acquiring = gear_left != 0;
  assign checking  = gear_left == 0;

endmodule
