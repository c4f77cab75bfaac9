// Reset testbench of rx_logic for Icarus

`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF_PERIOD_PS = 250;     // ck2 at 2 GHz
  localparam int RESET_CYCLES   = 8;
  localparam int CHECK_CYCLES   = 12000;   // past the 4,096-word lock time-out
  localparam int LAUNCH_PS      = 40;      // slicer streams change after ck2 rises
  localparam int SAMPLE_PS      = 200;     // outputs are read this long after each ck2 edge

  logic        ck2 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  ev = '0, od = '0, er = '0;
  logic        idle_req = 1'b0;
  logic        reg_write = 1'b0;
  logic [7:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;

  logic [1:0]  pi_q;
  logic [15:0] pi_w;
  logic [5:0]  thr_code;
  logic        word_clk;
  logic [15:0] word;
  logic        locked, flag_no_transitions, flag_level_rail, flag_no_lock;
  logic [15:0] reg_rdata;

  rx_logic dut (.*);

  always #(HALF_PERIOD_PS) ck2 = ~ck2;

  // PRBS7 input, twelve bits a ck2 period
  logic [6:0] source = 7'h7f;

  always @(posedge ck2) begin
    logic [11:0] bits;
    for (int i = 0; i < 12; i++) begin
      bits[i] = source[6] ^ source[5];
      source  = {source[5:0], bits[i]};
    end
    #(LAUNCH_PS);
    ev <= bits[3:0];
    od <= bits[7:4];
    er <= bits[11:8];
    reg_addr <= reg_addr + 8'd1;
  end

  // every output bit, one line an edge
  localparam int OUTPUT_BITS = $bits(pi_q) + $bits(pi_w) + $bits(thr_code) + $bits(word_clk)
                               + $bits(word) + $bits(locked) + $bits(flag_no_transitions)
                               + $bits(flag_level_rail) + $bits(flag_no_lock) + $bits(reg_rdata);

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {pi_q, pi_w, thr_code, word_clk, word, locked, flag_no_transitions,
                    flag_level_rail, flag_no_lock, reg_rdata};

  initial begin
    $display("width %0d", $bits(outputs));
    repeat (RESET_CYCLES) @(posedge ck2);
    #(LAUNCH_PS) rst_n = 1'b1;

    for (int edge_index = 0; edge_index < 2 * CHECK_CYCLES; edge_index++) begin
      @(ck2);
      #(SAMPLE_PS);
      $display("check %0d %b", edge_index, outputs);
    end
    $display("done %0d", 2 * CHECK_CYCLES);
    $finish(0);
  end

endmodule
