// Timing gain for each (d[n-1], d[n], d[n+1]) pattern

module gamma_table (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [5:0]        target,
  input  logic signed [6:0] cursor_diff,
  output logic [7:0][11:0]  gamma
);

  // gamma = (h0/2)(d[n-1] - d[n+1]) - d[n](h1 - h-1)/2 in volts per UI, held
  // divided by 32 and by the DAC step, so in DAC steps per code with 8 fraction bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gamma <= '0;
    end else begin
      for (int index = 0; index < 8; index++) begin
        logic signed [3:0]  earlier, present, later;
        logic signed [12:0] value;
        earlier = index[2] ? 4'sd1 : -4'sd1;
        present    = index[1] ? 4'sd1 : -4'sd1;
        later  = index[0] ? 4'sd1 : -4'sd1;
        value  = 13'(earlier - later) * $signed({7'd0, target}) * 13'sd4
               - 13'(present) * 13'(cursor_diff) * 13'sd4;
        gamma[index] <= value[11:0];
      end
    end
  end

endmodule
