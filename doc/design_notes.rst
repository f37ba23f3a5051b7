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
   * - integrators
     - The operating point failed and fell back to a transient operating
       point, so the modulator ran from an unsettled state (vcmo at 0.45 V,
       density 0.694 at 0.3 FS).
     - The plates of switched-off trim capacitors float at DC, and the
       10 kHz gate filters of the dac then start far from their value.
     - rshunt=1e11 in the configuration's spice options, and a defined start
       that holds both sides of every integrating capacitor at 0.6 V. The
       density became 0.644.
   * - bias
     - Start-up took 8 us.
     - The start-up leg fed n1 behind the cascodes and was shut off early.
     - It now pulls p to vss until a copy of m1 turns it off.
   * - bias
     - Line regulation was 7%.
     - The lone m2 saw its Vds change with vdd.
     - m2 is cascoded, which gives 1.2%.
   * - dac
     - MOS-capacitor gate filters dropped 6 mV on gate leakage, a P-cell
       error near 5%.
     - Gate leakage through the 1 MOhm filter resistor.
     - MIM filter capacitors.
   * - dac
     - Reference loop gain 44.9 dB at slow_hot against the 66 dB of the
       design review (attempt 1).
     - Large common-mode gain of the reference op-amp from its uncascoded
       tail, and 13 to 15 dB in the pass stage.
     - Open: a cascoded tail and a wider pass device are being tried.
   * - integrators
     - Loop phase margin about 48 deg.
     - The trim switches' Ron C pole sat near 400 MHz.
     - Switch width doubled, pole near 800 MHz.
   * - integrators
     - Op-amp 2 phase margin about 35 deg.
     - Virtual-ground capacitance with R2 parallel Rz made a pole near
       27 MHz.
     - Input-pair width halved.
   * - integrators
     - cmfb_pm 23.5 and 38.1 deg at tt (attempt 1).
     - Not yet known; the bench's servo may add a common-mode path.
     - Open.
