# ormct2

ormct2 is a second-order continuous-time delta-sigma modulator IP on IHP SG13G2
(sg13_lv devices only) for phase-current sensing in an industrial motor drive.
It samples at 40 MHz, digitises a 400 kHz band (OSR 50) and delivers a 1-bit
NRZ bitstream from a 1.08 to 1.32 V supply shared with the drive's logic, over
-40 to 125 C. The loop is two active-RC integrators with a series Rz C2 zero,
a quantizer with a retiming flip-flop on a delayed clock, and one steered P and
N current cell as the DAC. The loop closes through the quantizer's own latches,
so no synthesised logic is needed to convert. Synthesised test-mode logic
retimes the bitstream and counts its ones over 4096 clocks for a production
tester, and a real-number SystemVerilog model of the loop, fed with the blocks'
figures at each corner, gives the SNDR and the test counts.

```
            Rin                    R2
 vinp ──/\/\──┬──[ op-amp 1 ]──┬──/\/\──┬──[ op-amp 2 ]──┬── preamp ── StrongARM ── SR ── retime ──┬── d, db
 vinn ──/\/\──┤   C1 + trim    │        │ Rz + C2 + trim │          (clk)            (clk + 3 ns)  │
              │ vgp, vgn       │ int1   │                │ int2                                     │
              └──────◄── dac (drivers, one P and one N cell, steered, NRZ) ◄──────────────────────────┘
                        Idac = vref/(4 Rref), Rref = Rin/4 in the Rin array, vcmo = 1.2 vref, ik0 to the k0 cell
  bias: beta multiplier with start-up ──► ib1 ib2 ibq ibd
  logic: d ──► bitstream (falling edge), ones counter over 4096 clocks ──► test_data, test_frame
```

The loop coefficients come from design/loop.py, which maps the NTF
(1 - z^-1)^2 to k0 + (c1 s Ts + c0)/(s Ts)^2 for an NRZ pulse delayed by the
3.5 ns excess loop delay. It gives c0 = 1, c1 = 1.64 (Rz = 41 kOhm with
C2 = 1 pF) and k0 = 0.2198 (11 mV at the quantizer input). Its behavioural
loop reads 64.8 dB of SQNR at -6 dBFS with k0 and 60.6 dB without
(`make loop`). The op-amps' closed-loop lag adds 1 to 4 ns to that delay, so
the quantizer's k0 cell runs from a 25 uA copy of the reference current and
gives about 27 mV, which the model shows to hold the SNDR at every corner (see
doc/design_notes.rst).

