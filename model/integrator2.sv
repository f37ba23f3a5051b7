`timescale 1ns / 1ps

module integrator2 #(
  parameter real TauRatio  = 1.0,
  parameter real ZeroRatio = 1.0,
  parameter real GainDb    = 50.0,
  parameter real GbwMhz    = 100.0,
  parameter real SwingV    = 0.6
) (
  output real out
);
  import ormct2_model_pkg::*;

  // times in ns; R2 C2 is 4 Ts and Rz C2 is 1.64 Ts at the corner's trim code
  localparam real R2c2    = 100.0 * TauRatio;
  localparam real Rzc2    = 41.0 * ZeroRatio;
  localparam real Gain    = 10.0 ** (GainDb / 20.0);
  localparam real OmegaU  = 2.0 * Pi * GbwMhz * 1e-3;

  // -(1 + s Rz C2) / (s^2 (R2 + Rz) C2/wu + s (R2 C2 + (R2 + Rz) C2/A + 1/wu) + 1/A)
  localparam real P       = (R2c2 + Rzc2) / OmegaU;
  localparam real Q       = R2c2 + (R2c2 + Rzc2) / Gain + 1.0 / OmegaU;
  localparam real TauLag  = lag_of(P, Q, Gain);
  localparam real TauInt  = P / TauLag;

  // the zero: (1 + s Rz C2) w = w (1 - Rz C2/(A tau_int)) + v1 Rz C2/tau_int
  localparam real Hold    = 1.0 - Rzc2 / (Gain * TauInt);
  localparam real Direct  = Rzc2 / TauInt;

  real charge_q = 0.0;
  real out_q = 0.0;
  assign out = out_q;

  // v is integrator1's output over the step
  task automatic advance(input real h, input real v0, input real v1);
    real zero_before, zero_after;
    zero_before = charge_q * Hold + v0 * Direct;
    charge_q = limit(first_order(charge_q, v0, v1, Gain, Gain * TauInt, h), SwingV);
    zero_after = charge_q * Hold + v1 * Direct;
    out_q = limit(first_order(out_q, zero_before, zero_after, 1.0, TauLag, h), SwingV);
  endtask

endmodule
