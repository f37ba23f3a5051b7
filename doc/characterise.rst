Block characterisation
======================

The real-number model of ormct2 takes its block parameters from
benches/characterise.py, which simulates integrator1, integrator2, the
quantizer, the dac and the bias block in ngspice at one corner and returns
them as a dictionary. Integrator1 and the quantizer are simulated from their
extracted layouts and the other blocks from their schematics, as in every other
bench of signoff/ormct2.toml.

Use
---

A command bench that needs the parameters imports the module and calls
``characterise(folder, header, netlist)`` with its run folder, the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. The corner's vdd, vcm and vref are read
from the header's .param lines. On its own the module runs as the command
bench ``characterise`` of signoff/ormct2.toml, which no row reads:

::

   make build/venv/ready layout
   PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/ormct2.toml characterise --corner tt --out build/s_char -j 2

It prints each parameter as ``name = value``, and every composed deck and its
ngspice log are left in the run folder.

Each simulation is a deck of benches/ composed on the header and the netlist,
with its own ``.include ../ip/...`` lines dropped and, where noted, its control
section replaced. Any ngspice error, a failed measure, a timestep too small, a
failed source stepping, a transient operating point, a missing or unreadable
figure, or a virtual-ground common mode more than 50 mV from vcm raises
MeasureError, and the command then exits non-zero. Gmin stepping that fails
before source stepping succeeds is normal for these decks and is accepted.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 20 8 46 26

   * - Key
     - Unit
     - Measurement
     - Deck
   * - trim_code
     - code
     - Rin C1 at trial codes from code 7, stepping toward the nominal 125 ns
       until the next code is no nearer. C is Cnom (0.77 + code/30), so Rin C1
       must grow with the code at every step.
     - integrator1_rc.sp with fixed trim pins
   * - trim_code_include
     - code
     - The code that benches/trim.inc sets for the corner. It must equal
       trim_code, because every other bench and the modulator use it.
     - integrator1_rc.sp
   * - int1_tau_ratio
     - 1
     - Rin C1 at trim_code over 125 ns, from the virtual-ground currents at
       100 kHz
     - integrator1_rc.sp
   * - int2_tau_ratio
     - 1
     - R2 C2 over 100 ns, from the fit below
     - opamp1.sp, own control
   * - int2_zero_ratio
     - 1
     - The zero time constant over 41 ns. The ratio of the voltage across
       Rz and C2 to the current in R2 is fitted to (1 + s Rz C2)/(s R2 C2) at
       0.32, 1 and 3.2 MHz, so the op-amp's gain drops out.
     - opamp1.sp, own control
   * - opamp1_gain_db
     - dB
     - (outp - outn)/(vgp - vgn) at 10 kHz, input driven
     - opamp1.sp, own control
   * - opamp1_gbw_mhz
     - MHz
     - The same ratio at 10 MHz times 10 MHz
     - opamp1.sp, own control
   * - opamp2_gain_db, opamp2_gbw_mhz
     - dB, MHz
     - As for op-amp 1, at integrator2's own virtual grounds in the same run
     - opamp1.sp, own control
   * - int1_swing_v, int2_swing_v
     - V
     - Differential output at which d(out)/d(vg) falls to half its value at
       zero output, the nearer of the two directions. A differential current
       of up to 50 uA is swept into the virtual grounds of both integrators,
       with the bench's 20 kOhm servo resistors as feedback.
     - opamp1.sp, own control
   * - dac_gain
     - 1
     - Idac Rin/vref, 1 + gain_error_pct/100
     - dac_gain.sp
   * - dac_rise_ns, dac_fall_ns
     - ns
     - From d crossing vdd/2 to the first crossing of the midpoint of the
       settled differential output current after it
     - dac_edge.sp, own control
   * - dac_edge_ns
     - ns
     - 10 to 90 % time of the differential output current, mean of both edges
     - dac_edge.sp, own control
   * - k0_mv
     - mV
     - k0 referred to the quantizer input from the preamp output before the
       edges at 50, 75, 100 and 150 ns (positive, opposing d)
     - quantizer.sp, own control
   * - clock_to_d_ns
     - ns
     - clk to d, both at vdd/2, mean of a falling and a rising decision at
       1 mV net input at the latch
     - quantizer.sp, own control
   * - quantizer_offset_mv
     - mV
     - Input-referred decision threshold, the mean of the thresholds after a
       high and after a low decision, found by bisection (see below)
     - quantizer.sp, own control
   * - noise_uvrms
     - uVrms
     - Input-referred noise of integrator1 with dac and bias, 10 Hz to
       400 kHz
     - noise.sp
   * - dac_noise_uvrms
     - uVrms
     - Root-sum-square of the input-referred contributions of the devices
       under xdac, referred by measure.noise_referred
     - noise.sp

