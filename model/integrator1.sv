`timescale 1ns / 1ps

module integrator1 #(
  parameter real TauRatio = 1.0,
  parameter real GainDb   = 52.0,
  parameter real GbwMhz   = 140.0,
  parameter real SwingV   = 0.6
) (
  output real out
);
  import ormct2_model_pkg::*;

  // times in ns; Rin C1 is 5 Ts at the corner's trim code
  localparam real Rc      = 125.0 * TauRatio;
  localparam real Gain    = 10.0 ** (GainDb / 20.0);
  localparam real OmegaU  = 2.0 * Pi * GbwMhz * 1e-3;

  // -1 / (s^2 Rc/wu + s (Rc (1 + 1/A) + 1/wu) + 1/A)
  localparam real P       = Rc / OmegaU;
  localparam real Q       = Rc * (1.0 + 1.0 / Gain) + 1.0 / OmegaU;
  localparam real TauLag  = lag_of(P, Q, Gain);
  localparam real TauInt  = P / TauLag;

  real charge_q = 0.0;
  real out_q = 0.0;
  assign out = out_q;

  // x is the input less the dac, in volts at the input
  task automatic advance(input real h, input real x0, input real x1);
    real previous;
    previous = charge_q;
    charge_q = limit(first_order(charge_q, x0, x1, Gain, Gain * TauInt, h), SwingV);
    out_q = limit(first_order(out_q, previous, charge_q, 1.0, TauLag, h), SwingV);
  endtask

endmodule
