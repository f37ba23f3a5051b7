`timescale 1ns / 1ps

module input_noise #(
  parameter real    NoiseUvrms    = 0.0,
  parameter real    DacNoiseUvrms = 0.0,
  parameter integer Seed          = 1
) ();

  // white to fs/2, held for a clock, so its power in the 400 kHz band is a fiftieth
  localparam real Spread = 7.0710678;
  localparam real OtherV = Spread * 1e-6 * $sqrt(NoiseUvrms * NoiseUvrms - DacNoiseUvrms * DacNoiseUvrms);
  localparam real DacV   = Spread * 1e-6 * DacNoiseUvrms;

  integer seed_q = Seed;

  function automatic real uniform();
    return ($unsigned($random(seed_q)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * ormct2_model_pkg::Pi * uniform());
  endfunction

  // The dac's white noise rides on its current, so the bitstream only flips its sign.
  task automatic draw(input real dac_sign, output real value);
    value = OtherV * normal() + dac_sign * DacV * normal();
  endtask

endmodule
