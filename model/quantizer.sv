`timescale 1ns / 1ps

module quantizer #(
  parameter real K0Mv        = 11.0,
  parameter real OffsetMv    = 0.0,
  parameter real ClockToDNs  = 3.0
) (
  output logic d
);

  // the last decision before the defined start is a zero
  logic d_q = 1'b0;
  assign d = d_q;

  // The k0 step sits on the input while the retimed d is in force, against its sign.
  task automatic decide(input real inp);
    real step;
    step = d_q ? K0Mv * 1e-3 : -K0Mv * 1e-3;
    d_q <= #(ClockToDNs) (inp - step > OffsetMv * 1e-3);
  endtask

endmodule
