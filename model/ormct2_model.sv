`timescale 1ns / 1ps

module ormct2_model #(
  // integrators at the corner's trim code
  parameter real    Int1TauRatio   = 1.0,
  parameter real    Int1GainDb     = 52.0,
  parameter real    Int1GbwMhz     = 140.0,
  parameter real    Int1SwingV     = 0.6,
  parameter real    Int1OffsetMv   = 0.0,
  parameter real    Int2TauRatio   = 1.0,
  parameter real    Int2ZeroRatio  = 1.0,
  parameter real    Int2GainDb     = 50.0,
  parameter real    Int2GbwMhz     = 100.0,
  parameter real    Int2SwingV     = 0.6,
  // quantizer and dac
  parameter real    K0Mv           = 11.0,
  parameter real    QuantOffsetMv  = 0.0,
  parameter real    ClockToDNs     = 3.0,
  parameter real    DacGain        = 1.0,
  parameter real    DacRiseNs      = 0.4,
  parameter real    DacFallNs      = 0.4,
  parameter real    DacEdgeNs      = 0.3,
  // input-referred noise in the 400 kHz band
  parameter real    NoiseUvrms     = 0.0,
  parameter real    DacNoiseUvrms  = 0.0,
  parameter integer Seed           = 1,
  // longest closed-form step
  parameter real    StepNs         = 12.5
) (
  input  logic clk,
  input  real  vin,
  output logic d,
  output real  int1,
  output real  int2
);

  integrator1 #(
    .TauRatio (Int1TauRatio),
    .GainDb   (Int1GainDb),
    .GbwMhz   (Int1GbwMhz),
    .SwingV   (Int1SwingV)
  ) u_integrator1 (
    .out (int1)
  );

  integrator2 #(
    .TauRatio  (Int2TauRatio),
    .ZeroRatio (Int2ZeroRatio),
    .GainDb    (Int2GainDb),
    .GbwMhz    (Int2GbwMhz),
    .SwingV    (Int2SwingV)
  ) u_integrator2 (
    .out (int2)
  );

  quantizer #(
    .K0Mv       (K0Mv),
    .OffsetMv   (QuantOffsetMv),
    .ClockToDNs (ClockToDNs)
  ) u_quantizer (
    .d (d)
  );

  dac #(
    .Gain   (DacGain),
    .RiseNs (DacRiseNs),
    .FallNs (DacFallNs),
    .EdgeNs (DacEdgeNs)
  ) u_dac (
    .d (d)
  );

  input_noise #(
    .NoiseUvrms    (NoiseUvrms),
    .DacNoiseUvrms (DacNoiseUvrms),
    .Seed          (Seed)
  ) u_input_noise ();

  // input, op-amp 1 offset and noise, held over each clock period
  real held_q = 0.0;
  real noise_q = 0.0;
  real time_q = 0.0;
  logic started_q = 1'b0;

  function automatic real drive(input real t);
    return held_q + Int1OffsetMv * 1e-3 + noise_q - u_dac.level(t);
  endfunction

  // one step of both integrators, with every input straight across it
  task automatic step(input real t0, input real t1);
    real v0;
    if (t1 > t0) begin
      v0 = u_integrator1.out_q;
      u_integrator1.advance(t1 - t0, drive(t0), drive(t1));
      u_integrator2.advance(t1 - t0, v0, u_integrator1.out_q);
    end
  endtask

  // a stretch with no dac edge in it, in steps of StepNs at most
  task automatic stretch(input real t0, input real t1);
    integer count, k;
    if (t1 > t0) begin
      count = $rtoi((t1 - t0) / StepNs) + 1;
      for (k = 0; k < count; k++)
        step(t0 + (t1 - t0) * k / count, t0 + (t1 - t0) * (k + 1) / count);
    end
  endtask

  // from the last clock edge to now, cut at the dac's ramp
  task automatic advance_to(input real t);
    real ramp_start, ramp_end;
    ramp_start = u_dac.edge_start();
    ramp_end = u_dac.edge_end();
    if (ramp_end <= time_q || ramp_start >= t) begin
      stretch(time_q, t);
    end else begin
      ramp_start = (ramp_start > time_q) ? ramp_start : time_q;
      ramp_end = (ramp_end < t) ? ramp_end : t;
      stretch(time_q, ramp_start);
      step(ramp_start, ramp_end);
      stretch(ramp_end, t);
    end
    time_q = t;
  endtask

  always @(posedge clk) begin
    if (!started_q) begin
      held_q = vin;
      started_q = 1'b1;
    end
    advance_to($realtime);
    u_quantizer.decide(int2);
    held_q = vin;
    u_input_noise.draw(u_quantizer.d_q ? 1.0 : -1.0, noise_q);
  end

endmodule
