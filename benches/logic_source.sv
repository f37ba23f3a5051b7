`timescale 1ns / 1ps

module logic_source #(
  parameter int Seed = 20240613
) (
  input  logic       clk,
  input  logic [1:0] pattern,
  output logic       d
);

  localparam logic [1:0] PatternZeros = 2'd0;
  localparam logic [1:0] PatternOnes = 2'd1;
  localparam logic [1:0] PatternAlternate = 2'd2;

  // the quantizer decision settles 2 to 5 ns after the rising edge
  localparam realtime DecisionDelay = 3.0;

  int random_state = Seed;
  logic decision;

  function automatic logic next_decision(logic [1:0] mode, logic last);
    case (mode)
      PatternZeros:     return 1'b0;
      PatternOnes:      return 1'b1;
      PatternAlternate: return ~last;
      default:          return logic'($random(random_state) & 1);
    endcase
  endfunction

  initial begin
    decision = next_decision(pattern, 1'b0);
    d = decision;
  end

  always @(posedge clk) begin
    decision = next_decision(pattern, decision);
    d <= #(DecisionDelay) decision;
  end

endmodule
