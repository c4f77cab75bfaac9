// Covariance of map_est carried over idle, read after the first word of wake

module map_est_idle_tb;

  logic clk = 1'b0;
  logic start = 1'b0;
  logic idle = 1'b0;
  logic [21:0] phase;
  logic signed [27:0] slope;
  logic [15:0] p11, p12, p22;
  logic acquiring, locked;
  logic [63:0][11:0] code_phase;
  int idle_words;

  always #1 clk = ~clk;

  for (genvar code = 0; code < 64; code++) begin : table_fill
    assign code_phase[code] = 12'(code * 64);
  end

  map_est dut (
    .clk          (clk),
    .rst_n        (1'b1),
    .start        (start),
    .start_code   (6'd10),
    .idle         (idle),
    .code_applied ('0),
    .obs_valid    (1'b0),
    .predict_only (1'b0),
    .eye_word     (1'b0),
    .matched      (8'hff),
    .level_offset (9'sd0),
    .dec          ('0),
    .err          ('0),
    .sigma_e      (12'd512),
    .gamma        ('0),
    .code_phase   (code_phase),
    .phase        (phase),
    .slope        (slope),
    .p11          (p11),
    .p12          (p12),
    .p22          (p22),
    .acquiring    (acquiring),
    .checking     (),
    .locked       (locked)
  );

  function automatic real value(logic [15:0] packed_value);
    if (packed_value[9:0] == 0) return 0.0;
    return real'(packed_value[9:0]) * (2.0 ** (real'(packed_value[15:10]) - 41.0));
  endfunction

  initial begin
    if (!$value$plusargs("idle=%d", idle_words)) idle_words = 20;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(negedge clk) idle = 1'b1;

    // a tracking covariance of 0.3 codes^2, 0.03 and 0.005, held through the idle words
    force dut.cov11 = 16'd31334;
    force dut.cov12 = 16'd27607;
    force dut.cov22 = 16'd25231;
    @(negedge clk);
    release dut.cov11;
    release dut.cov12;
    release dut.cov22;

    repeat (idle_words - 1) @(negedge clk);
    $display("idle_counted = %0d", dut.idle_words);
    $display("held_p11 = %g", value(p11));
    $display("held_p12 = %g", value(p12));
    $display("held_p22 = %g", value(p22));
    idle = 1'b0;
    #0.5;
    $display("spread11 = %g", value(dut.spread11));
    $display("spread12 = %g", value(dut.spread12));
    $display("spread22 = %g", value(dut.spread22));
    $display("carried11 = %g", value(dut.carried11));
    $display("carried12 = %g", value(dut.carried12));
    $display("carried22 = %g", value(dut.carried22));
    @(negedge clk);
    $display("acquiring = %0d", acquiring);
    $display("wake_spread = %0d", dut.wake_spread);
    $finish;
  end

endmodule
