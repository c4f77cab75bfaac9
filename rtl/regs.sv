// Register port and registers, on ck2

module regs (
  input  logic               ck2,
  input  logic               rst_n,
  input  logic               reg_write,
  input  logic [7:0]         reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]        reg_wdata,      // bits 15 and 14 are not used by any register
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0]        reg_rdata,

  // settings
  output logic               idle_mode,
  output logic               force_mode,
  output logic [1:0]         check_mode,     // 0 off, 1 PRBS7, 2 PRBS31
  output logic               pattern_mode,   // word carries the pattern generator
  output logic               pattern_long,
  output logic               restart,
  output logic               error_clear,
  output logic [5:0]         start_code,
  output logic [5:0]         force_code,
  output logic [11:0]        sigma_e,
  output logic [9:0]         slope_factor,
  output logic [11:0]        main_slope,     // signed Q4.8 DAC steps a code
  output logic [1:0]         filter_depth,   // earlier decisions that select the level's samples
  output logic [63:0][6:0]   phase_correction,  // measured phase less code, Q3.4 codes

  // read back
  input  logic [2:0]         state,
  input  logic               locked,
  input  logic               acquiring,
  input  logic               prbs_locked,
  input  logic               level_settled,
  input  logic [2:0]         flags,          // no transitions, level at a rail, no lock
  input  logic [5:0]         h0_code,
  input  logic [5:0]         post_code,
  input  logic [5:0]         pre_code,
  input  logic [5:0]         thr_code,
  input  logic [5:0]         code,
  input  logic [15:0]        prbs_errors,
  input  logic [15:0]        p11,
  input  logic [15:0]        p12,
  input  logic [15:0]        p22,
  input  logic [15:0]        slope          // Q8.8 codes a word
);

  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] CODES        = 8'h01;
  localparam logic [7:0] SIGMA_E      = 8'h02;
  localparam logic [7:0] SLOPE_FACTOR = 8'h03;
  localparam logic [7:0] STATUS       = 8'h04;
  localparam logic [7:0] FLAGS        = 8'h05;
  localparam logic [7:0] LEVELS       = 8'h06;
  localparam logic [7:0] CURSORS      = 8'h07;
  localparam logic [7:0] PRBS_ERRORS  = 8'h08;
  localparam logic [7:0] CODE         = 8'h09;
  localparam logic [7:0] P11          = 8'h0a;
  localparam logic [7:0] P22          = 8'h0b;
  localparam logic [7:0] P12          = 8'h0c;
  localparam logic [7:0] SLOPE        = 8'h0d;
  localparam logic [7:0] MAIN_SLOPE   = 8'h0e;
  localparam logic [7:0] FILTER_DEPTH = 8'h0f;
  localparam logic [1:0] PHASE_PAGE   = 2'b01;   // 0x40 to 0x7f

  logic       write_control, write_flags, write_errors, write_phase;
  logic [5:0] phase_index;
  logic [2:0] sticky_flags;
  logic [1:0] restart_left, clear_left;

  assign write_control = reg_write && reg_addr == CONTROL;
  assign write_flags   = reg_write && reg_addr == FLAGS;
  assign write_errors  = reg_write && reg_addr == PRBS_ERRORS;
  assign write_phase   = reg_write && reg_addr[7:6] == PHASE_PAGE;
  assign phase_index   = reg_addr[5:0];

  // settings
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      idle_mode    <= 1'b0;
      force_mode   <= 1'b0;
      check_mode   <= 2'd0;
      pattern_mode <= 1'b0;
      pattern_long <= 1'b0;
      start_code   <= '0;
      force_code   <= '0;
      sigma_e      <= 12'd384;
      slope_factor <= 10'd256;
      main_slope   <= '0;
      filter_depth <= 2'd0;
    end else if (reg_write) begin
      case (reg_addr)
        CONTROL: begin
          idle_mode    <= reg_wdata[0];
          force_mode   <= reg_wdata[1];
          check_mode   <= reg_wdata[3:2];
          pattern_mode <= reg_wdata[4];
          pattern_long <= reg_wdata[5];
        end
        CODES: begin
          start_code <= reg_wdata[5:0];
          force_code <= reg_wdata[13:8];
        end
        SIGMA_E:      sigma_e      <= reg_wdata[11:0];
        SLOPE_FACTOR: slope_factor <= reg_wdata[9:0];
        MAIN_SLOPE:   main_slope   <= reg_wdata[11:0];
        FILTER_DEPTH: filter_depth <= reg_wdata[1:0];
        default: ;
      endcase
    end
  end

  // Pulses to the word-rate blocks are held for two ck2 periods, so exactly one word
  // enable sees them.
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      restart_left <= '0;
      clear_left   <= '0;
    end else begin
      restart_left <= (write_control && reg_wdata[6]) ? 2'd2 : restart_left - 2'(restart_left != 0);
      clear_left   <= write_errors ? 2'd2 : clear_left - 2'(clear_left != 0);
    end
  end

  assign restart     = restart_left != 0;
  assign error_clear = clear_left != 0;

  // Phase table, entry 0 held at zero
  // A write gives the measured phase in Q6.6 codes, and the register keeps its difference from the code,
  // rounded to 1/16 code and held within -4 to +3.94 codes. The table is taken from code 0, so the difference
  // holds the interpolator's INL and the spread of its steps (up to 3.6 codes at ff).
  logic signed [13:0] written_correction;

  assign written_correction = ($signed({2'b00, reg_wdata[11:0]}) - $signed({2'b00, phase_index, 6'd0}) + 14'sd2) >>> 2;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      phase_correction <= '0;
    end else if (write_phase && phase_index != 0) begin
      if (written_correction > 14'sd63)
        phase_correction[phase_index] <= 7'sd63;
      else if (written_correction < -14'sd64)
        phase_correction[phase_index] <= -7'sd64;
      else
        phase_correction[phase_index] <= 7'(written_correction);
    end
  end

  // sticky flags, write one to clear
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n)
      sticky_flags <= '0;
    else
      sticky_flags <= flags | (sticky_flags & ~(write_flags ? reg_wdata[2:0] : 3'b000));
  end

  // read back, one ck2 period after the address
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      reg_rdata <= '0;
      case (reg_addr)
        CONTROL:      reg_rdata <= {10'd0, pattern_long, pattern_mode, check_mode, force_mode, idle_mode};
        CODES:        reg_rdata <= {2'd0, force_code, 2'd0, start_code};
        SIGMA_E:      reg_rdata <= {4'd0, sigma_e};
        SLOPE_FACTOR: reg_rdata <= {6'd0, slope_factor};
        STATUS:       reg_rdata <= {5'd0, flags, 1'b0, level_settled, prbs_locked, acquiring, locked, state};
        FLAGS:        reg_rdata <= {13'd0, sticky_flags};
        LEVELS:       reg_rdata <= {2'd0, thr_code, 2'd0, h0_code};
        CURSORS:      reg_rdata <= {2'd0, pre_code, 2'd0, post_code};
        PRBS_ERRORS:  reg_rdata <= prbs_errors;
        CODE:         reg_rdata <= {10'd0, code};
        P11:          reg_rdata <= p11;
        P12:          reg_rdata <= p12;
        P22:          reg_rdata <= p22;
        SLOPE:        reg_rdata <= slope;
        MAIN_SLOPE:   reg_rdata <= {{4{main_slope[11]}}, main_slope};
        FILTER_DEPTH: reg_rdata <= {14'd0, filter_depth};
        default:
          if (reg_addr[7:6] == PHASE_PAGE)
            reg_rdata <= {3'd0, 13'({1'b0, phase_index, 6'd0} + 13'($signed({phase_correction[phase_index], 2'b00})))};
      endcase
    end
  end

endmodule
