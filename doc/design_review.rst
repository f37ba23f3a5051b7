Design review
=============

The plan was reviewed twice before design work, by reading the specification
and the plan and working concrete cases by hand. The table keeps each fault
that held, its severity, the fix taken and the test or run that covers it.
"Pending" means the part that covers it is not built yet, and the case stands
on the pending list of signoff/pending until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With test_mode low, a reset synchroniser that clears every register
       also clears the falling-edge flop that drives bitstream, so bitstream
       stays at 0 in normal operation.
     - blocks the design
     - The bitstream flop has no reset.
     - logic bench (bitstream follows d with test_mode low) and its reset
       test.
   * - 2
     - The SR latch edge moves with the decision time, tau ln(Vs/|y|), which
       acts as signal-dependent DAC jitter (59 dB SNR at tau = 50 ps).
     - misses sndr
     - A retiming flip-flop on the clock delayed by about 3 ns drives the
       DAC, and the 3.5 ns excess loop delay is mapped into Rz.
     - quantizer bench (retime_margin_ns at every corner), design/loop.py
       tests, and the model's sndr at every corner.
   * - 3
     - Op-amp 2, the CMFB pairs and the preamp sat at vdd/2 = 0.54 V at
       1.08 V, less the divider's ripple.
     - misses rows at slow_cold
     - vcmo = 1.2 vref = 0.6 V from a copy of Idac through 60 kOhm, and
       R2 = 100 kOhm to keep int2 in the top headroom.
     - opamp2, cmfb and modulator benches at slow_cold and slow_hot.
   * - 4
     - The .ac servo inductor forces the virtual ground to the output common
       mode, which a bench then misreads.
     - benches misread
     - vcmo = vcm = 0.6 V, and every .ac and .noise bench prints the
       virtual-ground common mode (vg_cm), which must equal vcm within 10 mV.
     - opamp1, opamp2, psrr and noise benches.
   * - 5
     - The trim restores RC but not the op-amp's GBW, which keeps a -17% to
       +21% spread.
     - misses opamp1_gbw at slow_cold
     - Op-amp 1 is sized for 120 MHz at tt, and its PM is checked at
       fast_hot with that corner's trim code.
     - opamp1 bench at every corner, with the code from benches/trim.inc.
   * - 6
     - Untrimmed mismatch of op-amp 1 and the DAC mirrors against the
       test-count rows.
     - rows pass at the corners, parts fail
     - Op-amp 1, the reference op-amp and the DAC mirrors are sized for
       3 sigma within the budget.
     - make mismatch (100 seeds at tt and slow_hot), whose 3-sigma values
       the model bench takes. The dac gain's sigma (0.17 %) still leaves
       testmode_span pending.
   * - 7
     - At ss, 125 C, 1.08 V and bcs the constant-gm overdrives grow about
       threefold and Idac rises 9%, so a two-device P stack no longer fits
       in 0.455 V.
     - misses convert, sndr and span at a crossing
     - Corner slow_hot is a sign-off corner and every stack is sized there.
     - Every row at slow_hot.
   * - 8
     - Every sampling edge sees the same point of the clock-rate ripple, so
       the decision time was never checked at its worst phase.
     - cuts quantizer margin
     - The quantizer bench runs four ripple phases and prints the worst.
     - quantizer bench.
   * - 9
     - An NTF with out-of-band gain 1.5 gives 55 dB of SQNR, and the plan
       named two NTFs.
     - blocks sndr
     - The NTF is (1 - z^-1)^2, with quantisation budgeted at 144 uV.
     - design/loop.py tests and the model's sndr.
   * - 10
     - The window end state, the 50 Ohm source and a reference loop with
       less than 66 dB of gain take the test span past 8 counts.
     - misses testmode_span
     - Rref carries a segment equal to the driver's 50 Ohm, and the
       reference loop has at least 66 dB and a replica switch.
     - vref bench (loopgain_db) and the model's count_span, which stays
       pending at the dac gain's 3 sigma.
   * - 11
     - The reference chain's noise reaches both DAC cells in the same sense,
       which doubled the noise estimate.
     - misses the stretch row
     - An rppd and gate-capacitor filter near 10 kHz sits between the
       reference and the cell gates. The .noise bench counts the DAC in
       full with static switches.
     - noise bench, with its largest contributors printed.
   * - 12
     - The density over 160 cycles carries up to 0.01 from int1's state at
       the window ends, which uses up the model agreement.
     - cuts margin
     - Model and transistors start from the same state, and the modulator
       bench also prints the density corrected by int1's charge.
     - modulator bench (density_int1_corrected, and density_error against
       the model).
   * - 13
     - Separate modulator and agreement runs and faults on the long bench
       made nine long transients, over the 30-minute aim.
     - cuts margin
     - One modulator command bench serves four rows, the circuit fault aims
       at a block bench, and the deck starts from a defined state without a
       supply ramp.
     - CI time of each bench, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model has no offset or mismatch, so the test counts print about
       2048 at every corner while a part with a 6 mV op-amp offset reads
       2048 +/- 12 on the tester. The transistor run can't see it, because
       a density tolerance of 0.02 is 40 mV at the input.
     - parts fail on the tester
     - The model must take op-amp 1's offset and the Idac Rin error from a
       fixed-seed mismatch run at each corner, and print the count and span
       furthest from 2048.
     - model bench (count_zero and count_span over the 3-sigma offset and
       gain).
   * - S2
     - One d/db pair has one crossing voltage, so a P or an N cell turns off
       at every transition and its common-source node recharges from the
       virtual ground.
     - charge error the density rows do not see
     - The switch drivers are in the dac block, with a low-crossing pair
       for the P switches and a high-crossing pair for the N switches. The
       quantizer delivers d and db only.
     - dac_edge bench.
   * - S3
     - Stepping (1 - z^-1)^2 at zero input gives 0.33 to 0.4 rises a clock,
       so 100 ps of edge asymmetry costs 5.4 to 6.6 counts, not 2.
     - misses testmode_zero with the budgeted offset
     - The difference of the rising and falling DAC delays is held to
       30 ps and printed by the dac block's own bench.
     - dac_edge bench (edge_skew_ps), and its spread in make mismatch.

