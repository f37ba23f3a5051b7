`timescale 1ns / 1ps

module model_tb;

  // block parameters, stimulus and record length of this run
  `include "model_run.svh"

  localparam real PeriodNs = 25.0;

  logic clk = 1'b0;
  real  vin = InputDc;
  logic d;
  real  int1, int2;

  ormct2_model #(
    .Int1TauRatio  (Int1TauRatio),
    .Int1GainDb    (Int1GainDb),
    .Int1GbwMhz    (Int1GbwMhz),
    .Int1SwingV    (Int1SwingV),
    .Int1OffsetMv  (Int1OffsetMv),
    .Int2TauRatio  (Int2TauRatio),
    .Int2ZeroRatio (Int2ZeroRatio),
    .Int2GainDb    (Int2GainDb),
    .Int2GbwMhz    (Int2GbwMhz),
    .Int2SwingV    (Int2SwingV),
    .K0Mv          (K0Mv),
    .QuantOffsetMv (QuantOffsetMv),
    .ClockToDNs    (ClockToDNs),
    .DacGain       (DacGain),
    .DacRiseNs     (DacRiseNs),
    .DacFallNs     (DacFallNs),
    .DacEdgeNs     (DacEdgeNs),
    .NoiseUvrms    (NoiseUvrms),
    .DacNoiseUvrms (DacNoiseUvrms),
    .Seed          (Seed)
  ) u_model (
    .clk  (clk),
    .vin  (vin),
    .d    (d),
    .int1 (int1),
    .int2 (int2)
  );

  // bitstream, test_data and test_frame from the test-mode logic
  logic test_mode = 1'b0;
  logic bitstream, test_data, test_frame;

  ormct2_logic u_logic (
    .clk        (clk),
    .d          (d),
    .test_mode  (test_mode),
    .bitstream  (bitstream),
    .test_data  (test_data),
    .test_frame (test_frame)
  );

  // first rising edge at 12.5 ns, as in the transistor deck
  always #(PeriodNs / 2.0) clk = ~clk;

  // a coherent sine of SignalBin periods in the record, updated between edges
  integer cycle = 0;
  always @(negedge clk) begin
    vin = InputDc + InputAmplitude * $sin(2.0 * 3.14159265358979 * SignalBin * (cycle + 1) / Cycles);
  end

  integer bits_file;
  integer trace_file;
  integer frames = 0;
  integer frame_bits = 0;
  integer frame_cycle = 0;
  integer count = 0;

  initial begin
    bits_file = $fopen("model_bits.txt", "w");
    trace_file = $fopen("model_trace.txt", "w");
    if (bits_file == 0 || trace_file == 0) begin
      $display("model_tb: cannot write model_bits.txt or model_trace.txt");
      $finish;
    end
  end

  // the bitstream as the quantizer decided it, after each sampling edge
  always @(posedge clk) begin
    if (cycle >= 1 && cycle <= Cycles)
      $fwrite(bits_file, "%0d\n", bitstream);
    if (cycle < TraceCycles)
      $fwrite(trace_file, "%.4f %.6f %.6f\n", $realtime, int1, int2);
    if (cycle == TestStart)
      test_mode <= 1'b1;
    cycle <= cycle + 1;
  end

  // test frames, MSB first, each with the cycle of its first bit
  always @(negedge clk) begin
    if (test_frame === 1'b1) begin
      if (frame_bits == 0)
        frame_cycle = cycle;
      count = 2 * count + (test_data === 1'b1);
      frame_bits = frame_bits + 1;
      if (frame_bits == 13) begin
        frames = frames + 1;
        $display("frame %0d count = %0d from cycle %0d", frames, count, frame_cycle);
        count = 0;
        frame_bits = 0;
      end
    end else if (frame_bits != 0) begin
      $display("model_tb: a frame of %0d bits", frame_bits);
      frame_bits = 0;
      count = 0;
    end
  end

  initial begin
    wait (cycle > Cycles && frames >= Frames);
    $fclose(bits_file);
    $fclose(trace_file);
    $display("model_tb: done after %0d cycles", Cycles);
    $finish;
  end

endmodule
