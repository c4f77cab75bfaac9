// Interpolator code stepper
//
// Once a word, on the word enable, we plan the word's four bus states from the target phase and
// slope and register them, each a move from the state before. A bus state is a quadrant label and
// a weight of 0 to 16, so a boundary code has two labels, and a move either changes the label or
// moves units, never both onto the net that the label swaps. The four ck2 edges after the plan
// then only pick its states, decoded already, into the bus registers.

module stepper (
  input  logic               ck2,
  input  logic               rst_n,
  input  logic               word_enable,  // high in the ck2 cycle that ends a word
  input  logic [21:0]        phase,        // target phase, Q6.16 codes, changed at word boundaries only
  input  logic signed [27:0] slope,        // Q8.20 codes a word, likewise
  output logic [3:0][5:0]    codes,        // phase codes of the planned states, earliest first
  output logic [5:0]         code,         // phase code of the bus state now
  output logic [1:0]         pi_q,
  output logic [15:0]        pi_w
);

  localparam logic [4:0] FULL     = 5'd16;
  localparam logic [5:0] MAX_STEP = 6'd6;

  typedef struct packed {
    logic [1:0] label;
    logic [4:0] weight;
  } state_t;

  function automatic logic [5:0] phase_code(input state_t state);
    return {state.label + 2'(state.weight[4]), state.weight[3:0]};
  endfunction

  // One move toward the target. A boundary reached going up is labelled as the start of the
  // quadrant above and one reached going down as the end of the quadrant below, so the units
  // leave the net that a later relabel swaps. At a boundary, a move against that label only
  // relabels, with the units kept.
  function automatic state_t move(input state_t from, input logic [5:0] target);
    logic [5:0] difference, distance, step;
    state_t     to;
    difference = target - phase_code(from);
    distance   = difference[5] ? -difference : difference;
    step       = (distance < MAX_STEP) ? distance : MAX_STEP;
    to         = from;
    if (difference != 0 && !difference[5]) begin
      if (step >= 6'(FULL - from.weight)) begin
        to.label  = from.label + 2'd1;
        to.weight = '0;
      end else begin
        to.weight = from.weight + 5'(step);
      end
    end else if (difference[5]) begin
      if (step >= 6'(from.weight)) begin
        to.label  = from.label - 2'd1;
        to.weight = FULL;
      end else begin
        to.weight = from.weight - 5'(step);
      end
    end
    return to;
  endfunction

  // plan
  // The phase of quarter q is taken at (4q + 1)/16 of the word, the mean instant of its two even
  // samples, and rounded to the nearest code. Each planned state is decoded here, inside the plan's
  // two ck2 periods, so the picks at the half-period edges have no decoder in their path.
  state_t             last, chained;
  state_t [3:0]       planned;
  logic   [3:0][5:0]  targets, planned_codes;
  logic   [3:0][17:0] planned_bus, plan_bus;

  always_comb begin
    chained = last;
    for (int q = 0; q < 4; q++) begin
      targets[q]       = 6'((phase + 22'((32'(slope) * (4 * q + 1)) >>> 8) + 22'h8000) >> 16);
      planned[q]       = move(chained, targets[q]);
      planned_codes[q] = phase_code(planned[q]);
      chained          = planned[q];
    end
  end

  for (genvar q = 0; q < 4; q++) begin : quarter
    pi_decoder decoder (
      .label  (planned[q].label),
      .weight (planned[q].weight),
      .pi_q   (planned_bus[q][17:16]),
      .pi_w   (planned_bus[q][15:0])
    );
  end

  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n) begin
      last     <= '0;
      codes    <= '0;
      plan_bus <= '0;
    end else if (word_enable) begin
      last     <= planned[3];
      codes    <= planned_codes;
      plan_bus <= planned_bus;
    end

  // bus
  // The bus is the XOR of a falling-edge and a rising-edge register, so it changes at both ck2
  // edges with that XOR as the only gate after the registers. A plan loaded at a word boundary
  // goes out at the next four edges, the falling one first, and its last state at the next boundary.
  logic [17:0] rise_bus, fall_bus;
  logic [5:0]  rise_code, fall_code;

  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n) begin
      rise_bus  <= '0;
      rise_code <= '0;
    end else begin
      rise_bus  <= fall_bus ^ (word_enable ? plan_bus[3] : plan_bus[1]);
      rise_code <= fall_code ^ (word_enable ? codes[3] : codes[1]);
    end

  always_ff @(negedge ck2 or negedge rst_n)
    if (!rst_n) begin
      fall_bus  <= '0;
      fall_code <= '0;
    end else begin
      fall_bus  <= rise_bus ^ (word_enable ? plan_bus[2] : plan_bus[0]);
      fall_code <= rise_code ^ (word_enable ? codes[2] : codes[0]);
    end

  assign {pi_q, pi_w} = rise_bus ^ fall_bus;
  assign code         = rise_code ^ fall_code;

endmodule
