// Timing gains of the two informative (d[n-1], d[n], d[n+1]) patterns

module gamma_table (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              word_enable,  // high in the clk cycle that ends a word
  input  logic [5:0]        h0_code,
  input  logic [5:0]        post_code,
  input  logic [5:0]        pre_code,
  input  logic [9:0]        slope_factor,
  input  logic [11:0]       main_slope,
  output logic [11:0]       gamma_rise,   // (-1, +1, +1)
  output logic [11:0]       gamma_fall    // (+1, +1, -1)
);

  // Central differences of the adapted cursors, (h0/2)(d[n-1] - d[n+1]) - d[n](h1 - h-1)/2, overstate
  // the slope on a smooth response, so the register's slope factor (Q2.8) scales them. At the lock point
  // h1 = h-1, so the difference term says nothing of the main cursor's own slope there, which on a
  // response that rises within one UI is as large as the rest. It comes from a second register,
  // main_slope (signed Q4.8 DAC steps a code), and enters as -d[n]*main_slope. The table is in DAC steps
  // a code with 8 fraction bits.
  logic signed [7:0] cursor_diff;

  assign cursor_diff = $signed({2'b00, post_code}) - $signed({2'b00, pre_code});

  // Only the two patterns that the estimator folds in are formed: (-1, +1, +1) with earlier - later = -2
  // and (+1, +1, -1) with +2, both with d[n] = +1.
  function automatic logic [11:0] entry(input logic signed [2:0] edge_sign);
    logic signed [9:0]  twice_slope;
    logic signed [21:0] scaled;
    logic signed [13:0] value;

    // twice the bracket, in DAC steps a UI
    twice_slope = 10'(edge_sign) * $signed({4'd0, h0_code}) - 10'(cursor_diff);

    // times the factor / 256, / 2, / 32 and * 256 for the Q4.8 result
    scaled = (22'(twice_slope) * $signed({12'd0, slope_factor})) >>> 6;
    if (scaled > 22'sd4095)
      scaled = 22'sd4095;
    else if (scaled < -22'sd4096)
      scaled = -22'sd4096;
    value = 14'(scaled) - 14'($signed(main_slope));

    if (value > 14'sd2047)
      return 12'h7ff;
    if (value < -14'sd2048)
      return 12'h800;
    return value[11:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gamma_rise <= '0;
      gamma_fall <= '0;
    end else if (word_enable) begin
      gamma_rise <= entry(-3'sd2);
      gamma_fall <= entry(3'sd2);
    end
  end

endmodule
