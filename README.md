# ormct2

ormct2 is a second-order continuous-time delta-sigma modulator IP on IHP SG13G2
(sg13_lv devices only) for phase-current sensing in an industrial motor drive.
It samples at 40 MHz, digitises a 400 kHz band (OSR 50) and delivers a 1-bit
NRZ bitstream from a 1.08 to 1.32 V supply shared with the drive's logic, over
-40 to 125 C. The loop is two active-RC integrators with a series Rz C2 zero,
a quantizer with a retiming flip-flop on a delayed clock, and one steered P and
N current cell as the DAC. The loop closes through the quantizer's own latches,
so no synthesised logic is needed to convert.

```
            Rin                    R2
 vinp ──/\/\──┬──[ op-amp 1 ]──┬──/\/\──┬──[ op-amp 2 ]──┬── preamp ── StrongARM ── SR ── retime ──┬── d, db
 vinn ──/\/\──┤   C1 + trim    │        │ Rz + C2 + trim │          (clk)            (clk + 3 ns)  │
              │ vgp, vgn       │ int1   │                │ int2                                     │
              └──────◄── dac (drivers, one P and one N cell, steered, NRZ) ◄──────────────────────────┘
                        Idac = vref / Rref, Rref in the Rin array, vcmo = 1.2 vref
  bias: beta multiplier with start-up ──► ib1 ib2 ibq ibd
```

The loop coefficients come from design/loop.py, which maps the NTF
(1 - z^-1)^2 to (c1 s Ts + c0)/(s Ts)^2 for an NRZ pulse delayed by the 3.5 ns
excess loop delay. It gives c1/c0 = 1.64, so Rz = 41 kOhm with C2 = 1 pF.

| Block | File | Contents |
|---|---|---|
| integrator1 | ip/integrator1.spice | op-amp 1 with resistive CMFB, Rin, Rref with its 50 Ohm segment, C1 with the 4-bit trim |
| integrator2 | ip/integrator2.spice | op-amp 2 with resistive CMFB, R2, Rz, C2 with the trim |
| quantizer | ip/quantizer.spice | clock buffer, preamp, StrongARM, NAND SR latch, delay line, retiming flip-flop, output buffers |
| dac | ip/dac.spice | reference loop with a cascoded PMOS pass device and replica switch, filtered cell gates, switch drivers (low-crossing P pair, high-crossing N pair), P and N cells, vcmo copy |
| bias | ip/bias.spice | beta multiplier with start-up, four 10 uA outputs |
| top | ip/ormct2.spice | the five blocks and the nets between them |

## Results

Every figure is on the schematic (no block is drawn yet) and comes from
`signoff sim signoff/ormct2.toml BENCH --corner CORNER` on the committed
netlists unless the run says otherwise. Limits are the specification's.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|---|
| convert_typical (density at 0.3 FS) | 0.63 to 0.67 | 0.644 (0.646 corrected by int1's charge) | | | | modulator, tt |
| supply_current | at most 4.6 mA | 1.33 mA | | | | modulator, tt |
| quantizer_delay | at most 2 ns | 0.58 | 1.20 | 0.97 | 0.45 | quantizer |
| retiming margin | printed | 2.45 ns | 3.54 ns | 2.10 ns | 1.71 ns | quantizer |
| bias_startup (1, 10, 100 us ramps) | at most 2 us | 0, 0, 0 | 0.13, 0, 0 | 0.14, 0, 0 | 0.30, 0, 0 | startup |
| opamp1_gain | at least 45 dB | 49.4 | 49.1 * | 45.5 * | 49.3 * | opamp1 |
| opamp1_gbw | at least 100 MHz | 125.3 | 128.7 * | 101.8 * | 113.0 * | opamp1 |
| opamp1_pm | at least 55 deg | 57.2 | 58.3 * | 56.6 * | 57.2 * | opamp1 |
| opamp2_pm | at least 45 deg | 57.9 | 55.9 * | 62.4 * | 61.3 * | opamp2 |
| cmfb_pm | at least 45 deg | 23.5 / 38.1 (missed) | | | | cmfb |
| vref_pm | at least 45 deg | 60.8 | about 56 | 59.2 | about 63 | vref |
| vref loop gain | 66 dB (design review) | 68.6 | about 68 | 44.9 (missed) | about 65.5 | vref |

Figures marked * were made by plain ngspice runs of the same decks with a bench
10 uA bias source in place of the bias block, and are rerun by CI. Empty cells
have not been run outside CI yet. psrr (20 mismatch samples a corner), noise
and convert_corners are first measured in CI. The model rows (sndr,
testmode_zero, testmode_span, model_agreement) have no bench yet.

## Use

Two commands on a fresh machine, from the project root:

```
make modulator    # the whole modulator at tt: density, supply current, build/modulator_tt.png
make test         # the project's own tests (pytest)
```

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of
SIGNOFF PASS from `signoff run signoff/ormct2.toml` is signed off. Rows not met
yet stand in signoff/pending, which CI prints. Python packages (numpy, scipy,
matplotlib, pytest) are installed by the Makefile into build/venv.

## Verification

signoff/ormct2.toml is of kind models. It includes the unchanged
signoff/ormct2.limits.toml, lists the five blocks as cells with their
schematics in ip/, and defines the benches in benches/. Every bench feeds vdd
through the corner's rsupply and lsupply, every transient bench adds the
clock-rate ripple, and signal and clock sources have rsource and 0.2 ns edges.
The trim code of each corner comes from benches/trim.inc (code 7 at tt, 2 at
slow_cold, 13 at slow_hot and fast_hot). The .ac and .noise benches close the
integrator's DC path with a bench-only servo and print the virtual-ground
common mode (vg_cm).

| Bench | Kind | Prints | Rows |
|---|---|---|---|
| modulator | command (benches/modulator.py around benches/modulator.sp) | density, density_int1_corrected, idd_ma | convert_typical, convert_corners, supply_current |
| opamp1 | .ac deck | gain_db, gbw_mhz, pm_deg, vg_cm | opamp1_gain, opamp1_gbw, opamp1_pm |
| opamp2 | .ac deck | pm_deg, vg_cm | opamp2_pm |
| cmfb | .ac deck | pm_deg for each op-amp | cmfb_pm |
| vref | .ac deck | pm_deg, loopgain_db | vref_pm |
| psrr | .ac deck, int1 with dac and bias | psrr_db at 100 kHz, vg_cm | psrr |
| quantizer | .tran deck, post benches/quantizer_worst.py | delay_ns (worst of 8), retime_margin_ns | quantizer_delay |
| startup | .tran deck, post benches/startup_settle.py | settle_us | bias_startup |
| noise | .noise deck, post benches/noise_contributors.py | vn_uvrms, largest contributors | noise (stretch) |
| dac_edge | .tran deck | rise_ns, fall_ns, edge_skew_ps | none yet |

The CI time of each bench and of the whole run is recorded here once CI has
run on this configuration. The modulator bench took about 8 min at tt on one
core. doc/modulator_tt.png is the bitstream and integrator outputs of that run.

The design review of the plan is in doc/design_review.rst and the design
failures met so far are in doc/design_notes.rst.
