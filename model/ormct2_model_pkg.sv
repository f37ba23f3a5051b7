`timescale 1ns / 1ps

package ormct2_model_pkg;

  localparam real Pi = 3.14159265358979;

  // y' = (gain x - y) / tau, with x moving linearly from x0 to x1 over h
  function automatic real first_order(input real y0, input real x0, input real x1,
                                      input real gain, input real tau, input real h);
    real a, decay, lost;
    a = h / tau;
    decay = $exp(-a);
    // (1 - decay) / a, by its series where the subtraction would lose digits
    lost = (a < 1e-3) ? 1.0 - a / 2.0 + a * a / 6.0 : (1.0 - decay) / a;
    return y0 * decay + gain * (x1 - x0 * decay - (x1 - x0) * lost);
  endfunction

  function automatic real limit(input real value, input real bound);
    return (value > bound) ? bound : (value < -bound) ? -bound : value;
  endfunction

  // one-pole op-amp around an integrator: the loop's denominator
  // s^2 p + s q + 1/A factors as (s tau_int + 1/A)(1 + s tau_lag)
  function automatic real lag_of(input real p, input real q, input real gain);
    return 2.0 * p / (q + $sqrt(q * q - 4.0 * p / gain));
  endfunction

endpackage
