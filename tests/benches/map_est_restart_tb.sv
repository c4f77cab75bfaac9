// Slope that map_est restarts from after a lost lock, with mu_good and the search step forced

module map_est_restart_tb;

  logic clk = 1'b0;
  logic [21:0] phase;
  logic signed [27:0] slope;
  logic [15:0] p11, p12, p22;
  logic acquiring, locked;
  logic start = 1'b0;
  logic idle = 1'b0;

  always #1 clk = ~clk;

  map_est dut (
    .clk          (clk),
    .rst_n        (1'b1),
    .word_enable  (1'b1),
    .start        (start),
    .start_code   (6'd10),
    .idle         (idle),
    .code_applied ('0),
    .obs_valid    (1'b0),
    .predict_only (1'b0),
    .eye_word     (1'b0),
    .target_level (14'd0),
    .threshold    (6'd0),
    .dec          ('0),
    .err          ('0),
    .sigma_e      (12'd512),
    .gamma_rise       ('0),
    .gamma_fall       ('0),
    .phase_correction ('0),
    .phase        (phase),
    .slope        (slope),
    .p11          (p11),
    .p12          (p12),
    .p22          (p22),
    .acquiring    (acquiring),
    .checking     (),
    .locked       (locked),
    .cursor_taps  ()
  );

  int goods [6] = '{18, -18, 13, 14, 21, 0};

  initial begin
    #4;
    foreach (goods[g])
      for (int step = 0; step < 4; step++) begin
        force dut.mu_good = 28'(goods[g]) <<< 20;
        force dut.search = 2'(step);
        #1 $display("restart %0d %0d %0d", goods[g], step, dut.mu_restart);
      end
    $finish(0);
  end

endmodule