Review of the first conversion
------------------------------

The first transistor build was reviewed against its CI run at all four
corners and by reading its netlists and benches. The SQNR figures come from
behavioural loops at -6 dBFS. The revision that followed was reviewed again by
reading and hand calculation, which added items 21 to 25.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The (1 - z^-1)^2 loop with the 0.14 Ts loop delay left uncompensated
       reaches 60.5 to 60.8 dB of SQNR at -6 dBFS, which the measured noise
       takes below 60 dB of SNDR.
     - blocks sndr
     - The ELD path k0 = 0.2198 restores the exact NTF (64.8 dB).
     - design/loop.py tests (k0 against the closed form and a direct
       convolution, SQNR with and without k0), the modulator bench at every
       corner with k0 in the quantizer, and the model's sndr.
   * - 15
     - The DAC set the noise (172 to 191 uVrms) and a supply rejection of
       about 5 dB, through weak-inversion cells and a gate filter whose
       resistor pulled the P-cell gate off vdd.
     - misses psrr, the noise stretch and sndr margin
     - Strong-inversion cells with no gate filter, a replica reference at
       four times the cell current, the P-cell gate referred to vdd alone.
     - noise bench (contributors referred to the input), psrr bench in both
       held states.
   * - 16
     - The psrr bench's measure on vdb(a, b) was refused by ngspice, so no
       run gave a value.
     - check that can't run
     - The measure reads a vector made with let, and both held DAC states
       are run.
     - psrr bench, 20 samples at each corner in CI.
   * - 17
     - A wildcard pending row let met rows be missed with CI green.
     - rows once met do not gate
     - signoff/pending holds one line a row not met, with its figure.
     - signoff/pending, read by signoff run.
   * - 18
     - The README quoted figures from runs with an ideal bias source.
     - docs
     - Every figure names the run of the committed netlists that made it.
     - README and datasheet tables.
   * - 19
     - Op-amp 1 at 42.8 dB at slow_hot and 95.3 MHz at slow_cold, and the
       reference loop at 44.6 dB of gain at slow_hot.
     - misses rows
     - Op-amp 1 resized at slow_hot with longer, lower-gm loads, and the
       reference op-amp rebuilt with regulated cascodes.
     - opamp1 and vref benches at every corner (loopgain_db printed).
   * - 20
     - Op-amp 2's common-mode loop had no unity crossing at fast_hot, and
       its output common mode sat 30 to 50 mV off vcmo.
     - misses cmfb_pm
     - Error pairs matched to the input pairs, and the output common-mode
       error printed.
     - cmfb bench at every corner, out_cm_error_mv in the op-amp benches.
   * - 21
     - A zero-input psrr reading cancels the cells' supply terms and can't
       see the DAC.
     - blocks the design
     - The row reads the worse of the two held DAC states at full scale.
     - psrr bench (psrr_high_db, psrr_low_db, psrr_db).
   * - 22
     - k0 from the constant-gm bias into an undegenerated preamp drifts
       from 0.15 to 0.33 over temperature.
     - misses sndr
     - The k0 current is a copy of the reference current into a degenerated
       preamp, so k0 is a resistor ratio times vref.
     - quantizer bench (k0_mv and k0_units at every corner).
   * - 23
     - With k0 in place the quantizer bench decided at 12 mV, not 1 mV.
     - cuts margin
     - The steps are placed from k0 measured in the same run, so the latch
       sees +1 and -1 mV net.
     - quantizer bench, which refuses a run whose net input is off by more
       than 0.05 mV.
   * - 24
     - The reference chain's noise reaches both cells in the same sense and
       can't fit 15 uV without a 2 nF filter.
     - misses the noise stretch
     - Reference at four times the cell current, Rref as four Rin units in
       parallel, 4:1 mirrors.
     - noise bench.
   * - 25
     - A resonator sets NTF(1) = g, so the DC gain is below one and the test
       span misses by 5.5 counts.
     - misses testmode_span
     - No resonator; k0 alone restores the NTF with a DC gain of one.
     - design/loop.py (no resonator term) and the model's count_span.
