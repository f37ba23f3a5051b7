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
   * - dac
     - Reference loop gain 44.9 dB at slow_hot (attempt 1 above).
     - Common-mode gain of the reference op-amp and 13 to 15 dB in the pass
       stage.
     - Replaced by the replica reference at four times the cell current and a
       telescopic reference op-amp. Loop gain 82 to 101 dB over the corners.
   * - integrators
     - cmfb_pm 23.5 and 38.1 deg at tt (attempt 1 above).
     - The bench's 1 MOhm servo added a common-mode path, and op-amp 2's
       error pair sat off its tail's voltage.
     - 20 kOhm servo resistors, error pairs at the input pair's w/l per
       ampere. 54.5 to 70.8 deg over the corners.
   * - op-amp 1
     - opamp1_gain 42.7 dB at slow_hot.
     - The 72/0.25 um second stage needed 0.62 V of vsg, which left the input
       pair 0.17 V of vds, and the 1 um sinks added output conductance.
     - Second stage twice as wide, pair at L 1 um, sinks at L 1.5 um. 48.2 dB
       at slow_hot.
   * - op-amp 1
     - Operating point lost at slow_cold in the op-amp benches.
     - The dac's reference loop has a state near zero current, which the
       operating point search can reach from its default start.
     - A .nodeset on the dac ports in the benches. The dac's own start-up
       from that state is listed as pending (dac_startup).
   * - op-amp 1
     - Output common mode 20 mV above vcmo at slow_hot with 16/1 um loads.
     - The CMFB tail sat in triode at 0.18 V because the error pair needed
       more vgs than the input pair.
     - Error pair at the input pair's w/l per ampere, loads at 26/1 um. Error
       2 to 5 mV at every corner.
   * - op-amp 1
     - 38 deg of phase margin with a 64/0.75 um pair and 0.7 pF.
     - The twice-wider second stage loads xp, so the second pole fell.
     - Cc 0.81 pF, Rz from a 3 um rppd, 360/1.5 um sinks. 59.8 to 62.5 deg
       over the corners, 110 MHz at slow_cold.
   * - op-amp 1
     - cmfb_pm 45.1 deg at fast_hot.
     - Longer loads put a pole at cmg near 1.5 times the common-mode
       crossover.
     - The CMFB diode is a full copy of one load. 54.5 deg.
   * - op-amp 1
     - Loads noisier than the input pair (2.38 mV against 1.75 mV at the
       output at tt), attempts 1 to 3.
     - PMOS flicker per area is about 3.7 times the NMOS's, and longer loads
       load the CMFB node (attempt 2 took cmfb_pm to 35 deg, attempt 3 lost
       the operating point at slow_cold).
     - Open: loads kept at 26/1 um (attempt 1). No row sets it.
   * - op-amp 1
     - Output common mode 27 mV below vcmo at fast_hot.
     - NMOS copies with 16 um fingers carried 25% more than their width ratio
       against an 8 um-finger unit.
     - Every copy of a unit keeps the unit's finger width.
   * - op-amp 2
     - Output common mode 8.8 mV above vcmo at slow_hot.
     - The 4/0.5 um error pair left its tail nearer triode.
     - Error pair at 8/0.5 um. 0.4 mV.
   * - op-amp benches
     - A loop whose Miller capacitors were crossed printed a phase margin of
       265 deg.
     - The margin was 180 plus the phase at the crossover, whatever its sign.
     - A loop whose phase is still above 0 at its crossover is given minus that phase as
       its margin, so the row fails. The planted fault opamp2_miller_crossed
       covers it.
   * - quantizer
     - A latch input of 0.7 mV decided wrongly at slow_hot with k0 in place.
     - The conducting k0 switch loaded one preamp output only, and the
       StrongARM kickback turned that into a d-dependent offset.
     - Dummy k0 switches on the opposite outputs.
   * - quantizer
     - k0 read 12.5 mV at tt against 11.0 mV.
     - The 2/2 um mirror units ran in weak inversion and the output unit sat
       0.3 V higher.
     - 1/4 um units and a 13.5 um degeneration resistor. k0 10.7 to 11.1 mV
       over the corners.
   * - quantizer bench
     - The latch saw 0.75 to 1.08 mV instead of 1 mV.
     - k0 moves about 2% with the ripple phase, and the steps were placed
       from another phase's k0.
     - Each phase measures k0 first, and the post script refuses a net input
       off by more than 0.05 mV.
   * - quantizer bench
     - wrdata lists of signed values came out short.
     - compose reads its list as an expression, so a negative value became a
       subtraction.
     - Each value is put in parentheses.
   * - quantizer
     - d followed clk by 2.4 ns at fast_hot and 5.4 ns at slow_cold against
       the 3.5 ns the loop was fitted for (62.1 dB behavioural at slow_cold).
     - The rppd and cmim corners and the inverters' trip points after the RC
       nodes. Balanced inverters widened the spread (attempt 1).
     - Delay resistors from 31 to 25 kOhm, so d follows clk by 2.0 to 4.6 ns
       and the loop delay stays under 0.2 Ts (63.6 dB behavioural at
       slow_cold).
   * - dac
     - psrr about 5 dB and noise 172 to 191 uVrms in the first cut.
     - Weak-inversion cells and a gate filter whose resistor pulled the
       P-cell gate off vdd.
     - Strong-inversion cells, no gate filter, replica reference at four
       times the cell current (design review items 15 and 24).
   * - dac
     - Reference op-amp mirror in triode at slow_hot, loop gain 43 dB, and
       the loop opened with currents from the constant-gm bias.
     - 0.76 V of vgs with 0.31 V across the device, and the bias rises 15%
       hot while vcn followed the reference.
     - Mirror devices as copies of the N unit, tail, vcp and vcn derived from
       the reference current with a small start-up share from ibias.
   * - dac
     - psrr 43 dB at tt, attempts 1 and 2 of the first rebuild.
     - The op-amp output pg crossed from a vss-referenced mirror, and the
       replica switches' gate-drain capacitance injected ripple that only the
       on side cancelled.
     - Regulated cascodes, then one off-switch copy on the N master. 48.8 dB
       at tt nominal.
   * - dac
     - psrr 19 to 29 dB at slow_hot and 35 to 37 dB at fast_hot (attempt 3).
     - vcp sits 0.36 V above vss at slow_hot, its feed leaves saturation and
       vcp moves 35 mV/V.
     - See the next row.
   * - dac
     - psrr 24 to 48 dB at slow_hot over 20 samples (attempt 4).
     - Telescopic reference op-amp with both mirror sides on vdd, 160/8 um P
       units, vcn stack in saturation. tt then met (49.1 to 59.9 dB). At
       slow_hot the worst sample's DAC currents equal the nominal one's: ib1
       ripples 12 mV/V at 100 kHz and op-amp 1's mismatch turns its tail
       ripple into 4.6 mV/V at its input.
     - Continued in the bias block (next rows).
   * - dac bench
     - vref printed pm_deg of 207 to 236 deg after the op-amp change.
     - The op-amp's common-mode gain flipped the sign of the single-injection
       reading.
     - Two ac runs (vref, then a current into rref) solved for the op-amp's
       differential gain, and no figure when the loop starts away from 0 deg.
       Its product with rref/pg was not the loop gain near the crossover
       (the dac bench row on the loop break, below).
   * - psrr and noise benches
     - Figures printed at slow_cold from an operating point with int1 at 4
       mV.
     - The op-amp and the reference loop each have a state near zero current.
     - The benches print a figure only with the virtual grounds within 50 mV
       of vcm and rref within 5 mV of vref, start from a .nodeset, and the
       servo carries 20 kOhm.
   * - integrator1 layout
     - DRC M1.b at the guard-ring corners, V2.a and M2.b at repeated drops,
       pSD and EXTB at close small resistors.
     - Abutting tap PCells leave a notch, drops of one net landed 0.06 um
       apart, resistors on a 3 um pitch.
     - A Metal1 frame over each ring, drops on the first or 0.6 um from it,
       small resistors at their width plus 2 um.
   * - integrator1 layout
     - LVS refused the ideal wire loads.
     - cparasitic can't be drawn.
     - The wire loads were removed once the block was drawn.
   * - integrator1 layout
     - xp to xn 43 fF, outp to outn 40 fF, Rin C1 2.7% above nominal.
     - Trunks of paired nets ran side by side for 100 um, and the floating
       trim node t3 coupled into C1.
     - Trunks next to their terminals, trim switches in their own row under
       C1. Rin C1 1.1 to 1.9% above nominal (row time_constant, within 4%).
   * - integrator1 layout
     - psrr at tt 47.7 and 50.3 dB in the two states against 49.1 dB on the
       schematic.
     - Uneven coupling from rippling nets into the two virtual grounds (5 to
       10 fF).
     - Virtual-ground rails next to static lines only, error pair on both
       sides of the input pair.
   * - quantizer layout
     - LVS: both ends of every rppd open.
     - The far head of a rotated rppd was placed 0.56 um short.
     - Head position corrected.
   * - quantizer layout
     - DRC CntB, pSD.b, M1.d, M3.d, M4.d and TM1.a.
     - Overlapping tap strips merged their contacts, small pads under the
       minimum area, a contact strip past the MIM plate.
     - Ring sides clear of the tap row, taller pads, via stack pads 0.3 by
       0.5 um, contacts inside the plate.
   * - quantizer layout
     - Clock to d 6.6 ns at tt and an offset above 30 mV on the first
       extraction.
     - Delay nodes ran in parallel for 50 to 120 um, and clki coupled 5.6 fF
       into san against 0.8 fF into sap.
     - Items in list order with resistor ends facing their neighbours, paired
       nets between vss shields with equal lengths, mirrored right halves,
       split latch tail.
   * - bias
     - ib1 rippled 8 to 12 %/V at 100 kHz, which op-amp 1's mismatch turned
       into 4.6 mV/V at its input (psrr 24 dB in the worst slow_hot sample,
       attempt 5 on psrr).
     - Plain PMOS outputs, and the core's gate p followed vdd only to 4 to 9
       mV/V.
     - Cascodes on the core's PMOS pair and on every output with a PTAT
       cascode gate. 1.7 to 4.2 %/V, psrr at slow_hot 43.4 to 45.9 dB over 20
       samples, at fast_hot 44.5 to 52.9 dB. Still missed.
   * - bias
     - 80 um output cascodes coupled 10 uA/V of 40 MHz ripple into ib1 and
       broke the start-up reading.
     - Gate-drain and well capacitance of wide cascodes.
     - Cascodes 20/1 um at the core's current density.
   * - dac
     - At slow_cold the operating point of the op-amp, psrr and noise benches
       reached a state with no reference current (vcmo 0 V, pg and vcp near
       vdd).
     - Every bias of the dac derives from the reference current, and the
       ibias start-up shares were too small to turn the p units and switches
       on at -40 C.
     - A start-up leg (xst1 to xst4) pulls pg and vcp down until the n master
       conducts, then turns off (st 15 to 21 mV).
       The dac_startup bench powers bias and dac up from 0 V and sees the
       reference settle at every corner. Without the leg the reference stays
       at 0 V at tt and slow_cold (the planted fault
       dac_startup_leg_missing).
   * - opamp1 bench
     - At slow_cold the bench reads -17.6 dB with the extracted integrator1:
       the outputs settle 0.87 V apart while the dac and the virtual grounds
       are at their intended levels.
     - The operating point search failed (gmin stepping on integrator2,
       source stepping on the extracted integrator1 with the dac) and fell
       back to a transient operating point, in which the 1e6 H servo can't
       settle. The 22 uA was the unsettled servo.
     - A 10 uV node tolerance (vntol) in the opamp1 and cmfb benches, whose
       search then completes by source stepping, and no figure when the
       outputs sit more than 50 mV apart. 52.9 dB, 110.3 MHz and 62.5 deg
       at slow_cold extracted, cmfb_pm 55.6 and 70.8 deg.
   * - quantizer layout
     - quantizer_delay 2.20 ns at slow_cold and clock to d 6.42 ns on the
       extracted netlist (schematic 1.30 ns and 4.45 ns).
     - In the two-row layout every net with NMOS and PMOS pins crosses a 22
       um channel, which puts about 20 fF on san and sap and 9 fF on each
       delay-line node.
     - PMOS row 1 um above the NMOS row with the tracks over both, the
       StrongARM between its output buffers with the SR latch beside it, the
       delay line in a bank of its own, and delay resistors from 48 to 44 um
       for their drawn wiring. san and sap 14.6 fF, clki 12.8 fF, RC nodes
       3.6 and 4.3 fF. 1.87 ns and 4.65 ns at slow_cold.
   * - benches
     - opamp1, opamp2, cmfb and quantizer decks carried their own .param line
       with vdd = 1.2.
     - A first-cut leftover; signoff writes the corner's parameters after it,
       so the corner's supply was used, but the line misled a reader.
     - The lines were removed; every bench takes its parameters from the
       corner.
   * - bias
     - The cascoded bias lost the operating point at slow_cold in the
       modulator, opamp2, vref and psrr benches (transient op, timestep too
       small).
     - Not found in the time; the cascode gate and the dac's dead state
       together change the solver's path.
     - The plain outputs were taken back, so psrr stays missed at slow_hot
       and fast_hot.
   * - dac
     - psrr 38.0 dB at fast_hot and 41.0 dB at slow_hot, worst of 20
       (attempt 6).
     - The start-up pull-downs xst3 and xst4 (1/1 um) leaked at 125 C with
       a current that rose with vdd, so pg did not follow vdd and rref moved
       0.43 mV/V from dc up (9 uV/V at 27 C).
     - xst3 and xst4 at 0.5/4 um. fast_hot 49.3 to 52.8 dB over 20 samples,
       start-up unchanged (0.26 us at slow_cold).
   * - dac
     - psrr 41.4 dB at slow_hot after attempt 6 (attempt 7).
     - vcp moved 18 mV/V against vdd. Its sink, a unit copy at ng under a
       cascode at vcn, had 0.06 V across the cascode and 0.34 V across a
       unit whose vdsat is 0.29 V, so it carried 1 uA/V of the ripple.
     - Sink from a copy of the tail diode xb7 (vdsat 0.18 V) under a weak
       inversion cascode with its gate on nb. slow_hot 43.2 to 48.1 dB and
       slow_cold 43.9 to 47.3 dB over 20 samples. Still missed. The P unit
       keeps 0.14 V at slow_cold and 0.23 V at slow_hot, the cell's drain
       sits at vcm against the replica's vref, and op-amp 1's mismatch turns
       the bias core's 8.7 mV/V at p into a differential error. Moving vcp
       either way or shifting the replica's drain to vcm traded one corner or
       one cell against the other.
   * - bias
     - psrr 43.2 dB at slow_hot in sample 11 after attempt 7 (attempt 8).
     - ib1 rippled 8.6 mV/V at its gate, taken for the path by which op-amp
       1's mismatch reaches the output.
     - Core and output PMOS at 160/12 um halved the ripple at ib1, but the
       worst sample read 43.24 dB (from 43.20), so that path is not the one
       that sets the spread. Taken back, psrr stays pending.
   * - dac
     - psrr 43.2 dB at slow_hot and 43.9 dB at slow_cold after attempt 8
       (attempt 9).
     - The P cell's ripple set both: the 20/0.5 um switch needed so much vsg
       that the P unit kept 0.14 V at slow_cold and 0.23 V at slow_hot, near
       its vdsat, so it turned the switch's source ripple into current.
     - Every P switch and its copies at 40/0.5 um, their drivers twice as
       wide, and two off-switch copies on the n master (one left the low
       state at 47 dB at slow_cold). Worst of 20: tt 57.4, slow_cold 50.5,
       slow_hot 46.3, fast_hot 51.2 dB. The switching charge error per edge
       grew from 28 to 38 fC of a 990 fC pulse at tt, symmetric in rise and
       fall, so the loop sees about 0.25 ns more delay. vref_pm at slow_cold
       45.9 deg.
   * - dac
     - The DAC's edge skew over 100 seeds rose from 24 and 43 ps worst (tt,
       slow_hot) to 77 and 120 ps with the 40 um switches.
     - The switch gates fall towards vcp at about 0.6 V/ns, so the switches'
       threshold mismatch becomes timing. Stronger drivers did not speed the
       gate, which is held by the charge the switches return to vcp.
     - Open, no row sets it. The model takes the skew from the mismatch
       record.
   * - quantizer layout
     - +1 mV decided low at slow_cold or fast_hot on three intermediate
       drawings.
     - Small wiring asymmetries that added up to more than 1.3 mV at the
       latch: the clock buffer's wire beside pon, san and sap tracks at
       different heights, and a clki track reaching one buffer only.
     - Clock buffer left of the latch, pair tracks only where no pin or
       PMOS device lies under them, clki as long on both sides. The latch
       side couplings match within 0.04 fF.
   * - quantizer layout
     - With the k0 cell beside the output drivers the bench gave no figure at
       fast_hot.
     - pon and pop ran the whole bank (49 fF), and the k0 readings of the
       short and full runs differed by 0.7 %, so the latch saw 1.05 to 1.08
       mV.
     - The k0 cell back beside the preamp (pon and pop 34 fF).
   * - layout scripts
     - Two builds of the quantizer gave different tracks, and a changed
       resistor length was not redrawn.
     - Nets of equal length were taken in set order, and the GDS did not
       depend on its netlist in the Makefile.
     - Ties broken by name, and build/gds/NAME.gds depends on ip/NAME.spice.
   * - opamp2 and cmfb benches
     - At slow_cold ngspice had not finished after 30 minutes in CI once the
       dac switches were 40 um.
     - The operating point searches failed and fell back to transient
       operating points that the 1e6 H servos never let settle. In the cmfb
       bench the first search converged and the ones before each ac run
       failed in gmin stepping, then in source stepping from where it had
       stopped.
     - The 10 uV node tolerance of the opamp1 bench in opamp2, and gmin
       stepping skipped in cmfb. opamp2_pm 60.4 deg and cmfb_pm 55.6 and
       70.8 deg at slow_cold, all four corners converge.
   * - dac
     - Idac Rin/vref -0.44 % at tt with a sigma of 0.28 % over 100 seeds,
       so the model's test span at the 3-sigma gain would read about 2073
       counts (testmode_span, attempt 1).
     - xc5 saw 44 mV less vds than its diode master behind its 10 um switch
       (In 0.9 % low), and the 10/8 um n units gave about 0.4 % of current
       sigma each.
     - n units at 40/32 um and n switches 40 um wide. The mean is now +0.08
       and +0.10 % and the sigma 0.17 % (make mismatch at 7d2b7fa). The
       reference op-amp's offset (0.59 mV sigma, 0.12 % of Idac) now leads,
       then the resistor array (0.10 %).
   * - dac
     - psrr 32.6 to 33.1 dB at slow_hot with the 40/32 um n units.
     - The start-up sink xst2, drawn as a full n unit, coupled the start-up
       node's ripple into ng through its gate-drain capacitance.
     - xst2 stays 10/8 um. 48.8 to 54.5 dB at slow_hot over 20 samples.
   * - loop
     - The model's sndr read 56.5 dB at slow_cold and 59.8 to 59.9 dB at tt
       and slow_hot with k0 at 11 mV.
     - Op-amp 2's closed-loop lag, (1 + Rz/R2) over its unity-gain
       frequency (2.8 ns at tt and 3.8 ns at slow_cold), and op-amp 1's
       (1.1 ns) add to the 3 to 5.3 ns of delay that k0 was fitted for.
       Twice op-amp 2's bandwidth alone gave 58.5 dB at slow_cold.
     - ik0 at 25 uA (two and a half p units), so k0 is about 27 mV. In the
       model, 63.7 to 65.3 dB without noise at the four corners.
   * - trim
     - The characterisation's own trim search chose code 6 at tt on the
       extracted integrator1, against code 7 from benches/trim.inc.
     - The drawn C1 carries about 1.4 % of wiring, which the include left
       out (Rin C1 0.986 at code 6 and 1.018 at code 7).
     - The include multiplies the RC product by 1.014. tt now runs at code
       6, the other corners keep 2, 13 and 13.
   * - quantizer benches
     - With k0 at 27 mV the latch saw -1.064 mV at slow_cold.
     - The step placement used k0 from a short first run with smaller
       steps, which reads k0 0.25 % apart from the full run.
     - A second full run measures k0 at the steps' own size and the third
       places its steps from it.
   * - integrator2
     - Rz C2 reads 7 to 34 % above 41 ns (1.07 at slow_cold, 1.14 at tt,
       1.28 and 1.34 hot).
     - The channel capacitance of the switched-on trim switches sits on the
       Rz side of C2, so the zero lies at Rz (C2 + Cp), and more so at high
       codes.
     - Open. The model takes the measured zero, and the sndr holds with it.
   * - dac
     - testmode_span at the 3-sigma gain, attempt 2: the reference op-amp's
       pair (xa1, xa2) at 80/8 um and its mirror (xa3, xa4) at 160/4 um,
       four times the area of each.
     - The pair's gate sits on rref, so four times its capacitance lowers
       the pole there.
     - Not adopted. The gain's sigma fell from 0.161 to 0.136 % (30 seeds at
       tt, signoff sim benches/mismatch.toml dac_gain on a scratch copy of
       the dac with these sizes, not kept), but vref_pm fell to
       20.8 deg at slow_cold and 32.9 deg at tt.
   * - dac
     - testmode_span at the 3-sigma gain, attempt 3: the mirror alone at
       160/4 um.
     - The mirror's share of the offset is small, and its diode node is the
       reference loop's second pole.
     - Not adopted. Sigma 0.156 % over the same 30 seeds, and vref_pm 38.2
       deg at slow_cold. With the resistor array at 0.10 % of sigma and the p
       mirrors at 0.11 %, a span within 8 counts at 3 sigma needs wider
       resistor units in the drawn integrator1 and a reference op-amp whose
       input pair does not set the loop's pole, or a dynamic element matching
       of the cells, so the row stays open with its best figure, the revision
       of attempt 1.
   * - modulator bench
     - In a CI run on a clean clone of 42a0a02 the four transient runs had
       not finished after the bench's 45-minute time-out, so
       model_agreement, supply_current and the two convert rows gave no
       figure.
     - That machine ran ngspice about twice as slowly as the one of the
       earlier CI runs: the tt run took 37 min alone there (make modulator
       on 42a0a02 with num_threads=1 added to the deck, as committed in
       3646672; same figures as before: density 0.65, density_error
       0.00625) against 22 min, and the four corners share the cores with the other benches
       in CI.
     - The modulator bench's time-out is 100 minutes and the model bench's
       30 (it reached 911 s of its 20 in that run); they stop a hung run
       and set no figure. The decks without it now set num_threads=1.
   * - make modulator
     - The progress line stayed at "setting up" for the whole transient.
     - signoff's spiceinit sets norefvalue, so ngspice writes no
       reference value to the log, and unset in the deck does not clear
       the flag once set.
     - The line says that the transient runs and counts the block
       characterisation decks written beside it, naming the newest; it
       still reads the reference value where ngspice writes one.
   * - modulator bench
     - One 200-cycle transient took about 1040 s at tt (the run of
       ``signoff sim signoff/ormct2.toml modulator --corner tt`` at
       3c2b506), most of CI's CPU time over four corners.
     - ``.tran 0.05n 5.02u`` also capped the step at 50 ps, although the
       truncation error allowed more. The written record needs only the
       50 ps grid, which linearize makes.
     - The largest step is given on its own as 0.25 ns. The same deck at
       tt (same header and netlist, plain ngspice beside the others) took
       766 s for 67103 accepted and 26507 rejected steps. Its bits equal
       the 50 ps run's for the first 136 cycles, int1 stays within
       0.38 mV of it over the first 130, and density (0.650), idd
       (1.591 mA) and density_error (0.00625) are unchanged. The runs at
       0.5 and 1 ns took the same steps (the error sets them) and equal
       the 0.25 ns run bit for bit. Not adopted then: reltol 1e-3 (2.5 times
       faster, but int1 2.8 mV off within 30 cycles and the bits apart
       from cycle 32; taken up later for CI's CPU budget, see the row
       below), KLU (same trajectory, no faster), and the
       trapezoidal method (15% fewer steps, but gear is what keeps the
       kit's devices clear of 'timestep too small').
   * - dac
     - The 20-seed edge skew had a sigma of 29.7 ps at tt with the slow
       driver halves at four times their W and L.
     - The fast halves of the n switch drivers (xd6, xd8) set the n edge
       at about 7 ps/mV of their threshold, because their vsg is only vcn,
       and the minimum-size xd1 and xd3 came next.
     - xd6 and xd8 at 24/0.39 um and xd1 and xd3 at 16/0.52 um, beside the
       slow halves. Sigma 5.5 ps and mean 0.9 ps at tt (``signoff sim
       benches/mismatch.toml dac_edge --corner tt --samples 20``). The
       other corners are read by the model bench.
   * - dac_edge bench
     - A nominal skew of -12 ps at tt, against -0.3 ps when settled.
     - The second period's edges still carried the recovery of vcp and vcn
       from the bench's operating point.
     - The bench reads the eighth period at a 20 ps step, which equals a
       5 ps step within 0.1 ps.
   * - noise bench
     - The split of the noise into white and flicker gave a flicker share
       of 79% for the P cell, referred to the output.
     - ngspice 45 writes one input-referred white component of each
       device with its output-referred total, and flicker is referred by
       another ratio than white noise.
     - The post leaves that entry out, takes white as the rest of the
       device's input-referred total and checks the sum. Flicker is 7% of
       the P cell's power and 3.7% of the N cell's at tt.
   * - dac
     - P units at 16 um length (gm/I from 11.5 to 8.9 at slow_hot) cut the
       noise to 102 uVrms at tt and 105 at slow_hot, but took psrr at
       slow_hot to 36.2 dB (worst of 20, ``signoff sim
       signoff/ormct2.toml psrr --corner slow_hot``).
     - The longer units halve the reference loop's gain at 100 kHz (64.8
       and 58.5 dB at slow_hot and fast_hot), which holds the cells
       against vdd.
     - Taken back to 8 um. The noise stretch stays open.
   * - integrator1
     - Op-amp 1's offset sigma of 0.75 to 0.86 mV (3 sigma up to 2.6 mV).
     - By switching mismatch off group by group (60 seeds at tt): the
       input pair 0.75 mV, the first-stage loads 0.32 mV, the second stage
       0.04 mV, the CMFB pair none.
     - A revision with the pair at 80/2 um, loads at 1.25 um length and a
       second stage of 1.33 times the gm gave a sigma of 0.47 to 0.52 mV
       over 20 seeds at the four corners, and met every op-amp 1 row on its
       extraction (DRC and LVS clean), with psrr at slow_hot 46.18 dB and
       cmfb_pm 48.7 deg. Loads at 2 um length had taken cmfb_pm to 23 to
       37 deg, and a fixed load part, a filtered load part and a
       degenerated error pair all failed. The revision is the netlist from
       f6e30e9 on: its runs there read opamp1_gain 49.3 to 54.6 dB,
       opamp1_gbw 118.7 to 200.5 MHz and opamp1_pm 58.6 to 68.7 deg over
       the four corners (``signoff sim signoff/ormct2.toml opamp1``), psrr
       46.32 dB at slow_hot (worst of 20), an offset sigma of 0.40 mV at tt
       in the model bench, and ``signoff run signoff/integrator1.toml``
       passed with the layout fault caught.
   * - dac
     - With the matched drivers, the opamp1 bench at slow_cold printed no
       gain (outputs 933 mV apart) and the model and modulator benches
       stopped on "source stepping failed" and a transient operating point
       (CI run of da258e5).
     - The drivers do not move the operating point (vcp 0.426 V, vcn
       0.747 V with either size), but the larger gates changed the search's
       path, and the transient operating point could not settle the
       benches' 1e6 H servos.
     - The benches that hold the dac start vcp at vdd - 0.65 V and vcn at
       0.75 V by .nodeset. On f6e30e9 the opamp1 bench and the model bench
       find the point at slow_cold (count_zero 2042 there, edge skew sigma
       7.8 ps, from ``signoff sim signoff/ormct2.toml model --corner
       slow_cold`` with the earlier op-amp 1).
   * - psrr bench
     - 17.6 s a seed at tt, 424 s of CPU for the 20 seeds.
     - Newton from the nodesets ran its 1000 iterations (itl1) and failed
       before each gmin stepping, four times a seed.
     - noopiter: the search starts at gmin stepping. 10.3 s a seed, the
       same psrr to 1e-4 dB; the op-amp 1 deck does the same. Then each
       ac keeps its own operating point (keepopinfo), which the checks
       read, in place of a separate op before it: 5.0 s a seed, the same
       figures to the printed digit (tt seed 1 of the CI run of 5b51d36).
   * - cmfb bench
     - In the CI run of 5b51d36 the cmfb bench at slow_cold found its
       point only by the transient fallback, outputs 925 mV apart, and
       printed no pm_deg.
     - The start given to the dac's rails, which the other benches need
       with the matched drivers, sent this deck's source stepping astray
       (it skips gmin stepping).
     - The cmfb deck gives the rails no start: 50.70 deg at slow_cold
       from the same run folder, as in the op-amp 1 revision's own runs.
   * - modulator bench
     - The modulator bench and the model bench each characterised the
       blocks at every corner, about 250 s of CPU twice; and a run of the
       modulator bench lost vg2_cm of the loop deck.
     - Two benches, one circuit and header; and ngspice's stdout,
       block-buffered into the pipe shared with stderr, took a note into the
       middle of the printed line.
     - The first of the two to arrive characterises, keyed by a hash of the
       header, the netlist without its comment lines and the decks and
       scripts; the other waits on a lock and reads the figures. ngspice
       runs under stdbuf -oL in every characterisation deck.
   * - model
     - Two of the three model runs' CPU went into steps of 2.5 ns.
     - Between dac edges each section's input is held or moves in a line,
       which the closed form integrates exactly at any step.
     - Steps of 12.5 ns at most. With the slow_cold blocks of the run
       above, the sndr read 62.06, 61.54 and 62.08 dB at 2.5, 5 and
       12.5 ns (the spread of one loop's quantisation noise over 2^16
       clocks), the counts the same within one, and a count run took 5.0 s
       against 11.4 s.
   * - modulator bench
     - One modulator transient took 1137 s at tt beside the other runs,
       and the four corners about 4500 s of CI's CPU, over the whole
       budget of 5000 s with the rest.
     - reltol 1e-4, which every deck takes from the configuration, sets
       both the Newton tolerance and the truncation-error tolerance of
       each step.
     - The deck sets reltol 1e-3 for itself. On f6e30e9's netlist at tt
       (same header and netlist, plain ngspice beside the others) the
       run took 494 s against 1137 s, with density 0.64375, idd 1.826 mA
       and a model density_error of 0.00625 as at 1e-4. Its int1 stays
       within 2.9 mV of the 1e-4 run for ten cycles, 3.6 mV for thirty,
       the bits part from cycle 43, and int1's peak over the 200 cycles
       reads 0.430 V against 0.374 V, a peak of another trajectory. A
       run at reltol 1e-5 found another start from the same .ic (int1 at
       1.2 V in the first cycle) and gives no reference.
   * - modulator bench
     - In the CI run on a clean clone of 5b51d36 the fast_hot transient
       stopped on 'timestep too small' at vdd_l, so supply_current,
       model_agreement and the two convert rows gave no figure there.
     - At reltol 1e-3 the 0.25 ns cap let a step through that the
       supply's inductor node could not follow at fast_hot. Tighter vntol
       and abstol, trtol, itl4 and reltol 3e-4 stopped the same way.
     - The largest step is 0.1 ns (``signoff sim signoff/ormct2.toml
       modulator`` on the working tree of 3a627b9 with the cap changed,
       one corner a run): fast_hot ran in 635 s with density 0.64375 and
       idd 3.180 mA; tt in 724 s of CPU with the block characterisation,
       density 0.650, int1 peak 0.401 V and density_error 0 (on f6e30e9's
       netlist, row above: 0.64375, 0.430 V and 0.00625 at the 0.25 ns
       cap, and 0.64375, 0.374 V and 0.00625 at reltol 1e-4, so density
       and density_error stay within one bit, one 160th, and the peak is
       another trajectory's); slow_cold density 0.64375, density_error 0.0125;
       slow_hot 0.650 and 0.00625. reltol 1e-4 also ran at fast_hot, in
       1031 s.
   * - integrator1
     - make crossings at 6b02bf5 read op-amp 1's cmfb_pm at 44.92 deg at
       cold_fast_passives against at least 45 (49.7 deg there with the
       earlier op-amp 1).
     - The revision's loads at 1.25 um length lower the pole at cmg, and
       its second stage of 1.33 times the gm, inside the common-mode loop,
       raises the loop's crossover.
     - Met from 872682f on, without a change to the loop itself: C1's trim
       switches moved to the output side took C1's bottom-plate sheet off
       the outputs (integrator1 rows below), and make crossings read
       45.80 deg there.
   * - quantizer bench
     - About 260 s a corner, twelve transients.
     - Each ripple phase ran its own short placing run.
     - The later phases place their second run from the phase before
       (k0 moves 0.7 mV between phases at tt, nearer than the short run's
       10 mV steps). 146 s a corner, delay_ns 0.813 ns at tt as before
       (``signoff sim signoff/ormct2.toml quantizer`` at the four corners
       of f6e30e9).
   * - characterisation
     - In the CI run on a clean clone of 31aac4e, CI took 6483 s of user
       CPU against the aim of 5000, and the quantizer's step of the block
       characterisation took 142 to 183 s a corner, run six times (four
       corners, and the k0 fault's clean and planted runs).
     - Each of its five offset trials ran quantizer.sp's inputs to 160 ns,
       with a second sample of step_a and a later sample of step_b that
       the trial does not read; each clock period with a decision costs
       about 2.5 s of ngspice.
     - The trials have inputs of their own and end at 110 ns (see the
       characterisation's page). ``signoff sim signoff/ormct2.toml
       characterise`` on the working tree of 31aac4e at tt and slow_cold
       gave the same quantizer_offset_mv as the CI run (-0.0208 and
       0.1066 mV) with trials of 12 s against 14 s, about 70 s of CPU
       over the six runs. In the CI run of 715c62f slow_hot read 0.067 mV
       against 0.0045 mV, inside the bisection's last step of 0.125 mV,
       and the model's sndr there 63.41 dB against 63.11 dB; the other
       corners' figures are unchanged. That run took 1241 s of wall time
       and 6021 s of user CPU; the cycles of the modulator and quantizer
       benches, which the rows fix, take most of it (pending).
   * - psrr bench
     - With d, db and the trim pins at the supply node, as the quantizer's
       output inverters and the host's logic drive them, psrr read 45.22 dB
       at slow_hot (seed 19, d high), 51.01, 49.96 and 50.36 dB at tt,
       slow_cold and fast_hot, against 46.32 dB at slow_hot with ideal
       levels (``signoff sim signoff/ormct2.toml psrr`` on the circuits of
       2074687).
     - The deck held d and db at the parameter vdd, and trim.inc drove the
       pins from sources of the parameter vdd.
     - d and db come from voltage-controlled sources of the supply node, and
       trim.inc gives every high pin the supply node's voltage in every
       bench (d2ba095).
   * - integrator1
     - psrr at slow_hot with the bench above, attempt 1: a vss rail over
       the virtual grounds' rails in every band and 6 um of clearance
       around their trunks, the trim switches still on the virtual-ground
       side. 45.74 dB (seed 16, d low).
     - A high trim pin pulls its ripple through the on trim switches' NMOS
       gates (up to 64/0.5 um) into both virtual grounds. The held dac turns
       that common mode into a differential current, because the on N
       cell's output conductance (94 nS at slow_hot, its 40/32 um unit's
       1.2 uS over a cascode gain of 13) is about seven times the P cell's.
       The share is the same without mismatch, and an ideal N cell removes
       it. These figures come from scratch copies of the psrr deck of seed 19
       at slow_hot, run without mismatch, with a common-mode charge injected
       at the virtual grounds, and with the N cell's unit replaced by an
       ideal source; the couplings come from its extracted netlist. The layout added 3.8 fF more from trim0 and trim3 to vgn than to
       vgp, from vgn's rail beside trim0's and a trim3 trunk 2.8 um from
       vgn's.
     - Not adopted alone. The shield and the clearance are kept in the
       revision below.
   * - integrator1
     - Attempt 2, C1's bottom plates on the virtual ground and the trim
       switches on the output side, at 0.5 um, with the shield: psrr 47.38
       dB at slow_hot, but opamp1_pm 45.4 deg at fast_hot and cmfb_pm 43.40
       deg at cold_fast_passives (44.92 before).
     - On the virtual ground the on switches' channels had set op-amp 1's
       feedback factor (0.47 at fast_hot, 0.58 without them), and on the
       output they loaded both loops (the loop gain and feedback factor from
       the opamp1 bench's two runs at fast_hot).
     - Not adopted. A shorter switch does not help at equal on-resistance:
       at slow_cold and 0.6 V, Ron times channel area is 11.5 to 16 kOhm um2
       from 0.25 to 0.7 um, because the halo raises the short device's
       threshold (an operating point of the NMOS and PMOS pair alone at W/L
       128 and 64, on the kit's ss models at -40 C).
   * - integrator1 and dac
     - Attempt 3, adopted from f2496ff on.
     - The switches' channels, the feedback factor and vcn's resistance, as
       above. The off n-switch driver's gate also couples d or db into vcn,
       which is the on n switch's gate (0.4 dB of the worst slow_hot seed).
     - Trim switches on the output side at 0.25 um and half the width, a
       quarter of the channel on the outputs (Ron 1.2 kOhm at slow_cold and
       0.6 V, from the same operating point, 0.26 kOhm for the 0.5 um
       switch). 590 fF between the virtual grounds in two halves of opposite
       orientation holds the feedback factor. The shield and clearance of
       attempt 1. A second copy of the dac's vcn stack, which alone took the
       worst slow_hot seed from 46.64 to 47.45 dB on the same draws (the
       stack appended at the end of the dac in a scratch copy, so that no
       other device's draw moved). Each change of the drawn block draws its
       mismatch anew (the extraction orders the devices), and the worst of
       20 at slow_hot read 46.90, 48.17 and 45.88 dB over three such
       drawings (``signoff sim signoff/ormct2.toml psrr`` on the working
       trees of f2496ff, of it with the keepers, and of it with the keepers
       and the smaller fixed part, before the dac's half copy).
   * - integrator1
     - The characterisation's swing sweep at tt had not finished after 35
       min (signoff run in a clean clone of f2496ff, stopped), and at
       slow_hot its trim search found
       code 12 (Rin C1 0.9866) against trim.inc's 13 (1.0151).
     - An off unit's plate floated between the output and the supply, held
       by leakage alone, so every point of the sweep needed gmin stepping.
       The new wiring added 0.4% to C1.
     - A 1/0.5 um PMOS from each plate to the virtual ground, gated by the
       trim pin, which sits at a quiet 0 V while it conducts: the same deck
       with keepers added to its extracted netlist ran in 36 s. C1's
       fixed part at 35.69 um: code 13 at slow_hot with 1.0123, and the
       search agrees with trim.inc at every corner (872682f).
   * - dac
     - At slow_hot the low held state read 7.6 dB below the high one without
       mismatch (51.7 against 59.3 dB, sample 1's psrr deck of 872682f's
       netlists without its mismatch sections, with two full copies).
     - The second off-switch copy on the n master balanced tt, slow_cold and
       fast_hot. The in-quadrature difference of the two states crosses zero
       near no copy at slow_hot and near 1.8 copies elsewhere.
     - Half a second copy, the minimax over the corners: the difference is
       0.94e-3 of the ripple at slow_hot and at most 0.74e-3 elsewhere,
       against 1.83e-3. psrr at slow_hot 46.89 dB against 45.88 dB on the
       same draws (872682f).
   * - cmfb bench
     - At slow_cold on f2496ff the op-amp 2 runs found no crossover, and op-amp
       1 read 60.2 deg against 51.6.
     - Each ac searches the operating point again, and the search from the
       previous point, with gmin stepping skipped, ended in another state.
     - Every search starts at gmin stepping, as in the psrr bench: 51.57
       and 70.83 deg at slow_cold.
   * - op-amp 1
     - The worst psrr seeds at slow_hot are set by op-amp 1 itself. In seed
       18, before the half copy on the dac's n master, 5.1e-3 of the ripple
       reached the outputs, and op-amp 1's supply connection gave 4.1e-3 of
       it in phase with the supply, its second stage's sources 4.9e-3 alone.
     - xp and xn follow vdd to 1.9% at 100 kHz, and the mismatch of xm5 and
       xm6 turns the rest into a differential current (the same deck split
       by the device groups of the extracted integrator1, each group's
       supply terminal alone carrying the ripple, and its nodes probed
       without mismatch).
     - Open: psrr holds at every corner, with 0.9 dB of margin at slow_hot.
   * - dac bench
     - vref_pm read 50.46 deg at slow_cold on 2074687's circuits (its own
       vref bench, ``signoff sim`` on a worktree), and the loop broken at
       xa1's gate has 44.13 deg at 3.37 MHz, against at least 45.
     - The bench read the loop as ad times b, b = rref/pg from the run that
       drives vref, which assumes that rref moves only through pg. Near the
       crossover part of the stimulus reaches rref around the loop, through
       the reference pair's gate capacitance and the tail. Every vref_pm
       figure in the rows above came from that formula.
     - benches/vref.py writes the corner's dac again with xa1's gate on its
       own pin, and the deck reads the loop there by Middlebrook's double
       injection, in both held states (432b49b). On 2074687's circuits: tt
       53.14, slow_cold 44.13, slow_hot 64.66, fast_hot 63.61 deg. On
       0732bb4's, where the second vcn stack's p unit adds gate capacitance
       on pg: 55.42, 46.91, 66.23 and 65.26 deg, the crossings 49.76 deg
       and more (``signoff sim`` vref, on a worktree of each).
   * - dac
     - vref_pm 46.91 deg at slow_cold, crossover 3.15 MHz, gain margin 6.99
       dB (sign-off run of b75ed32, whose dac is 0732bb4's): met, with 1.9
       deg of margin.
     - Rref with xa1's gate capacitance is the loop's second pole, near
       10 MHz: with the gate driven from an ideal buffer in a scratch copy
       of the deck the margin read 56.7 deg. The pair's area is set by the
       dac gain matching.
     - Not adopted. Scratch copies of 432b49b's vref deck on 0732bb4's
       netlists at slow_cold, d high: xcc at twice its area 48.5 deg. Every p unit but the replica's, and xcc, behind
       120 Ohm from the op-amp's output, a zero near rref's pole: 57.0 deg,
       but with the cells on the far side their ripple no longer followed
       the replica's, and psrr's worst seed at slow_hot fell from 46.89 to
       46.54 dB (``signoff sim`` psrr on that working tree; seed 18's deck
       with an ideal 116 Ohm read 46.55 dB). The bias copies alone (vcn stacks, tail, vcmo, k0) and
       xcc behind 250 Ohm (76bb40a): 54.03 deg at slow_cold and 60.76,
       69.25, 68.42 deg elsewhere, psrr 46.90 dB at slow_hot, every row
       met, but in its sign-off run in a clean clone sndr_stretch read
       61.62 dB at slow_cold against 62.27, testmode_span 2058 counts
       against 2057 and the 20-seed skew sigma 6.04 ps against 5.40: the
       dac's edges came 1.5 to 5 ps earlier and k0 0.2% higher, and over
       ten noise seeds of the model (benches/model_run.py on the two runs'
       characterised parameters) the mean sndr at slow_cold fell from
       62.27 to 62.05 dB. The dac stays at 0732bb4's.