Integrators
-----------

The trim search runs integrator1_rc.sp once as it stands, for the code of
trim.inc, and then once for each trial code with the trim pins driven by fixed
sources through rsource in place of trim.inc. The op-amp, zero and swing
figures come from one run of the opamp1.sp circuit at trim.inc's code. Its
operating point is found with gmin stepping, which fails at some corners
before source stepping succeeds. Without gmin stepping the search was a tenth
as long, but source stepping then failed at slow_cold.

The swing sweep uses the servo resistors in place of C1 and C2, so its
small-signal gain is that of the op-amp loaded by 20 kOhm, a little below
opamp1_gain_db. The half-gain points are taken from the incremental gain
between sweep points, 20 mV of output apart.

Note that int2_zero_ratio is well above 1 (1.07 at slow_cold with code 2, 1.14
at tt with code 6, 1.34 at fast_hot with code 13, from signoff sim of the
characterise bench at d102e30 and, for tt, at d8302cf). The channel capacitance of
the switched-on trim switches hangs on the Rz side of C2, and the current
through Rz charges it as well as C2, so the zero lies at about Rz (C2 + Cp).
With an ideal op-amp and ideal resistors the circuit gives nearly the same
ratio, and the share grows with the trim code.

At tt the extracted integrator1 has Rin C1 ratios of 0.9859 at code 6 and
1.0183 at code 7 (the run at d102e30), so the search finds code 6. The drawn layout adds about
1.4 % to C1 (1.0045 at code 7 on the schematic), which trim.inc now counts,
so it sets code 6 at tt as well. The other corners keep their codes.

Dac
---

The edge run is dac_edge.sp to 135 ns with a 10 ps step, written to a file and
measured in Python. The gate feedthrough of the switches pulls the output
below its low level as d crosses, so an edge starts at the last crossing of
its first level (10 % rising, 90 % falling) before the first crossing of its
second. The recovery from the spike is counted as part of the edge.

Quantizer
---------

One run of the quantizer.sp circuit at ripple phase 0 does what quantizer.sp
does for each of its four phases: a run to 101 ns measures k0 and the preamp
gain, a run to 157 ns with steps placed from them measures k0 again at the
steps' own size, and a third run places the steps at 1 mV net input and gives
k0, clock_to_d_ns and the preamp's balance. The net input must lie within
0.2 mV of 1 mV, because the retiming edge, not the decision, sets clock to d.
k0_mv is therefore one ripple phase, where the quantizer row takes the mean of
four (they differ by about 2 %). Its sign is kept, positive when k0 moves the
input against d.

The offset is measured from decisions. Each trial is a run of the same circuit
to 110 ns with step_a and step_b set to the trial levels, and with inputs of
+100 mV sampled at 25 ns, step_a at 50 ns, -100 mV at 75 ns and step_b at
100 ns (quantizer.sp's own inputs hold step_a for a second sample and test
step_b again later, which a trial does not need). The edge at 50 ns follows a
high decision and tests the threshold after a high decision, and the edge at
100 ns follows a low one and tests the other. Both thresholds are
bisected together in five trials, from the preamp's balance plus and minus k0
with a bracket of 2 mV, so each is known to 0.0625 mV and the offset to the
same. A threshold that every trial decides the same way lies outside its
bracket, and the command raises.

Run time
--------

The characterisation takes a few minutes of one core at a corner, most of it
in the quantizer's transient runs and the integrators' operating point. The
model bench, which runs it first, took up to 463 s at a corner in the CI run
of 322bc4a.
