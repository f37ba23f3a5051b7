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

Review after the model
----------------------

The build with the model and the logic was reviewed against its CI run at all
four corners, by reading its benches and model and by hand calculation. A first
revision that rescaled the front end (Idac 20 uA, Rin 25 kOhm, C1 5 pF) was
reviewed in turn, and items 41 to 45 dropped it. Items 31 to 34 and 37 concern
the loop's dynamics and the model's agreement, which the next revision
builds; until then they stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The counts' 3 sigma offset and gain came from a committed mismatch
       record at tt and slow_hot, written before the k0 copy changed, and
       slow_cold and fast_hot borrowed another corner's figures.
     - a row rests on no simulation at its corner
     - The model bench runs 20 fixed seeds of op-amp 1's offset, the gain
       Idac Rin/vref and the signed edge skew at its own corner. No bench
       reads a record.
     - model bench at every corner (the mean and sigma of each figure).
   * - 27
     - The zero count left out the DAC's edge skew, about 82 counts a
       nanosecond at 0 FS, and the dac_edge bench printed it without its
       sign.
     - misses testmode_zero
     - The skew is printed with its sign and applied at its mean plus and
       minus 3 sigma. The drivers are sized for matching, the fast halves
       of the n switch drivers most, because their vsg is only vcn; the
       benches that hold the dac give its rails a starting point, without
       which slow_cold found no operating point with those drivers.
     - model bench (count_zero), dac_edge bench (edge_skew_ps signed). The
       skew's 3 sigma still reads above 20 ps at slow_cold and slow_hot
       (pending, dac_edge_skew).
   * - 28
     - The gain sigma of 0.17% takes the span 10.6 counts at 3 sigma.
     - misses testmode_span
     - None within this architecture. Three attempts are recorded and the
       row stays printed with its best figure.
     - model bench (count_span), the pending line of testmode_span.
   * - 29
     - Most of the DAC's noise was the flicker noise of its units (79% of
       the P cell's power at tt).
     - misses the noise stretch
     - Units at lower gm/I with more area, within the slow_hot headroom.
       The noise post, which now splits each contributor referred to the
       input, shows flicker at 7% of the P cell's power and 3.7% of the N
       cell's, so the 79% was an output-referred share and the cells' noise
       is channel thermal noise. P units at 16 um length reached 102 uVrms
       at tt but took psrr at slow_hot to 36 dB, and were taken back.
     - noise bench and its post (white and flicker of each contributor).
   * - 30
     - The noise bench holds the DAC at full scale, so its figure is a
       bound, not the in-band noise in operation.
     - overstates the noise
     - The row is read as a bound. The model takes the shares apart.
     - noise bench. The model's split of the shares is not built yet
       (pending, model_dynamics).
   * - 31
     - Switch-gate charge on vcp may make the cell current follow the
       transition density.
     - unmeasured gain error
     - A DAC bench at two transition densities printing the charge per
       clock.
     - not built yet (pending, model_dynamics).
   * - 32
     - Over 160 cycles a 0.02 density error needs a DAC gain 13% wrong, so
       model_agreement can't see the loop's dynamics (the k0 fault leaves it
       unmoved).
     - the model's main check is blind
     - A second agreement figure on the int1 and int2 trajectories.
     - not built yet (pending, model_dynamics).
   * - 33
     - The model's lag takes a feedback factor of one and its DAC edges the
       midpoint crossing.
     - optimistic SNDR margin
     - Lag from the integrator's closed-loop phase, edges by equal charge.
     - not built yet (pending, model_dynamics).
   * - 34
     - The model has no supply ripple, slew, clock jitter or quantizer
       hysteresis.
     - SNDR claimed with ripple
     - Model them or state them as conditions the SNDR does not cover.
     - not built yet (pending, model_dynamics).
   * - 35
     - One frame at one start phase carries up to 1.5 counts from the
       integrator states at its ends.
     - cuts margin on both counts
     - Eight frames with different start phases, the furthest printed.
     - model bench (count_zero, count_span).
   * - 36
     - The model bench checked only the frames' lengths.
     - the bench around the model is not self-checking
     - Each frame's count is compared with the tally of the bits of its
       window, and the bench fails on any difference.
     - model bench, and the model tests with a planted miscount.
   * - 37
     - No run powers the loop up from 0 V or overloads the input.
     - possible hang
     - The model's recovery from 1.5 FS and a transistor run from a 0 V
       supply.
     - not built yet (pending, loop_recovery).
   * - 38
     - The crossings were recorded before the dac and k0 changes.
     - the corners are not closed
     - make crossings again on the current netlists, with psrr and
       dac_startup added.
     - make crossings, which now runs both (doc/crossings.rst). cmfb_pm
       read 44.92 deg at cold_fast_passives at 6b02bf5, and 45.80 deg
       at 872682f.
   * - 39
     - A noise test at rel = 0.3 passed a factor of 2 in power, the Icarus
       tests skipped without iverilog, and the loop figures had no
       known-answer test.
     - tests that can't fail
     - Power within 10%, a missing tool fails, a synthetic one-pole record.
     - tests/test_model.py, tests/test_characterise.py.
   * - 40
     - The modulator's transient took 1177 s a corner, and CI 1780 to
       4278 s.
     - misses the 30-minute aim
     - Largest step chosen by measurement, the mismatch runs fitted in.
       The step turned out to be set by the truncation error, so the
       0.25 ns cap saves about a quarter of the run, not more. The
       modulator deck runs at reltol 1e-3 with a 0.1 ns cap, which runs
       at fast_hot where 0.25 ns did not, the model and modulator benches
       share one characterisation a corner, the psrr and op-amp 1 searches
       start at gmin stepping, and the quantizer bench runs nine
       transients, not twelve.
     - the design notes (modulator bench, psrr bench, quantizer bench),
       CI's printed wall and CPU time.
   * - 41
     - The rescaled span budget does not close (unit sigma falls by the
       square root of 2, the span takes two windows' end states).
     - misses testmode_span
     - The span is declared out of reach.
     - the pending line of testmode_span.
   * - 42
     - A fourfold reference pair at half of Rref halves the pole at rref.
     - misses vref_pm
     - Not adopted.
     - design notes (dac, attempt 2).
   * - 43
     - C1 at 5 pF with a doubled pair takes op-amp 1 to about 47 to 50 deg.
     - misses opamp1_pm
     - The rescaling is dropped. The larger pair comes with a second stage
       of 1.33 times the gm, drawn, in the netlist from f6e30e9 on, and
       meeting every op-amp 1 row on its extraction (design notes,
       integrator1).
     - opamp1 bench on the extracted integrator1.
   * - 44
     - Twenty seeds of the three figures cost about 500 s a corner, and the
       k0 fault repeated them at four corners.
     - misses the 30-minute aim
     - One operating-point deck a seed, a short skew transient, workers,
       and the k0 fault at one corner with the sndr alone.
     - model bench run times, the k0 fault's command.
   * - 45
     - Twenty seeds pin sigma only to about plus or minus 20%.
     - cuts margin on the zero count
     - make mismatch keeps 100 seeds at each corner as the cross-check, and
       the model page states the method.
     - doc/model.rst, and doc/mismatch.rst from make mismatch at 6b02bf5:
       the 20 seeds' sigmas read 4 to 22% below the 100 seeds' for the
       skew (22% at fast_hot, about 0.3 counts of the zero count there),
       12 to 13% below for the gain and 9 to 11% above for the offset.
   * - 46
     - The psrr bench held d, db and the trim pins ideal, but the chip
       drives them from the rippling supply (45.22 dB at slow_hot).
     - misses psrr
     - The bench drives them so. C1's trim switches sit on the output.
     - psrr bench.
   * - 47
     - The vref formula read the reference loop 6 deg high (44.1 deg at
       slow_cold, broken exactly).
     - misses vref_pm
     - Broken at xa1's gate, the circuit holds 46.9 deg; a zero that
       moved listed misses is left out.
     - vref bench.
