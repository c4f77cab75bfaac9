// Target level adaptation for the error slicer
//
// Sign-sign LMS on every even sample decided +1 moves the threshold code
// towards the median of those samples, which settles on the main cursor h0
// because the four ISI patterns around it are symmetric. A coarse step is used
// for the first FAST_WORDS words after start and a fine one after that.

module adapt #(
  parameter int FAST_WORDS = 256,
  parameter int START_CODE = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        obs_valid,
  input  logic [15:0] dec,
  input  logic [7:0]  err,
  output logic [5:0]  thr_code,
  output logic        at_rail
);

  // code with 8 fraction bits
  logic [13:0] level;
  logic [9:0]  fast_left;

  logic signed [4:0]  votes;
  logic signed [15:0] next_level;
  logic [5:0]         rounded;

  always_comb begin
    votes = '0;
    for (int i = 0; i < 8; i++)
      if (dec[2*i])
        votes = err[i] ? votes + 5'sd1 : votes - 5'sd1;

    next_level = $signed({2'b00, level}) + (fast_left != 0 ? 16'(votes) * 16'sd64 : 16'(votes) * 16'sd8);
    if (next_level < 0)
      next_level = '0;
    else if (next_level > 16'sd16383)
      next_level = 16'sd16383;

    rounded = (level[13:8] == 6'd63) ? 6'd63 : level[13:8] + 6'(level[7]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level     <= 14'(START_CODE) << 8;
      fast_left <= '0;
    end else if (start) begin
      level     <= 14'(START_CODE) << 8;
      fast_left <= 10'(FAST_WORDS);
    end else if (obs_valid) begin
      level <= next_level[13:0];
      if (fast_left != 0)
        fast_left <= fast_left - 10'd1;
    end
  end

  assign thr_code = rounded;
  assign at_rail  = (rounded == 6'd0) || (rounded == 6'd63);

endmodule
