// Reciprocal of a normalised mantissa

module recip_table (
  input  logic [5:0] index,
  output logic [9:0] value
);

  // 1024 / (1 + (index + 0.5) / 64), so value / 512 is 2 / m
  always_comb begin
    unique case (index)
      6'd0: value = 10'd1016;
      6'd1: value = 10'd1001;
      6'd2: value = 10'd986;
      6'd3: value = 10'd971;
      6'd4: value = 10'd957;
      6'd5: value = 10'd943;
      6'd6: value = 10'd930;
      6'd7: value = 10'd917;
      6'd8: value = 10'd904;
      6'd9: value = 10'd892;
      6'd10: value = 10'd880;
      6'd11: value = 10'd868;
      6'd12: value = 10'd857;
      6'd13: value = 10'd846;
      6'd14: value = 10'd835;
      6'd15: value = 10'd824;
      6'd16: value = 10'd814;
      6'd17: value = 10'd804;
      6'd18: value = 10'd794;
      6'd19: value = 10'd785;
      6'd20: value = 10'd776;
      6'd21: value = 10'd767;
      6'd22: value = 10'd758;
      6'd23: value = 10'd749;
      6'd24: value = 10'd741;
      6'd25: value = 10'd732;
      6'd26: value = 10'd724;
      6'd27: value = 10'd716;
      6'd28: value = 10'd708;
      6'd29: value = 10'd701;
      6'd30: value = 10'd694;
      6'd31: value = 10'd686;
      6'd32: value = 10'd679;
      6'd33: value = 10'd672;
      6'd34: value = 10'd665;
      6'd35: value = 10'd659;
      6'd36: value = 10'd652;
      6'd37: value = 10'd646;
      6'd38: value = 10'd639;
      6'd39: value = 10'd633;
      6'd40: value = 10'd627;
      6'd41: value = 10'd621;
      6'd42: value = 10'd615;
      6'd43: value = 10'd610;
      6'd44: value = 10'd604;
      6'd45: value = 10'd599;
      6'd46: value = 10'd593;
      6'd47: value = 10'd588;
      6'd48: value = 10'd583;
      6'd49: value = 10'd577;
      6'd50: value = 10'd572;
      6'd51: value = 10'd567;
      6'd52: value = 10'd563;
      6'd53: value = 10'd558;
      6'd54: value = 10'd553;
      6'd55: value = 10'd548;
      6'd56: value = 10'd544;
      6'd57: value = 10'd539;
      6'd58: value = 10'd535;
      6'd59: value = 10'd531;
      6'd60: value = 10'd526;
      6'd61: value = 10'd522;
      6'd62: value = 10'd518;
      6'd63: value = 10'd514;
      default: value = 10'd512;
    endcase
  end

endmodule
