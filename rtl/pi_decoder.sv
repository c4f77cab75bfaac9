// Interpolator code to quadrant and thermometer weight

module pi_decoder (
  input  logic [5:0]  code,
  output logic [1:0]  pi_q,
  output logic [15:0] pi_w
);

  always_comb begin
    pi_q = code[5:4];
    for (int k = 0; k < 16; k++)
      pi_w[k] = (k < int'(code[3:0]));
  end

endmodule
