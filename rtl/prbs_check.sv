// Self-synchronising PRBS7 and PRBS31 checker
//
// While searching, the checker predicts every bit from the bits it has just received and
// locks after SYNC_WORDS words in a row without a mismatch. Once locked, its own register
// runs free from the state it locked on, so each received bit error counts once rather than
// once for every tap it passes. LOSS_WORDS words in a row with more than LOSS_BITS errors
// send it back to searching.

module prbs_check #(
  parameter int SYNC_WORDS = 4,
  parameter int LOSS_WORDS = 4,
  parameter int LOSS_BITS  = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_enable,  // high in the clk cycle that ends a word
  input  logic        enable,
  input  logic        long_pattern,  // 0: PRBS7, 1: PRBS31
  input  logic        valid,
  input  logic [15:0] word,          // bit 0 first in time
  input  logic        clear,         // zeroes the error count
  output logic        locked,
  output logic [15:0] errors         // bit errors while locked, saturating
);

  // newest bit in bit 0 of both registers
  logic [30:0] received, reference;
  logic [30:0] received_next, reference_next;
  logic [15:0] mismatch;
  logic [4:0]  mismatch_count;

  always_comb begin
    logic predicted;
    received_next  = received;
    reference_next = reference;
    mismatch       = '0;
    for (int i = 0; i < 16; i++) begin
      if (locked) begin
        predicted      = long_pattern ? reference_next[30] ^ reference_next[27]
                                      : reference_next[6] ^ reference_next[5];
        reference_next = {reference_next[29:0], predicted};
      end else begin
        predicted = long_pattern ? received_next[30] ^ received_next[27]
                                 : received_next[6] ^ received_next[5];
      end
      mismatch[i]   = word[i] ^ predicted;
      received_next = {received_next[29:0], word[i]};
    end

    mismatch_count = '0;
    for (int i = 0; i < 16; i++)
      mismatch_count = mismatch_count + 5'(mismatch[i]);
  end

  // lock state
  logic [2:0]  clean_words, bad_words;
  logic        history_live;
  logic [16:0] errors_sum;

  // An all-zero history predicts zeros forever, so a dead input must never lock.
  assign history_live = long_pattern ? (received_next != '0) : (received_next[6:0] != '0);
  assign errors_sum   = 17'(errors) + 17'(mismatch_count);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received    <= '0;
      reference   <= '0;
      locked      <= 1'b0;
      clean_words <= '0;
      bad_words   <= '0;
      errors      <= '0;
    end else if (word_enable) begin
      if (clear)
        errors <= '0;

      if (!enable) begin
        locked      <= 1'b0;
        clean_words <= '0;
        bad_words   <= '0;
      end else if (valid) begin
        received <= received_next;

        if (!locked) begin
          if (mismatch_count == 0 && history_live) begin
            if (int'(clean_words) + 1 >= SYNC_WORDS) begin
              locked    <= 1'b1;
              reference <= received_next;
              bad_words <= '0;
            end else begin
              clean_words <= clean_words + 3'd1;
            end
          end else begin
            clean_words <= '0;
          end
        end else begin
          reference <= reference_next;
          if (!clear)
            errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];

          if (int'(mismatch_count) > LOSS_BITS) begin
            if (int'(bad_words) + 1 >= LOSS_WORDS) begin
              locked      <= 1'b0;
              clean_words <= '0;
            end else begin
              bad_words <= bad_words + 3'd1;
            end
          end else begin
            bad_words <= '0;
          end
        end
      end
    end
  end

endmodule
