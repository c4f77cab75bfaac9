// Score and observed information of an error-slicer sign, written by rtl/probit_table.py
//
// u is the sign times z, the sample's predicted distance above its threshold in noise sigmas,
// in steps of 1/8 from -4 to +4. score is phi(u)/Phi(u) in Q3.5 and weight is the negative second
// derivative of log Phi(u) in Q0.8.

module probit_table (
  input  logic [5:0] index,     // u * 8 + 32
  output logic [7:0] score,
  output logic [7:0] weight
);

  always_comb begin
    unique case (index)
      6'd0: {score, weight} = {8'd133, 8'd244};
      6'd1: {score, weight} = {8'd130, 8'd243};
      6'd2: {score, weight} = {8'd126, 8'd242};
      6'd3: {score, weight} = {8'd122, 8'd242};
      6'd4: {score, weight} = {8'd118, 8'd241};
      6'd5: {score, weight} = {8'd114, 8'd240};
      6'd6: {score, weight} = {8'd111, 8'd239};
      6'd7: {score, weight} = {8'd107, 8'd238};
      6'd8: {score, weight} = {8'd103, 8'd237};
      6'd9: {score, weight} = {8'd100, 8'd236};
      6'd10: {score, weight} = {8'd96, 8'd235};
      6'd11: {score, weight} = {8'd92, 8'd234};
      6'd12: {score, weight} = {8'd89, 8'd233};
      6'd13: {score, weight} = {8'd85, 8'd231};
      6'd14: {score, weight} = {8'd81, 8'd229};
      6'd15: {score, weight} = {8'd78, 8'd228};
      6'd16: {score, weight} = {8'd74, 8'd226};
      6'd17: {score, weight} = {8'd71, 8'd224};
      6'd18: {score, weight} = {8'd67, 8'd221};
      6'd19: {score, weight} = {8'd64, 8'd219};
      6'd20: {score, weight} = {8'd60, 8'd216};
      6'd21: {score, weight} = {8'd57, 8'd213};
      6'd22: {score, weight} = {8'd54, 8'd210};
      6'd23: {score, weight} = {8'd50, 8'd207};
      6'd24: {score, weight} = {8'd47, 8'd203};
      6'd25: {score, weight} = {8'd44, 8'd199};
      6'd26: {score, weight} = {8'd41, 8'd195};
      6'd27: {score, weight} = {8'd38, 8'd190};
      6'd28: {score, weight} = {8'd35, 8'd185};
      6'd29: {score, weight} = {8'd32, 8'd179};
      6'd30: {score, weight} = {8'd29, 8'd173};
      6'd31: {score, weight} = {8'd27, 8'd166};
      6'd32: {score, weight} = {8'd24, 8'd159};
      6'd33: {score, weight} = {8'd22, 8'd152};
      6'd34: {score, weight} = {8'd20, 8'd144};
      6'd35: {score, weight} = {8'd17, 8'd136};
      6'd36: {score, weight} = {8'd15, 8'd127};
      6'd37: {score, weight} = {8'd13, 8'd118};
      6'd38: {score, weight} = {8'd12, 8'd109};
      6'd39: {score, weight} = {8'd10, 8'd100};
      6'd40: {score, weight} = {8'd8, 8'd90};
      6'd41: {score, weight} = {8'd7, 8'd81};
      6'd42: {score, weight} = {8'd6, 8'd71};
      6'd43: {score, weight} = {8'd5, 8'd63};
      6'd44: {score, weight} = {8'd4, 8'd54};
      6'd45: {score, weight} = {8'd3, 8'd46};
      6'd46: {score, weight} = {8'd3, 8'd39};
      6'd47: {score, weight} = {8'd2, 8'd32};
      6'd48: {score, weight} = {8'd2, 8'd26};
      6'd49: {score, weight} = {8'd1, 8'd21};
      6'd50: {score, weight} = {8'd1, 8'd17};
      6'd51: {score, weight} = {8'd1, 8'd13};
      6'd52: {score, weight} = {8'd0, 8'd10};
      6'd53: {score, weight} = {8'd0, 8'd7};
      6'd54: {score, weight} = {8'd0, 8'd6};
      6'd55: {score, weight} = {8'd0, 8'd4};
      6'd56: {score, weight} = {8'd0, 8'd3};
      6'd57: {score, weight} = {8'd0, 8'd2};
      6'd58: {score, weight} = {8'd0, 8'd1};
      6'd59: {score, weight} = {8'd0, 8'd1};
      6'd60: {score, weight} = {8'd0, 8'd1};
      6'd61: {score, weight} = {8'd0, 8'd0};
      6'd62: {score, weight} = {8'd0, 8'd0};
      6'd63: {score, weight} = {8'd0, 8'd0};
      default: {score, weight} = '0;
    endcase
  end

endmodule
