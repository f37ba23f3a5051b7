Real-number model
=================

The model in model/ is SystemVerilog with real-valued signals, one module a
block, and runs in Icarus Verilog (iverilog -g2012), which handles real
ports and the hierarchical task calls that step the blocks in order. It stands
for the analog loop in the records that a transistor run cannot reach: the
SNDR over 2^16 clocks, the SNDR against input level, and the test counts
through the test-mode logic of rtl/. Its parameters come from block
simulations at the same corner (benches/characterise.py, see the
characterisation page), never from a cache.

Equations
---------

Voltages are differential and referred to the input, where full scale is
1 V peak. Times are in ns, with Ts = 25 ns.

.. list-table::
   :header-rows: 1

   * - Module
     - Equation
     - Parameters
   * - integrator1
     - An active-RC integrator around a one-pole op-amp,
       -1 / (s^2 RC/wu + s (RC (1 + 1/A) + 1/wu) + 1/A), factored into a
       leaky integrator 1/(s tau_int + 1/A) and a lag 1/(1 + s tau_lag).
       Its input is the input less the dac, plus op-amp 1's offset and the
       noise. Output and state are clipped at the swing.
     - Rin C1 at the trim code, gain, GBW, swing
   * - integrator2
     - The same op-amp around R2, Rz and C2,
       -(1 + s Rz C2) / (s^2 (R2 + Rz) C2/wu + s (R2 C2 + (R2 + Rz) C2/A + 1/wu) + 1/A),
       with the zero applied to the integrator state before the lag.
     - R2 C2 and Rz C2 at the trim code, gain, GBW, swing
   * - quantizer
     - d = (int2 - k0 s > offset) at each rising clock edge, where s is +1
       or -1 as the retimed d in force, and d follows the edge by the clock
       to d delay.
     - k0, offset, clock to d
   * - dac
     - Idac Rin s, moved from one state to the other by a straight ramp
       whose middle follows the d edge by the rising or falling delay.
     - Idac Rin/vref, rise and fall delays, 10 to 90% edge time
   * - input_noise
     - A seeded white sequence held for each clock, of variance 50 times
       the in-band noise power, so that its power in the 400 kHz band is the
       .noise figure. The dac's share is multiplied by s, because its white
       noise rides on the steered current.
     - noise and the dac's share, seed

Each clock period is cut at the dac's ramp into steps of 2.5 ns at most, and
each step is integrated in closed form: every section is first order,
y' = (G x - y)/tau, and is solved exactly for an input that moves in a straight
line across the step. The input is held for each clock period from its value
at the sampling edge, which leaves tones in the 400 kHz band unchanged but for
a half-period delay. 2^16 clocks take about 15 s.

Runs
----

benches/model_tb.sv drives the model with the 40 MHz clock (first rising edge
at 12.5 ns, as in the transistor deck), a dc level or a coherent sine, and
feeds d to ormct2_logic. It writes the bitstream after each sampling edge and
decodes the test frames on the falling edge. benches/model_run.py writes the
run's parameters as an include, compiles and runs it, and refuses a run that
did not reach its end, a short record or missing frames.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - sndr_db
     - 2^16 clocks at -6 dBFS, tone at bin 131 (80 kHz), noise on, the
       in-band SNDR by design/spectrum.py, as in design/loop.py
   * - count_zero
     - 0 FS with op-amp 1's offset at the mean less and plus 3 sigma, 512
       clocks with test_mode low, then the first full frame; the count
       furthest from 2048
   * - count_span
     - +0.5 FS less -0.5 FS, at each end of the offset's range and of the
       gain's 3-sigma range; the span furthest from 2048
   * - density_error
     - the modulator bench runs the model for 200 cycles at 0.3 FS from the
       transistor deck's start (integrators empty, last decision a zero),
       with no noise and no mismatch, and compares the ones density of the
       last 160 cycles

The 3-sigma values come from model/mismatch.toml, which `make mismatch`
writes with the mismatch page. Its corners are tt and slow_hot. At slow_cold
and fast_hot the model takes the recorded corner whose range reaches furthest.
The gain's mean is the circuit's own and is already in the characterised
Idac Rin/vref, so only its sigma is applied there.

Limits of the model
-------------------

The model has no supply ripple, no clock jitter and no signal-dependent
decision time (the retiming flip-flop removes it from the loop). The op-amps
are one-pole, so slewing is not modelled, and a clipped integrator holds its
state at the swing instead of losing its virtual ground. The noise is the
.noise estimate at the corner, white over the band, with the flicker part of
the estimate spread as white.
