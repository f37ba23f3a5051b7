`timescale 1ns / 1ps

module dac #(
  parameter real Gain    = 1.0,
  parameter real RiseNs  = 0.4,
  parameter real FallNs  = 0.4,
  parameter real EdgeNs  = 0.3
) (
  input logic d
);

  // a straight ramp whose 10 to 90% time is EdgeNs
  localparam real RampNs = EdgeNs / 0.8;

  real from_q = -1.0;
  real to_q = -1.0;
  real start_q = -1.0e9;

  always @(d) begin
    from_q = level($realtime);
    to_q = d ? 1.0 : -1.0;
    start_q = $realtime + (d ? RiseNs : FallNs) - RampNs / 2.0;
  end

  // differential current times Rin, in volts at the input; Idac Rin/vref is Gain
  function automatic real level(input real t);
    real share;
    share = (t - start_q) / RampNs;
    share = (share < 0.0) ? 0.0 : (share > 1.0) ? 1.0 : share;
    return Gain * (from_q + (to_q - from_q) * share);
  endfunction

  function automatic real edge_start();
    return start_q;
  endfunction

  function automatic real edge_end();
    return start_q + RampNs;
  endfunction

endmodule
