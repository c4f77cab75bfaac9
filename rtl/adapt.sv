// Target level and first-cursor adaptation for the error slicer
//
// Sign-sign LMS on even samples decided +1 moves the target level towards the main cursor h0,
// because the four ISI patterns around it are symmetric. filter_depth can restrict the samples to
// those with d[n-2] (and d[n-3]) also +1, which puts the level at h0 + h2 (+ h3) and lets the
// estimator fold in only samples of that pattern. In tracking, two words in every 32 switch the
// error slicer to the level of d[n-1] = +1 (h0 + h1) or of d[n+1] = +1 (h0 + h-1) in turn, the
// first word settling thr_dac and the second adapting the level. Eye windows put the threshold at
// half the target level for the lock detector.

module adapt #(
  parameter int FAST_WORDS     = 256,
  parameter int START_CODE     = 32,
  parameter int DECISION_DELAY = 2    // words from a thr_code word to the decisions taken in it
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_enable,  // high in the clk cycle that ends a word
  input  logic        start,          // one cycle: levels to START_CODE, coarse steps
  input  logic        windows,        // run the cursor windows
  input  logic        eye_checks,     // run the eye windows
  input  logic        obs_valid,
  input  logic [1:0]  filter_depth,   // earlier decisions that must be +1: none, d[n-2], d[n-2] and d[n-3]
  input  logic [15:0] dec,
  input  logic [7:0]  err,
  output logic [7:0]  matched,        // even samples of the observed word with that pattern
  output logic signed [8:0] level_offset,  // threshold less target level of the observed word, Q.8 steps
  output logic [13:0] level_fine,     // target level, Q.8 DAC steps
  output logic [5:0]  thr_code,       // thr_dac code for the word now starting
  output logic [5:0]  h0_code,
  output logic [5:0]  post_code,
  output logic [5:0]  pre_code,
  output logic        predict_only,   // the observed word was taken in a window
  output logic        eye_word,       // the observed word was counted in an eye window
  output logic        at_rail,
  output logic        settled
);

  localparam int CURSOR_FAST_WINDOWS = 16;

  // levels in codes with 8 fraction bits
  logic [13:0] target_level, post_level, pre_level;
  logic [9:0]  fast_left;
  logic [4:0]  cursor_fast_left;
  logic        cursors_live;
  logic [2:0]  last_bits;             // dec[15:13] of the word before

  // window schedule of the word now on thr_code
  logic [4:0] slot;
  logic       pre_turn;
  logic       windows_on, eye_on;
  logic [7:0] dither;
  logic [3:0] first_eye, second_eye;
  logic       cursor_now, eye_first_now, eye_second_now, eye_now, second_now;

  // the same schedule as seen with the decisions
  logic [DECISION_DELAY-1:0] seen_window, seen_second, seen_pre, seen_eye;
  logic signed [8:0]         seen_offset [DECISION_DELAY];
  logic signed [8:0]         offset_now;

  logic observed_window, observed_second, observed_pre, observed_eye;
  assign observed_window = seen_window[DECISION_DELAY-1];
  assign observed_second = seen_second[DECISION_DELAY-1];
  assign observed_pre    = seen_pre[DECISION_DELAY-1];
  assign observed_eye    = seen_eye[DECISION_DELAY-1];

  function automatic logic [5:0] rounded(input logic [13:7] value);
    return (value[13:8] == 6'd63) ? 6'd63 : value[13:8] + 6'(value[7]);
  endfunction

  function automatic logic [13:0] moved(input logic [13:0] value, input logic signed [4:0] votes,
                                        input logic [8:0] step);
    logic signed [16:0] next;
    next = $signed({3'b000, value}) + 17'(votes) * $signed({8'd0, step});
    if (next < 0)
      return '0;
    if (next > 17'sd16383)
      return 14'd16383;
    return next[13:0];
  endfunction

  // votes of one word
  logic signed [4:0] target_votes, post_votes, pre_votes;

  // history[k + 3] is dec[k], and history[2:0] the last three decisions of the word before
  logic [18:0] history;
  assign history = {dec, last_bits};

  always_comb begin
    logic earlier, present, later;
    target_votes = '0;
    post_votes   = '0;
    pre_votes    = '0;
    for (int i = 0; i < 8; i++) begin
      earlier    = history[2*i + 2];
      present    = history[2*i + 3];
      later      = history[2*i + 4];
      matched[i] = (filter_depth < 2'd1 || history[2*i + 1]) && (filter_depth < 2'd2 || history[2*i]);
      if (present && matched[i])
        target_votes = err[i] ? target_votes + 5'sd1 : target_votes - 5'sd1;
      if (present && earlier && matched[i])
        post_votes = err[i] ? post_votes + 5'sd1 : post_votes - 5'sd1;
      if (present && later && matched[i])
        pre_votes = err[i] ? pre_votes + 5'sd1 : pre_votes - 5'sd1;
    end
  end

  // level updates
  logic [8:0] target_step, cursor_step;
  assign target_step = (fast_left != 0) ? 9'd64 : 9'd8;
  assign cursor_step = (cursor_fast_left != 0) ? 9'd64 : 9'd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target_level     <= 14'(START_CODE) << 8;
      post_level       <= 14'(START_CODE) << 8;
      pre_level        <= 14'(START_CODE) << 8;
      fast_left        <= '0;
      cursor_fast_left <= '0;
      cursors_live     <= 1'b0;
      last_bits        <= '0;
    end else if (word_enable) begin
      if (start) begin
        target_level     <= 14'(START_CODE) << 8;
        post_level       <= 14'(START_CODE) << 8;
        pre_level        <= 14'(START_CODE) << 8;
        fast_left        <= 10'(FAST_WORDS);
        cursor_fast_left <= 5'(CURSOR_FAST_WINDOWS);
        cursors_live     <= 1'b0;
        last_bits        <= '0;
      end else begin
        if (windows)
          cursors_live <= 1'b1;

        if (obs_valid) begin
          last_bits <= dec[15:13];
          if (!observed_window) begin
            target_level <= moved(target_level, target_votes, target_step);
            if (fast_left != 0)
              fast_left <= fast_left - 10'd1;
          end else if (observed_second && !observed_eye && observed_pre) begin
            pre_level <= moved(pre_level, pre_votes, cursor_step);
          end else if (observed_second && !observed_eye) begin
            post_level <= moved(post_level, post_votes, cursor_step);
            if (cursor_fast_left != 0)
              cursor_fast_left <= cursor_fast_left - 5'd1;
          end
        end

        // cursor levels start from the target level when the first window opens
        if (!cursors_live && !windows) begin
          post_level <= target_level;
          pre_level  <= target_level;
        end
      end
    end
  end

  // Window schedule
  // A cycle is 32 words. In tracking the cursor window takes its first two words, and outside
  // tracking an eye window starts at a random slot of the first half. A second eye window starts
  // at a random slot of the second half, in every cycle before lock and every other cycle in
  // tracking, where every word without a window counts towards the phase. The random start keeps a
  // phase that slips by a whole number of codes a word from showing the eye windows the same place
  // in the UI every time. An eye window is three words, one to let thr_dac settle and two that are
  // counted.
  function automatic logic in_eye(input logic [3:0] place, input logic [3:0] first);
    return place >= first && place <= first + 4'd2;
  endfunction

  assign cursor_now     = windows_on && slot < 5'd2;
  assign eye_first_now  = eye_on && !windows_on && slot[4] == 1'b0 && in_eye(slot[3:0], first_eye);
  assign eye_second_now = eye_on && (!windows_on || pre_turn) && slot[4] == 1'b1 && in_eye(slot[3:0], second_eye);
  assign eye_now        = eye_first_now || eye_second_now;
  assign second_now     = (cursor_now && slot == 5'd1) || (eye_first_now && slot[3:0] != first_eye)
                       || (eye_second_now && slot[3:0] != second_eye);

  function automatic logic [3:0] start_slot(input logic [3:0] value);
    return (value > 4'd13) ? value - 4'd8 : value;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot        <= '0;
      pre_turn    <= 1'b0;
      windows_on  <= 1'b0;
      eye_on      <= 1'b0;
      dither      <= 8'h5a;
      first_eye   <= 4'd3;
      second_eye  <= 4'd9;
      seen_window <= '0;
      seen_second <= '0;
      seen_pre    <= '0;
      seen_eye    <= '0;
      for (int k = 0; k < DECISION_DELAY; k++)
        seen_offset[k] <= '0;
    end else if (word_enable) begin
      windows_on <= windows;
      eye_on     <= eye_checks;
      dither     <= {dither[6:0], dither[7] ^ dither[5] ^ dither[4] ^ dither[3]};

      // a change of the windows in use starts a new cycle
      if ((windows || eye_checks) && windows == windows_on && eye_checks == eye_on) begin
        slot <= slot + 5'd1;
        if (slot == 5'd31 && windows_on)
          pre_turn <= ~pre_turn;
      end else begin
        slot <= '0;
      end
      if (slot == 5'd31 || !(windows_on || eye_on)) begin
        first_eye  <= start_slot(dither[3:0]);
        second_eye <= start_slot(dither[7:4]);
      end

      for (int k = DECISION_DELAY - 1; k > 0; k--) begin
        seen_window[k] <= seen_window[k-1];
        seen_second[k] <= seen_second[k-1];
        seen_pre[k]    <= seen_pre[k-1];
        seen_eye[k]    <= seen_eye[k-1];
        seen_offset[k] <= seen_offset[k-1];
      end
      seen_window[0] <= cursor_now || eye_now;
      seen_second[0] <= second_now;
      seen_pre[0]    <= pre_turn;
      seen_eye[0]    <= eye_now;
      seen_offset[0] <= offset_now;
    end
  end

  // settling of the target level
  // The coarse steps dither by up to two codes a word about the level, so the level counts as
  // settled when it ends a block of 16 observed words within two codes of where it began.
  logic [3:0] block_words;
  logic [5:0] block_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_words <= '0;
      block_code  <= 6'(START_CODE);
      settled     <= 1'b0;
    end else if (word_enable) begin
      if (start) begin
        block_words <= '0;
        block_code  <= 6'(START_CODE);
        settled     <= 1'b0;
      end else if (obs_valid && !observed_window) begin
        block_words <= block_words + 4'd1;
        if (block_words == 4'd15) begin
          block_code <= h0_code;
          settled    <= (7'(h0_code) <= 7'(block_code) + 7'd2) && (7'(block_code) <= 7'(h0_code) + 7'd2);
        end
      end
    end
  end

  assign level_fine   = target_level;
  assign h0_code      = rounded(target_level[13:7]);
  assign post_code    = rounded(post_level[13:7]);
  assign pre_code     = rounded(pre_level[13:7]);
  assign at_rail      = (h0_code == 6'd0) || (h0_code == 6'd63);
  assign predict_only = observed_window;
  assign level_offset = seen_offset[DECISION_DELAY-1];

  // The threshold is the level rounded to a whole DAC step, so it sits up to half a step off the
  // level that the samples straddle. map_est adds the difference back into each sign, because a
  // threshold that flips between two steps otherwise reads as a phase error of up to a code.
  always_comb begin
    logic signed [15:0] difference;
    difference = $signed({2'b00, h0_code, 8'd0}) - $signed({2'b00, target_level});
    if (difference > 16'sd255)
      offset_now = 9'sd255;
    else if (difference < -16'sd255)
      offset_now = -9'sd255;
    else
      offset_now = 9'(difference);
  end
  assign eye_word     = observed_window && observed_second && observed_eye;

  always_comb begin
    if (cursor_now)
      thr_code = pre_turn ? pre_code : post_code;
    else if (eye_now)
      thr_code = h0_code >> 1;
    else
      thr_code = h0_code;
  end

endmodule
