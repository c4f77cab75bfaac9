// Last 2:1 stage, word enable and interpolator code stepper
//
// Two 4-bit groups of each 2 Gb/s stream, plus the first odd bit of the group after them,
// make one 16-bit word at 1 GHz, in which bit 2i is an even sample and bit 2i+1 the odd
// sample after it. Every register of the lane logic runs on ck2, and the word-rate ones load
// only when word_enable is high, in the ck2 cycle that ends a word. Once a word the target phase
// and slope give four target codes, and at four successive ck2 edges, starting half a word after
// the word boundary, the stepper moves the interpolator code towards them by at most 6 codes and
// never across a quadrant boundary.

module deser2 (
  input  logic               ck2,
  input  logic               rst_n,       // released on ck2
  input  logic [3:0]         ev,
  input  logic [3:0]         od,
  input  logic [3:0]         er,
  output logic               word_clk,    // for the user, clocks nothing here
  output logic               word_enable,
  output logic [15:0]        dec,
  output logic [7:0]         err,
  input  logic [21:0]        phase,       // target phase, Q6.16 codes, changed at word boundaries only
  input  logic signed [27:0] slope,       // Q8.20 codes a word, likewise
  output logic [3:0][5:0]    codes,       // codes first put out half a word before this word, earliest first
  output logic [5:0]         code         // code on the interpolator bus now
);

  localparam logic signed [6:0] MAX_STEP = 7'sd6;

  // word clock and word enable
  // The two toggle in opposite phase. word_clk only drives the port, and every word-rate
  // register takes word_enable, so the clock tree has one root.
  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n) begin
      word_clk    <= 1'b0;
      word_enable <= 1'b1;
    end else begin
      word_clk    <= ~word_clk;
      word_enable <= ~word_enable;
    end

  // stream groups
  // Every register the word is read from changes half a word away from the word boundary:
  // the first group is moved on at the ck2 edge after the boundary, together with the second
  // group straight from the pins, and the odd bit after them is taken on the falling ck2 edge
  // before the boundary. The word is therefore read one ck2 period after its last group was
  // launched.
  logic [3:0] even_held, odd_held, error_held;
  logic [3:0] even_first, odd_first, error_first;
  logic [3:0] even_second, odd_second, error_second;
  logic       odd_after;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      {even_held, odd_held, error_held}       <= '0;
      {even_first, odd_first, error_first}    <= '0;
      {even_second, odd_second, error_second} <= '0;
    end else if (!word_enable) begin
      {even_first, odd_first, error_first}    <= {even_held, odd_held, error_held};
      {even_second, odd_second, error_second} <= {ev, od, er};
    end else begin
      {even_held, odd_held, error_held} <= {ev, od, er};
    end
  end

  always_ff @(negedge ck2 or negedge rst_n)
    if (!rst_n)
      odd_after <= 1'b0;
    else if (word_enable)
      odd_after <= od[0];

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      dec[2*k]     = even_first[k];
      dec[2*k + 8] = even_second[k];
    end
    for (int k = 0; k < 3; k++) begin
      dec[2*k + 1] = odd_first[k + 1];
      dec[2*k + 9] = odd_second[k + 1];
    end
    dec[7]  = odd_second[0];
    dec[15] = odd_after;
  end

  assign err = {error_second, error_first};

  // code stepper
  function automatic logic [5:0] step_toward(input logic [5:0] from, input logic [5:0] target);
    logic signed [6:0] difference;
    difference = 7'($signed(target - from));
    if (difference > MAX_STEP)
      difference = MAX_STEP;
    if (difference < -MAX_STEP)
      difference = -MAX_STEP;

    // stop at the quadrant boundary and take the rest at the next edge
    if (difference > 0 && difference > 7'sd16 - 7'(from[3:0]))
      difference = 7'sd16 - 7'(from[3:0]);
    if (difference < 0 && from[3:0] != 0 && -difference > 7'(from[3:0]))
      difference = -7'(from[3:0]);

    return from + 6'(difference);
  endfunction

  // The phase of quarter q is taken at (4q + 1)/16 of the word, the mean instant of its
  // two even samples, and rounded to the nearest code.
  logic [3:0][5:0] targets, codes_next;

  always_comb begin
    logic [5:0] previous;
    previous = codes[3];
    for (int q = 0; q < 4; q++) begin
      targets[q]    = 6'((phase + 22'((32'(slope) * (4 * q + 1)) >>> 8) + 22'h8000) >> 16);
      codes_next[q] = step_toward(previous, targets[q]);
      previous      = codes_next[q];
    end
  end

  // The estimator's record of the codes repeats the bus stepper's steps once a word, which
  // keeps the chained steps off the paths into the ck2 edges.
  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n)
      codes <= '0;
    else if (word_enable)
      codes <= codes_next;

  // bus stepper, one step at every ck2 edge
  // The bus is the XOR of a rising-edge and a falling-edge register, so it can change at
  // both ck2 edges without a clock in its data path. The first step is taken half a word
  // after the word boundary, and the other three from targets held at that edge.
  logic [5:0]      rise_code, fall_code;
  logic [3:1][5:0] held_targets;

  assign code = rise_code ^ fall_code;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      rise_code    <= '0;
      held_targets <= '0;
    end else if (!word_enable) begin
      rise_code    <= fall_code ^ step_toward(code, targets[0]);
      held_targets <= targets[3:1];
    end else begin
      rise_code <= fall_code ^ step_toward(code, held_targets[2]);
    end
  end

  always_ff @(negedge ck2 or negedge rst_n)
    if (!rst_n)
      fall_code <= '0;
    else
      fall_code <= rise_code ^ step_toward(code, word_enable ? held_targets[1] : held_targets[3]);

endmodule
