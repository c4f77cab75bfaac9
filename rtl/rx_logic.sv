// Receive lane logic in the recovered clock domain
//
// deser2 makes 16-bit words from the three 2 Gb/s slicer streams, with a word enable and the
// 1 GHz word clock for the user, and the stepper plans the interpolator's bus states once a word
// and puts one out at every ck2 edge. Everything runs on ck2, and the word-rate blocks load once
// a word on the word enable: the sequencer brings the lane up, adapt sets the error slicer's
// levels, map_est estimates the sampling phase from them, and the PRBS blocks and registers serve
// test.

module rx_logic #(
  parameter int PREDICT_STEPS   = 17,  // code steps from a word's samples to the codes they set
  parameter int CODE_STEPS      = 9,   // code steps from a code to the decisions taken with it
  parameter int THRESHOLD_STEPS = 6,   // code steps from a threshold to the decisions taken with it
  parameter int CODE_DELAY      = 1    // words from a threshold word to its decisions
) (
  input  logic        ck2,
  input  logic        rst_n,
  input  logic [3:0]  ev,
  input  logic [3:0]  od,
  input  logic [3:0]  er,
  input  logic        idle_req,
  output logic [1:0]  pi_q,
  output logic [15:0] pi_w,
  output logic [5:0]  thr_code,
  output logic        word_clk,
  output logic [15:0] word,
  output logic        locked,
  output logic        flag_no_transitions,
  output logic        flag_level_rail,
  output logic        flag_no_lock,
  input  logic        reg_write,
  input  logic [7:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  // reset, asserted at once and released on ck2
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // idle request from outside the ck2 domain
  logic       word_enable;
  logic [1:0] idle_sync;

  always_ff @(posedge ck2 or negedge reset_n)
    if (!reset_n)
      idle_sync <= '0;
    else if (word_enable)
      idle_sync <= {idle_sync[0], idle_req};

  // registers
  logic              idle_mode, force_mode, pattern_mode, pattern_long, restart, error_clear;
  logic [1:0]        check_mode;
  logic [5:0]        start_code, force_code;
  logic [11:0]       sigma_e;
  logic [9:0]        slope_factor;
  logic [11:0]       main_slope;
  logic [1:0]        filter_depth;
  logic [63:0][6:0]  phase_correction;

  // word path and stepper
  logic [15:0]        dec;
  logic [7:0]         err;
  logic [3:0][5:0]    codes;
  logic [5:0]         code;
  logic [21:0]        target_phase;
  logic signed [27:0] target_slope;

  // estimator
  logic [11:0]        gamma_rise, gamma_fall;
  logic [21:0]        est_phase;
  logic signed [27:0] est_slope;
  logic [15:0]        p11, p12, p22;
  logic               acquiring, checking, est_locked;

  // levels
  localparam int START_LEVEL = 32;

  logic [5:0] level_code, h0_code, post_code, pre_code;
  logic [7:0]        matched;
  logic signed [8:0] level_offset;
  logic [13:0]       target_level;
  logic [5:0][15:0]  cursor_taps;
  logic       predict_only, eye_word, at_rail, level_settled;

  // sequencer
  logic [2:0] state;
  logic       adapt_start, est_start, est_idle, follow, observe_levels, observe_timing;
  logic       windows, tracking;

  // test
  logic [15:0] pattern, prbs_errors;
  logic        prbs_locked;

  deser2 serdes (
    .ck2         (ck2),
    .rst_n       (reset_n),
    .ev          (ev),
    .od          (od),
    .er          (er),
    .word_clk    (word_clk),
    .word_enable (word_enable),
    .dec         (dec),
    .err         (err)
  );

  stepper code_stepper (
    .ck2         (ck2),
    .rst_n       (reset_n),
    .word_enable (word_enable),
    .phase       (target_phase),
    .slope       (target_slope),
    .codes       (codes),
    .code        (code),
    .pi_q        (pi_q),
    .pi_w        (pi_w)
  );

  // stepper target
  // The register settings that steer it are moved to the word rate first, as the stepper plans
  // from its target at word boundaries only and map_est starts from the same first code.
  logic       forced;
  logic [5:0] forced_code, first_code;

  always_ff @(posedge ck2 or negedge reset_n)
    if (!reset_n)
      {forced, forced_code, first_code} <= '0;
    else if (word_enable)
      {forced, forced_code, first_code} <= {force_mode, force_code, start_code};

  always_comb begin
    if (forced) begin
      target_phase = {forced_code, 16'd0};
      target_slope = '0;
    end else if (follow) begin
      target_phase = est_phase;
      target_slope = est_slope;
    end else begin
      target_phase = {first_code, 16'd0};
      target_slope = '0;
    end
  end

  sequencer control (
    .clk                 (ck2),
    .rst_n               (reset_n),
    .word_enable         (word_enable),
    .restart             (restart),
    .idle_request        (idle_sync[1] || idle_mode),
    .dec                 (dec),
    .level_settled       (level_settled),
    .level_at_rail       (at_rail),
    .h0_code             (h0_code),
    .estimator_locked    (est_locked),
    .state               (state),
    .adapt_start         (adapt_start),
    .estimator_start     (est_start),
    .estimator_idle      (est_idle),
    .follow              (follow),
    .observe_levels      (observe_levels),
    .observe_timing      (observe_timing),
    .windows             (windows),
    .tracking            (tracking),
    .flag_no_transitions (flag_no_transitions),
    .flag_level_rail     (flag_level_rail),
    .flag_no_lock        (flag_no_lock)
  );

  adapt #(.START_CODE(START_LEVEL), .DECISION_DELAY(CODE_DELAY + 1)) level (
    .clk          (ck2),
    .rst_n        (reset_n),
    .word_enable  (word_enable),
    .start        (adapt_start),
    .windows      (windows),
    .eye_checks   (observe_timing && checking),
    .obs_valid    (observe_levels),
    .filter_depth (filter_depth),
    .dec          (dec),
    .err          (err),
    .matched      (matched),
    .level_offset (level_offset),
    .level_fine   (target_level),
    .thr_code     (level_code),
    .h0_code      (h0_code),
    .post_code    (post_code),
    .pre_code     (pre_code),
    .predict_only (predict_only),
    .eye_word     (eye_word),
    .at_rail      (at_rail),
    .settled      (level_settled)
  );

  // thresholds change with the code words
  always_ff @(posedge ck2 or negedge reset_n)
    if (!reset_n)
      thr_code <= 6'(START_LEVEL);
    else if (!word_enable)
      thr_code <= level_code;

  gamma_table gains (
    .clk          (ck2),
    .rst_n        (reset_n),
    .word_enable  (word_enable),
    .h0_code      (h0_code),
    .post_code    (post_code),
    .pre_code     (pre_code),
    .slope_factor (slope_factor),
    .main_slope   (main_slope),
    .gamma_rise   (gamma_rise),
    .gamma_fall   (gamma_fall)
  );

  // A plan goes out one state a ck2 edge, at the four edges after the boundary that loads it,
  // the falling one first. In the lane a code first sets the even sample up to seven clk periods
  // after the ck2 edge that puts it out, so a word read at a word boundary was sampled with the
  // last code of one plan and the first three of the next, and CODE_STEPS is 9. The estimate
  // updated with that word sets codes 17 code steps after the ones it was sampled with. Thresholds
  // change half a word after a boundary, with a plan's second code, and THRESHOLD_STEPS is 6. They
  // reach the slicer half a word into the word, which the settle word of every eye window covers.
  map_est #(.PREDICT_STEPS(PREDICT_STEPS), .CODE_STEPS(CODE_STEPS), .THRESHOLD_STEPS(THRESHOLD_STEPS)) estimator (
    .clk          (ck2),
    .rst_n        (reset_n),
    .word_enable  (word_enable),
    .start        (est_start),
    .start_code   (first_code),
    .idle         (est_idle),
    .code_applied (codes),
    .obs_valid    (observe_timing),
    .predict_only (predict_only),
    .eye_word     (eye_word),
    .target_level (target_level),
    .threshold    (thr_code),
    .dec          (dec),
    .err          (err),
    .sigma_e      (sigma_e),
    .gamma_rise       (gamma_rise),
    .gamma_fall       (gamma_fall),
    .phase_correction (phase_correction),
    .phase        (est_phase),
    .slope        (est_slope),
    .p11          (p11),
    .p12          (p12),
    .p22          (p22),
    .acquiring    (acquiring),
    .checking     (checking),
    .locked       (est_locked),
    .cursor_taps  (cursor_taps)
  );

  // test pattern and checker
  prbs_gen pattern_source (
    .clk          (ck2),
    .rst_n        (reset_n),
    .word_enable  (word_enable),
    .enable       (pattern_mode),
    .long_pattern (pattern_long),
    .word         (pattern)
  );

  prbs_check pattern_check (
    .clk          (ck2),
    .rst_n        (reset_n),
    .word_enable  (word_enable),
    .enable       (check_mode != 2'd0),
    .long_pattern (check_mode == 2'd2),
    .valid        (!est_idle),
    .word         (dec),
    .clear        (error_clear),
    .locked       (prbs_locked),
    .errors       (prbs_errors)
  );

  always_ff @(posedge ck2 or negedge reset_n)
    if (!reset_n)
      word <= '0;
    else if (word_enable)
      word <= pattern_mode ? pattern : dec;

  assign locked = tracking;

  regs registers (
    .ck2           (ck2),
    .rst_n         (reset_n),
    .reg_write     (reg_write),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .idle_mode     (idle_mode),
    .force_mode    (force_mode),
    .check_mode    (check_mode),
    .pattern_mode  (pattern_mode),
    .pattern_long  (pattern_long),
    .restart       (restart),
    .error_clear   (error_clear),
    .start_code    (start_code),
    .force_code    (force_code),
    .sigma_e       (sigma_e),
    .slope_factor  (slope_factor),
    .main_slope    (main_slope),
    .filter_depth  (filter_depth),
    .phase_correction (phase_correction),
    .state         (state),
    .locked        (est_locked),
    .acquiring     (acquiring),
    .prbs_locked   (prbs_locked),
    .level_settled (level_settled),
    .flags         ({flag_no_lock, flag_level_rail, flag_no_transitions}),
    .h0_code       (h0_code),
    .post_code     (post_code),
    .pre_code      (pre_code),
    .thr_code      (thr_code),
    .code          (code),
    .prbs_errors   (prbs_errors),
    .p11           (p11),
    .p12           (p12),
    .p22           (p22),
    .slope         (est_slope[27:12])
  );

endmodule
