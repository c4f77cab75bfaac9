// Last 2:1 stage, word clock and interpolator code stepper
//
// Two 4-bit groups of each 2 Gb/s stream, plus the first odd bit of the group after them,
// make one 16-bit word at 1 GHz, in which bit 2i is an even sample and bit 2i+1 the odd
// sample after it. Once a word the stepper turns the target phase and slope into four codes,
// each at most 6 codes from the one before and never across a quadrant boundary, and the
// serialiser puts them on the interpolator bus at the four ck2 edges of the next word.

module deser2 (
  input  logic               ck2,
  input  logic               rst_n,       // released on ck2
  input  logic [3:0]         ev,
  input  logic [3:0]         od,
  input  logic [3:0]         er,
  output logic               word_clk,
  output logic [15:0]        dec,
  output logic [7:0]         err,
  input  logic [21:0]        phase,       // target phase, Q6.16 codes
  input  logic signed [27:0] slope,       // Q8.20 codes a word
  output logic [3:0][5:0]    codes,       // the word's four codes, earliest first
  output logic [5:0]         code         // code on the interpolator bus now
);

  localparam logic signed [6:0] MAX_STEP = 7'sd6;

  // word clock
  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n)
      word_clk <= 1'b0;
    else
      word_clk <= ~word_clk;

  // stream groups
  logic [3:0] even_early, odd_early, error_early;
  logic [3:0] even_late, odd_late, error_late;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      {even_early, odd_early, error_early} <= '0;
      {even_late, odd_late, error_late}    <= '0;
    end else begin
      {even_early, odd_early, error_early} <= {even_late, odd_late, error_late};
      {even_late, odd_late, error_late}    <= {ev, od, er};
    end
  end

  // word assembly
  // The word is loaded on the ck2 edge that takes word_clk low, so it is a whole ck2
  // period old at the next word_clk edge. od[0] comes straight from the pins because the
  // odd sample after ev[3] of the second group belongs to the group still on the inputs.
  logic [15:0] dec_next;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      dec_next[2*k]     = even_early[k];
      dec_next[2*k + 8] = even_late[k];
    end
    for (int k = 0; k < 3; k++) begin
      dec_next[2*k + 1] = odd_early[k + 1];
      dec_next[2*k + 9] = odd_late[k + 1];
    end
    dec_next[7]  = odd_late[0];
    dec_next[15] = od[0];
  end

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      dec <= '0;
      err <= '0;
    end else if (word_clk) begin
      dec <= dec_next;
      err <= {error_late, error_early};
    end
  end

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

  logic [3:0][5:0] codes_next;

  // The phase of quarter q is taken at (4q + 1)/16 of the word, the mean instant of its
  // two even samples, and rounded to the nearest code.
  always_comb begin
    logic [5:0] previous;
    previous = codes[3];
    for (int q = 0; q < 4; q++) begin
      codes_next[q] = step_toward(previous, 6'((phase + 22'((32'(slope) * (4 * q + 1)) >>> 8) + 22'h8000) >> 16));
      previous      = codes_next[q];
    end
  end

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n)
      codes <= '0;
    else
      codes <= codes_next;

  // dual-edge serialiser
  // The bus is the XOR of a rising-edge and a falling-edge register, so it can change at
  // both ck2 edges without a clock in its data path. codes[0] goes out half a ck2 period
  // after word_clk rises, and codes[3] at the next word_clk edge from a held copy.
  logic [5:0] rise_code, fall_code, last_code;

  always_ff @(negedge ck2 or negedge rst_n)
    if (!rst_n)
      fall_code <= '0;
    else
      fall_code <= rise_code ^ (word_clk ? codes[0] : codes[2]);

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      rise_code <= '0;
      last_code <= '0;
    end else if (word_clk) begin
      rise_code <= fall_code ^ codes[1];
      last_code <= codes[3];
    end else begin
      rise_code <= fall_code ^ last_code;
    end
  end

  assign code = rise_code ^ fall_code;

endmodule
