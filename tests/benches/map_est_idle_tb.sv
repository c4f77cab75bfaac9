// Covariance of map_est carried over idle, read at the end of idle and in the wake word

module map_est_idle_tb;

  `include "map_est_quiet_dut.svh"

  int idle_words;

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
    $display("spread11 = %g", value(dut.cov11_next));
    $display("spread12 = %g", value(dut.cov12_next));
    $display("spread22 = %g", value(dut.cov22_next));
    @(negedge clk);
    idle = 1'b0;
    #0.5;
    $display("carried11 = %g", value(dut.prior11));
    $display("carried12 = %g", value(dut.prior12));
    $display("carried22 = %g", value(dut.prior22));
    @(negedge clk);
    $display("acquiring = %0d", acquiring);
    $finish;
  end

endmodule
