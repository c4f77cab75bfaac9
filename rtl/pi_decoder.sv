// Interpolator bus state to quadrant and thermometer weight

module pi_decoder (
  input  logic [1:0]  label,
  input  logic [4:0]  weight,   // 0 to 16, all units at 16
  output logic [1:0]  pi_q,
  output logic [15:0] pi_w
);

  always_comb begin
    pi_q = label;
    for (int k = 0; k < 16; k++)
      pi_w[k] = 5'(k) < weight;
  end

endmodule
