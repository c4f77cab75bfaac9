// PRBS7 or PRBS31 pattern, sixteen bits a word with bit 0 first in time

module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_enable,  // high in the clk cycle that ends a word
  input  logic        enable,
  input  logic        long_pattern,  // 0: PRBS7 (x^7 + x^6 + 1), 1: PRBS31 (x^31 + x^28 + 1)
  output logic [15:0] word
);

  // newest bit in state[0]
  logic [30:0] state, state_next;
  logic [15:0] bits_next;

  always_comb begin
    state_next = state;
    for (int i = 0; i < 16; i++) begin
      if (long_pattern)
        bits_next[i] = state_next[30] ^ state_next[27];
      else
        bits_next[i] = state_next[6] ^ state_next[5];
      state_next = {state_next[29:0], bits_next[i]};
    end
  end

  // Every state bit starts at one, so both patterns start from their all-ones state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '1;
      word  <= '0;
    end else if (word_enable) begin
      if (enable) begin
        state <= state_next;
        word  <= bits_next;
      end
    end
  end

endmodule
