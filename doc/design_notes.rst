Design notes
============

Each design failure met while building the blocks, with its cause and fix.
Attempts on a row that still misses are numbered, so that a row can be shown
out of reach after three.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Failure
     - Cause
     - Fix
   * - quantizer
     - +1 mV after -100 mV was decided wrongly at tt.
     - The NAND SR latch hung directly on the StrongARM outputs, and its
       state-dependent gate load gave several mV of hysteresis.
     - Equal inverter buffers between the StrongARM and the SR latch.
   * - quantizer
     - The retiming edge came 4.4 to 5.2 ns after clk at slow_cold.
     - The delay-line drivers' on-resistance was comparable to R, and the
       inverters after the RC nodes switched late on slow ramps.
     - Stronger drivers with a 31 kOhm R, and high-threshold inverters after
       the RC nodes. The edge still spreads from 2.1 ns (fast_hot) to
       4.6 ns (slow_cold), see the quantizer section of the datasheet.
   * - quantizer bench
     - The per-case delays written by wrdata were unreadable.
     - The lists were written under the transient's time scale.
     - A fresh plot (setplot new) before each list.
   * - quantizer bench
     - Half the clock amplitude was lost after reset in the ripple-phase
       loop.
     - .csparam values do not survive reset.
     - The threshold is taken from a .meas in every run.
