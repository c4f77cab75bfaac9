// Last 2:1 stage and word enable
//
// Two 4-bit groups of each 2 Gb/s stream, plus the first odd bit of the group after them,
// make one 16-bit word at 1 GHz, in which bit 2i is an even sample and bit 2i+1 the odd
// sample after it. Every register of the lane logic runs on ck2, and the word-rate ones load
// only when word_enable is high, in the ck2 cycle that ends a word.

module deser2 (
  input  logic               ck2,
  input  logic               rst_n,       // released on ck2
  input  logic [3:0]         ev,
  input  logic [3:0]         od,
  input  logic [3:0]         er,
  output logic               word_clk,    // for the user, clocks nothing here
  output logic               word_enable,
  output logic [15:0]        dec,
  output logic [7:0]         err
);

  // word clock and word enable
  // The two toggle in opposite phase. word_clk only drives the port, and every word-rate
  // register takes word_enable, so the clock tree has one root.
  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n) begin
      word_clk    <= 1'b0;
      word_enable <= 1'b1;
    end else begin
      word_clk    <= ~word_clk;
      word_enable <= ~word_enable;
    end

  // stream groups
  // Every register the word is read from changes half a word away from the word boundary:
  // the first group is moved on at the ck2 edge after the boundary, together with the second
  // group straight from the pins, and the odd bit after them is taken on the falling ck2 edge
  // before the boundary. The word is therefore read one ck2 period after its last group was
  // launched.
  logic [3:0] even_held, odd_held, error_held;
  logic [3:0] even_first, odd_first, error_first;
  logic [3:0] even_second, odd_second, error_second;
  logic       odd_after;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      {even_held, odd_held, error_held}       <= '0;
      {even_first, odd_first, error_first}    <= '0;
      {even_second, odd_second, error_second} <= '0;
    end else if (!word_enable) begin
      {even_first, odd_first, error_first}    <= {even_held, odd_held, error_held};
      {even_second, odd_second, error_second} <= {ev, od, er};
    end else begin
      {even_held, odd_held, error_held} <= {ev, od, er};
    end
  end

  always_ff @(negedge ck2 or negedge rst_n)
    if (!rst_n)
      odd_after <= 1'b0;
    else if (word_enable)
      odd_after <= od[0];

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      dec[2*k]     = even_first[k];
      dec[2*k + 8] = even_second[k];
    end
    for (int k = 0; k < 3; k++) begin
      dec[2*k + 1] = odd_first[k + 1];
      dec[2*k + 9] = odd_second[k + 1];
    end
    dec[7]  = odd_second[0];
    dec[15] = odd_after;
  end

  assign err = {error_second, error_first};

endmodule
