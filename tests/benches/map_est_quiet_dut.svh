// map_est with no observations, clocked every cycle, shared by the map_est testbenches

  logic clk = 1'b0;
  logic start = 1'b0;
  logic idle = 1'b0;
  logic [21:0] phase;
  logic signed [27:0] slope;
  logic [15:0] p11, p12, p22;
  logic acquiring, locked;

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
