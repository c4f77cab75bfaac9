// Bring-up sequencer and status flags
//
// After reset the sequencer waits for the clocks to settle and for transitions in both
// slicer streams, acquires the target level with the estimator held, then starts the
// estimator and waits for its lock detector. Locked, it tracks with cursor windows until
// lock is lost or idle is requested, and after idle it waits for the estimator to lock
// again. Every waiting step has a time-out, and the three flags report why bring-up stalls.

module sequencer #(
  parameter int SETTLE_WORDS    = 16,    // divider and demux pipeline after reset
  parameter int QUIET_WORDS     = 256,   // a stream without transitions this long raises the flag
  parameter int LEVEL_MIN_WORDS = 64,
  parameter int LEVEL_WORDS     = 512,   // level acquisition time-out
  parameter int LOCK_WORDS      = 4096,  // timing acquisition and wake time-out
  parameter int WAKE_MIN_WORDS  = 32,    // shortest wake before tracking resumes
  parameter int EYE_MIN_CODE    = 8,     // about 22 mV, under the 30 mV half eye of the slowest lane
  parameter int IDLE_WORDS      = 65535  // the longest idle that the estimator's count carries
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_enable,  // high in the clk cycle that ends a word
  input  logic        restart,
  input  logic        idle_request,
  input  logic [15:0] dec,
  input  logic        level_settled,
  input  logic        level_at_rail,
  input  logic [5:0]  h0_code,
  input  logic        estimator_locked,
  output logic [2:0]  state,
  output logic        adapt_start,
  output logic        estimator_start,
  output logic        estimator_idle,
  output logic        follow,            // the stepper follows the estimator
  output logic        observe_levels,
  output logic        observe_timing,
  output logic        windows,
  output logic        tracking,
  output logic        flag_no_transitions,
  output logic        flag_level_rail,
  output logic        flag_no_lock
);

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] LEVEL  = 3'd2;
  localparam logic [2:0] TIMING = 3'd3;
  localparam logic [2:0] TRACK  = 3'd4;
  localparam logic [2:0] IDLE   = 3'd5;
  localparam logic [2:0] WAKE   = 3'd6;

  localparam int COUNT_LIMIT = (IDLE_WORDS > LOCK_WORDS) ? IDLE_WORDS : LOCK_WORDS;
  localparam int COUNT_BITS  = $clog2(COUNT_LIMIT + 1);

  logic [COUNT_BITS-1:0] words;
  logic [2:0]            state_next;
  logic                  adapt_start_next, estimator_start_next, lock_failed, eye_open;

  // transition monitor, even and odd streams counted apart
  logic [8:0] even_quiet, odd_quiet;
  logic       last_even, last_odd, even_moved, odd_moved;
  logic       seen_even, seen_odd, monitoring;

  always_comb begin
    logic [7:0] even_bits, odd_bits;
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = dec[2*i];
      odd_bits[i]  = dec[2*i + 1];
    end
    even_moved = (even_bits != {8{last_even}});
    odd_moved  = (odd_bits != {8{last_odd}});
  end

  assign monitoring = state != RESET && state != IDLE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      even_quiet <= '0;
      odd_quiet  <= '0;
      last_even  <= 1'b0;
      last_odd   <= 1'b0;
    end else if (word_enable) begin
      if (monitoring) begin
        last_even  <= dec[14];
        last_odd   <= dec[15];
        even_quiet <= even_moved ? 9'd0 : even_quiet + 9'(even_quiet < 9'(QUIET_WORDS));
        odd_quiet  <= odd_moved ? 9'd0 : odd_quiet + 9'(odd_quiet < 9'(QUIET_WORDS));
      end
    end
  end

  assign eye_open = !flag_no_transitions && h0_code >= 6'(EYE_MIN_CODE);

  // steps
  always_comb begin
    state_next           = state;
    adapt_start_next     = 1'b0;
    estimator_start_next = 1'b0;
    lock_failed          = 1'b0;

    case (state)
      RESET:
        state_next = SETTLE;

      // Waiting for input has no end, so its time-out is the no-transition flag.
      SETTLE:
        if (int'(words) >= SETTLE_WORDS && seen_even && seen_odd) begin
          state_next       = LEVEL;
          adapt_start_next = 1'b1;
        end

      LEVEL:
        if ((int'(words) >= LEVEL_MIN_WORDS && level_settled) || int'(words) >= LEVEL_WORDS) begin
          state_next           = TIMING;
          estimator_start_next = 1'b1;
        end

      // A lane without transitions or with a target level far under the smallest eye is never
      // taken as locked, whatever the detector says, because the signs of noise balance as in lock.
      // The time-out only raises the flag. map_est restarts its own gear after windows without
      // lock, and a restart from here would throw away a loop that tracks but has not yet shown it.
      TIMING:
        if (idle_request)
          state_next = IDLE;
        else if (estimator_locked && words != 0 && eye_open)
          state_next = TRACK;
        else if (int'(words) >= LOCK_WORDS)
          lock_failed = 1'b1;

      TRACK:
        if (idle_request)
          state_next = IDLE;
        else if (!estimator_locked || !eye_open)
          state_next = TIMING;

      // Past the estimator's count the carried covariance is too small, so a long idle ends
      // in a fresh acquisition rather than a wake.
      IDLE:
        if (!idle_request && int'(words) >= IDLE_WORDS) begin
          state_next           = TIMING;
          estimator_start_next = 1'b1;
        end else if (!idle_request) begin
          state_next = WAKE;
        end

      WAKE:
        if (idle_request)
          state_next = IDLE;
        else if (int'(words) >= WAKE_MIN_WORDS && estimator_locked && eye_open)
          state_next = TRACK;
        else if (int'(words) >= LOCK_WORDS) begin
          state_next  = TIMING;
          lock_failed = 1'b1;
        end

      default:
        state_next = RESET;
    endcase

    if (restart)
      state_next = SETTLE;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= RESET;
      words           <= '0;
      adapt_start     <= 1'b0;
      estimator_start <= 1'b0;
      seen_even       <= 1'b0;
      seen_odd        <= 1'b0;
      flag_no_lock    <= 1'b0;
    end else if (word_enable) begin
      state           <= state_next;
      adapt_start     <= adapt_start_next && !restart;
      estimator_start <= estimator_start_next && !restart;

      if (state_next != state || estimator_start_next)
        words <= '0;
      else if (int'(words) < COUNT_LIMIT)
        words <= words + 1'b1;

      if (state_next == SETTLE && state != SETTLE) begin
        seen_even <= 1'b0;
        seen_odd  <= 1'b0;
      end else if (state == SETTLE) begin
        seen_even <= seen_even || even_moved;
        seen_odd  <= seen_odd || odd_moved;
      end

      if (lock_failed)
        flag_no_lock <= 1'b1;
      else if (state_next == TRACK || restart)
        flag_no_lock <= 1'b0;
    end
  end

  // controls
  assign follow         = state == TIMING || state == TRACK || state == IDLE || state == WAKE;
  assign observe_timing = state == TIMING || state == TRACK || state == WAKE;
  assign observe_levels = state == LEVEL || observe_timing;
  assign windows        = state == TRACK;
  assign estimator_idle = state == IDLE;
  assign tracking       = state == TRACK;

  // flags
  // A dead input reads as a steady pattern from the slicers' offsets, and the target level
  // then runs down to zero, so a zero level counts as no transitions as well.
  assign flag_no_transitions = even_quiet >= 9'(QUIET_WORDS) || odd_quiet >= 9'(QUIET_WORDS)
                               || (state != RESET && state != SETTLE && h0_code == 6'd0);
  assign flag_level_rail     = level_at_rail && state != RESET && state != SETTLE;

endmodule
