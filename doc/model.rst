Real-number model
=================

The model in model/ is SystemVerilog with real-valued signals, one module a
block, and runs in Icarus Verilog (iverilog -g2012), which handles real
ports and the hierarchical task calls that step the blocks in order. It stands
for the analog loop in the records that a transistor run cannot reach: the
SNDR over 2^16 clocks, the SNDR against input level, and the test counts
through the test-mode logic of rtl/. Its parameters come from block
simulations at the same corner (benches/characterise.py, see the
characterisation page) in the same signoff call: the model and modulator
benches of one call share one characterisation a corner, keyed by a hash of
the header, the netlist and the decks, and no call reads one from another.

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

Each clock period is cut at the dac's ramp into steps of 12.5 ns at most, and
each step is integrated in closed form: every section is first order,
y' = (G x - y)/tau, and is solved exactly for an input that moves in a straight
line across the step. The input is held for each clock period from its value
at the sampling edge, which leaves tones in the 400 kHz band unchanged but for
a half-period delay. 2^16 clocks take about 9 s (23 s at 2.5 ns steps, the
same SNDR within the spread of the loop's quantisation noise; design notes, model).

Runs
----

benches/model_tb.sv drives the model with the 40 MHz clock (first rising edge
at 12.5 ns, as in the transistor deck), a dc level or a coherent sine, and
feeds d to ormct2_logic. It writes the bitstream after each sampling edge and
decodes the test frames on the falling edge, each with the cycle of its first
bit. benches/model_run.py writes the run's parameters as an include, compiles
and runs it, and refuses a run that did not reach its end, a short record or
missing frames. It also tallies the ones of each frame's 4096-clock window in
the bitstream and refuses a run in which any frame's count differs from that
tally.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - sndr_db
     - 2^16 clocks at -6 dBFS, tone at bin 131 (80 kHz), noise on, the
       in-band SNDR by design/spectrum.py, as in design/loop.py
   * - count_zero
     - 0 FS at the four combinations of op-amp 1's offset and the dac's edge
       skew, each at its mean less and plus 3 sigma, eight frames each; the
       count furthest from 2048
   * - count_span
     - +0.5 FS less -0.5 FS, frame by frame, at the four combinations of the
       offset's 3-sigma ends and the gain's 3-sigma range, eight frames
       each; the span furthest from 2048
   * - density_error
     - the modulator bench runs the model for 200 cycles at 0.3 FS from the
       transistor deck's start (integrators empty, last decision a zero),
       with no noise and no mismatch, and compares the ones density of the
       last 160 cycles

Each count run settles for 512 clocks with test_mode low and then reads eight
frames back to back. The noise is on, so each frame starts from another state
of the loop and of its idle pattern, which is what a tester meets when it
raises test_mode at an arbitrary time.

Mismatch
--------

The 3-sigma values are drawn in the model bench itself, at its corner, from
20 fixed seeds (1 to 20). Each seed's decks take the corner's header with
every process section swapped for the kit's _mismatch variant (mos_tt to
mos_tt_mismatch, res_wcs to res_wcs_mismatch, and so on for the lv and hv
transistors, resistors, capacitors and HBTs) and with .option seed set to the
seed, as signoff's own sampled runs do. A header that lacks one of these
sections fails the bench. Integrator1 is extracted and has no op-amp
subcircuit of its own, so the offset is measured on the whole cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - Measurement
   * - offset_mv
     - benches/mismatch_op.sp, one operating point
     - integrator1 and the dac at full scale with d high, the outputs tied
       back to the virtual grounds through 20 kOhm; the offset is minus the
       difference of the virtual grounds
   * - gain_error_pct
     - the same operating point
     - Idac Rin/vref less one, with each input current scaled to its value
       at a virtual ground of exactly vcm, as in the dac_gain bench (the two
       agreed to 0.0011 % on five seeds)
   * - edge_skew_ps
     - benches/dac_edge.sp with its transient and control replaced
     - rising less falling delay of the dac's output at the rise and fall
       of d that the dac_edge bench measures

The skew transient keeps the dac_edge bench's length, because the skew settles
slowly from the operating point, and limits its step to 2 ns, beyond which the
solver's own error control sets the step and the run is no shorter. On the
first five seeds at tt, ``signoff sim benches/mismatch.toml skew dac_edge
--corner tt --samples 5 -j 1`` at 3c2b506-dirty (the dac drivers under
revision) gave the short run within 1.9 ps of the dac_edge bench's own
(10.6, -9.6, 9.5, -10.2 and -2.3 ps against 8.7, -8.3, 9.3, -9.9 and -2.5 ps),
against a sigma of about 10 ps.

The bench prints the mean and sigma of each figure (offset_mean_mv,
offset_sigma_mv, gain_mean_pct, gain_sigma_pct, skew_mean_ps, skew_sigma_ps).
The offset enters the model as Int1OffsetMv. The gain's mean is the circuit's
own and is already in the characterised Idac Rin/vref, so only its sigma is
applied, as a scale on DacGain. The skew is applied as a difference of the
rising and falling delays about their characterised middle, so that DacRiseNs
less DacFallNs equals the skew.

The ends of each range are combined linearly, which is conservative because
the three figures are independent and all reach 3 sigma together far less
often than each alone. With 20 seeds a sigma is known to about 16 % in one
standard error, so a 3-sigma end can lie about a fifth away from the true one.
`make mismatch` draws 100 seeds of the same decks at every corner and sets the
model bench's 20-seed figures beside them (doc/mismatch.rst).

Limits of the model
-------------------

The model has no supply ripple, no clock jitter and no signal-dependent
decision time (the retiming flip-flop removes it from the loop). The op-amps
are one-pole, so slewing is not modelled, and a clipped integrator holds its
state at the swing instead of losing its virtual ground. The noise is the
.noise estimate at the corner, white over the band, with the flicker part of
the estimate spread as white.