| Block | File | Contents | View |
|---|---|---|---|
| integrator1 | ip/integrator1.spice, layout/integrator1.py | op-amp 1 with resistive CMFB, Rin, Rref as four Rin strings, C1 with the 4-bit trim switched on the output side, 590 fF between the virtual grounds | drawn, extracted |
| integrator2 | ip/integrator2.spice | op-amp 2 with resistive CMFB, R2, Rz, C2 with the trim | schematic |
| quantizer | ip/quantizer.spice, layout/quantizer.py | clock buffer, degenerated preamp with the k0 cell, StrongARM, NAND SR latch, RC delay line, retiming flip-flop, output drivers | drawn, extracted |
| dac | ip/dac.spice | reference op-amp driving a replica of the cells at four times their current, P and N cells with cascoded steering switches, switch drivers, vcmo and ik0 copies, start-up | schematic |
| bias | ip/bias.spice | beta multiplier with NMOS cascodes and start-up, four 10 uA PMOS outputs | schematic |
| top | ip/ormct2.spice | the five blocks and the nets between them | |
| logic | rtl/ormct2_logic.sv, rtl/ormct2_reset_sync.sv, flow/ | bitstream flop on the falling edge, test_mode reset synchroniser, window and ones counters, serial port; stock OpenROAD flow with sg13g2_stdcell | RTL, routed |
| model | model/*.sv | one real-number module a block, integrated in closed form between the dac's edges (doc/model.rst) | model |

## Results

The figures below come from one run of `signoff run` on each configuration in
signoff/, in a clean clone of b75ed32, with integrator1 and the quantizer
simulated from their extracted layouts and the other blocks from their
schematics; they are copied from the run's values.csv files.
doc/datasheet.rst lists every row with its view, generated from the same run.
Limits are the specification's. The rows still open stand in signoff/pending
with their reasons, and CI prints that list.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | View |
|---|---|---|---|---|---|---|
| sndr at -6 dBFS | at least 60 dB | 63.17 | 62.27 | 63.18 | 62.95 | model |
| sndr_stretch | at least 64 dB (stretch) | 63.17 | 62.27 | 63.18 | 62.95 | model, missed |
| testmode_zero, furthest over 3-sigma offset and skew | 2040 to 2056 | 2045 | 2052 | 2044 | 2044 | model with the logic, 20 seeds a corner |
| testmode_span, furthest over 3-sigma gain and offset | 2040 to 2056 | 2056 | 2057 | 2040 | 2038 | same, missed |
| model_agreement (density_error) | at most 0.02 | 0 | 0 | 0 | 0 | model against transistors |
| convert_corners (density at 0.3 FS) | 0.63 to 0.67 | 0.650 | 0.650 | 0.644 | 0.650 | extracted integrator1 and quantizer |
| supply_current | at most 4.6 mA | 1.84 | | | | same |
| opamp1_gain | at least 45 dB | 54.2 | 54.6 | 49.3 | 53.1 | extracted |
| opamp1_gbw | at least 100 MHz | 152.8 | 118.9 | 179.4 | 200.6 | extracted |
| opamp1_pm | at least 55 deg | 69.2 | 75.2 | 58.4 | 58.6 | extracted |
| opamp2_pm | at least 45 deg | 57.0 | 60.4 | 54.8 | 53.0 | schematic |
| cmfb_pm, worse op-amp | at least 45 deg | 49.9 | 51.6 | 50.6 | 49.1 | extracted integrator1 |
| vref_pm, loop broken at the reference pair's gate | at least 45 deg | 55.4 | 46.9 | 66.2 | 65.3 | extracted integrator1 |
| quantizer_delay | at most 2 ns | 0.82 | 1.87 | 1.47 | 0.59 | extracted |
| psrr, worst of 20, d, db and trim pins at the supply node | at least 46 dB | 55.3 | 56.0 | 46.9 | 51.2 | extracted integrator1 |
| bias_startup, worst of three ramps | at most 2 us | 0 | 0.13 | 0.14 | 0.30 | schematic |
| noise (stretch) | at most 100 uVrms | 111.9 | 111.5 | 114.3 | 115.0 | extracted integrator1, missed |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | RTL |
| flow (violations, setup, hold) | 0, at least 0 ns, at least 0 ns | 0, 6.30, 0.099 | | | | routed, slow and fast Liberty |
| time_constant (integrator1 alone) | 0.96 to 1.04 | 0.987 | 1.014 | | 1.011 | extracted |
| quantizer_clock_to_d (quantizer alone) | at most 5 ns | 2.91 | 4.65 | | 2.04 | extracted |

The model bench's 20 seeds in that run gave op-amp 1's offset a sigma of
0.340 / 0.339 / 0.351 / 0.349 mV, the gain Idac Rin/vref 0.112 / 0.121 /
0.110 / 0.112 % and the dac's signed edge skew 5.34 / 5.40 / 5.60 / 5.79 ps
at tt / slow_cold / slow_hot / fast_hot. testmode_span misses at 3 sigma of
the dac's gain and is out of reach in this architecture; its attempts are in
doc/design_notes.rst. The thinnest margins are psrr at slow_hot (46.9 dB
against 46, set in its worst seeds by op-amp 1's second stage with mismatch),
quantizer_delay at slow_cold (1.87 ns against 2), vref_pm at slow_cold (46.9
deg against 45, gain margin 7.0 dB) and opamp1_pm at slow_hot (58.4 deg
against 55). The SNDR against input level is in doc/sndr_sweep.rst,
which names its run.

That run took 1672 s of wall time on 8 cores and 7483 s of user CPU, over the
aim of 5000 s (pending, ci_time), beside make crossings on two cores for its
first 13 minutes. The wall time of each bench, from its run folders, summed
over its runs: modulator 3738 s over four corners (longest 948 s), model 1599 s,
quantizer 727 s, psrr 591 s over 80 runs, cmfb 357 s, opamp1 258 s, the four
planted faults 514 s. The last CI run, .ci/run on a clean clone of c718057 (its
circuits are this run's, its vref bench the formula's) with an empty HOME,
took 1463 s of wall time and 7277 s of user CPU. The CI runs of the circuits
before it took 5350 to 6471 s of user CPU, and the same work took about a fifth
more or less CPU from run to run on this machine.

An earlier CI run, on a clean clone of 3646672 on a machine that ran ngspice
about twice as slowly, took 4278 s, with modulator runs of 2451 to 2760 s,
which is why the modulator bench's time-out is 100 minutes and the model
bench's 30.

## Use

Two commands on a fresh machine, from the project root:

```
make modulator    # draws the layouts, then the whole modulator at tt: density, supply current, the model's density_error, build/modulator_tt.png
make test         # the project's own tests (pytest)
```

Further targets: `make logic` (the logic's Icarus bench), `make flow` (the
logic through the stock OpenROAD flow, views in build/flow), `make sndr-sweep`
(the model's SNDR against input level and its spectrum at tt, doc/sndr_sweep.rst),
`make opamp1-plot`, `make mismatch`, `make crossings` and
`make datasheet SIGNOFF_RUN=build/signoff RUN_NAME="..."`, which writes
doc/datasheet.rst from the figures of a sign-off run.

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of
SIGNOFF PASS from `signoff run signoff/ormct2.toml` is signed off. Rows not met
yet stand in signoff/pending, which CI prints. Python packages (numpy, scipy,
matplotlib, pytest) are installed by the Makefile into build/venv. The model
and the logic run in Icarus Verilog (iverilog, vvp), the flow needs
OpenROAD-flow-scripts under $FLOW_HOME with Yosys and OpenROAD.

## Verification

signoff/ormct2.toml is of kind models. It includes the unchanged
signoff/ormct2.limits.toml, lists the five blocks as cells with their
schematics in ip/, and defines the benches in benches/. Every bench feeds vdd
through the corner's rsupply and lsupply, every transient bench adds the
clock-rate ripple, and signal and clock sources have rsource and 0.2 ns edges.
The trim code of each corner comes from benches/trim.inc (code 6 at tt, 2 at
slow_cold, 13 at slow_hot and fast_hot), which the model bench's own trim
search on the extracted integrator1 must match. A high trim pin is driven at
the supply node, ripple included, as the host's logic on the shared supply
drives it, and the psrr bench drives d and db from the supply node as the
quantizer's output inverters do. The .ac and .noise benches close the
integrator's DC path with a bench-only servo and print the virtual-ground
common mode (vg_cm).

| Bench | Kind | Prints | Rows |
|---|---|---|---|
| modulator | command (benches/modulator.py around benches/modulator.sp, then the model from the same start) | density, density_int1_corrected, idd_ma, model_density, density_error | convert_typical, convert_corners, supply_current, model_agreement |
| model | command (benches/model.py: benches/characterise.py and 20 fixed mismatch seeds of op-amp 1's offset, the gain Idac Rin/vref and the signed edge skew at the corner, then the model in Icarus with the logic, eight frames a case, each frame's count checked against its bits) | offset, gain and skew mean and sigma, sndr_db, count_zero, count_span | sndr, sndr_stretch, testmode_zero, testmode_span |
| logic | command (benches/logic.py, Icarus), no corners | failures, unknown_outputs | logic_bench, logic_reset |
| flow | command (flow/flow.py, stock OpenROAD flow, OpenSTA at the slow and fast Liberty with a 5% derate), no corners | violations, setup_slack_ns, hold_slack_ns | flow_violations, flow_setup_slack, flow_hold_slack |
| characterise | command, the model's block parameters (doc/characterise.rst) | 20 parameters | none (read by the model and modulator benches) |
| sndr_sweep | command, `make sndr-sweep` | peak_sndr_db | none (recorded) |
| opamp1 | .ac deck | gain_db, gbw_mhz, pm_deg, vg_cm | opamp1_gain, opamp1_gbw, opamp1_pm |
| opamp2 | .ac deck | pm_deg, vg_cm | opamp2_pm |
| cmfb | .ac deck | pm_deg for each op-amp | cmfb_pm |
| vref | command (benches/vref.py writes the dac again with the reference pair's xa1 gate on its own pin; benches/vref.sp, .ac, breaks the loop there and reads it by Middlebrook's double injection in both held d states, with no figure unless rref is within 5 mV of vref; tests/test_vref_loop.py checks the reading on a loop of ideal parts) | rref_error_mv, pm_deg, gain_margin_db, loopgain_db, crossover_mhz, each state's, and the worse | vref_pm |
| psrr | .ac deck, int1 with dac and bias, d, db and the trim pins at the supply node | psrr_db at 100 kHz, vg_cm | psrr |
| quantizer | .tran deck, post benches/quantizer_worst.py | delay_ns (worst of 8), retime_margin_ns | quantizer_delay |
| startup | .tran deck, post benches/startup_settle.py | settle_us | bias_startup |
| dac_startup | .tran deck from 0 V, post benches/dac_startup_settle.py | dac_settle_us, rref_error_mv | none (the planted fault dac_startup_leg_missing) |
| noise | .noise deck, post benches/noise_contributors.py | vn_uvrms, largest contributors | noise (stretch) |
| dac_edge | .tran deck | rise_ns, fall_ns, edge_skew_ps | none (recorded) |

The whole CI run prints its time at its end. doc/modulator_tt.png is the bitstream and integrator outputs of the tt
run of the modulator bench in the sign-off run in a clean clone of b75ed32.

Other records, outside CI: `make mismatch` (doc/mismatch.rst, 100 fixed seeds
at the four corners of op-amp 1's offset, the DAC gain Idac Rin/vref and the
signed DAC edge skew, beside the model bench's 20 seeds; the page names its
run), and `make crossings`, which runs each
block's shortest bench at the three crossings of the specification's ranges
(benches/crossings.toml) and writes doc/crossings.rst, which names its run.

The drawn blocks have configurations of kind analog of their own:
signoff/integrator1.toml (row time_constant, Rin C1 at the corner's trim code,
with the planted layout fault tests/faults/input_pair_drains_crossed.patch) and
signoff/quantizer.toml (row quantizer_clock_to_d). Both are built by
`make layout` from the kit's PCells into build/gds.

Planted faults, each a patch in tests/faults that the fault check applies to a
copy and whose row must then fail:

| Fault | Slip | Caught by |
|---|---|---|
| opamp2_miller_crossed | op-amp 2's Miller capacitors crossed | opamp2_pm |
| k0_copy_narrow | the k0 current copy drawn 40 um wide instead of 400 um | the model's sndr at tt alone, a command fault so that the seeds run once (57.99 dB in the faults check of the sign-off run of b75ed32) |
| input_pair_drains_crossed | op-amp 1's input pair drains crossed in the layout | LVS of integrator1 |
| logic_lsb_first | the count shifted out LSB first | logic_bench |
| dac_startup_leg_missing | the dac's start-up leg left out | the dac_startup bench at slow_cold |

The design review of the plan is in doc/design_review.rst and the design
failures met so far are in doc/design_notes.rst.
