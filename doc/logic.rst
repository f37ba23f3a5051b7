Test-mode logic
===============

The test-mode logic (``ormct2_logic``, rtl/) retimes the quantizer decision into
the NRZ output ``bitstream`` and, in production test, counts the ones of that
bitstream over windows of 4096 clocks. Each count is sent out serially, so a
tester reads the modulator's density without an FFT. The logic runs on the
40 MHz modulator clock and has no other clock or reset.

Ports
-----

==========  =========  =====================================================
Port        Direction  Function
==========  =========  =====================================================
clk         input      modulator clock, 40 MHz (25 ns)
d           input      quantizer decision, settled 2 to 5 ns after the rising
                       edge of clk
test_mode   input      1 runs the test count, 0 holds the test registers in
                       reset
bitstream   output     NRZ data, d retimed on the falling edge of clk
test_data   output     serial count, MSB first, low outside a frame
test_frame  output     high while test_data carries a count
==========  =========  =====================================================

Normal operation
----------------

``bitstream`` is d as sampled on the falling edge of clk, half a period after
the quantizer decided. Its flop has no reset, so ``bitstream`` follows d
whatever the state of ``test_mode``. It is unknown only until the first falling
edge after power-up.

While ``test_mode`` is low, the test registers are held in reset, and
``test_data`` and ``test_frame`` stay low.

Test mode
---------

``test_mode`` is asynchronous to clk. It clears the test registers as soon as it
falls, and a two-flop synchroniser releases them on the second rising edge after
it rises. Counting the rising edges after the rise of ``test_mode`` from 1, the
counters then sample ``bitstream`` on every rising edge from edge 3 on. A window
is 4096 samples, so window k holds the samples of edges 4096 (k - 1) + 3 to
4096 k + 2. Because ``bitstream`` is retimed on the falling edge, each sample is
the decision that the quantizer made one clock earlier.

On the last edge of a window, the count of its ones (0 to 4096, 13 bits) is
loaded into the shift register and the ones counter starts the next window from
zero. ``test_frame`` rises on that edge and stays high for exactly 13 clock
periods, during which ``test_data`` carries the count MSB first, one bit for
each period. The next window is counted meanwhile, so a frame follows every
4096 clocks for as long as ``test_mode`` stays high. The first frame after
``test_mode`` rises always carries a full window. A window cut short by a fall
of ``test_mode`` is discarded, together with any frame being sent.

``test_data`` and ``test_frame`` change just after the rising edge of clk. A
tester, or a model that decodes the frames, samples both on the falling edge.
The first falling edge at which ``test_frame`` is high carries bit 12 and the
thirteenth carries bit 0. The ones density of the window is the count divided
by 4096.

Registers
---------

All registers but ``bitstream_q`` are cleared while ``test_mode`` is low, and
all but ``bitstream_q`` are clocked on the rising edge.

====================  =====  ==================================================
Register              Bits   Function
====================  =====  ==================================================
bitstream_q           1      d retimed on the falling edge, drives bitstream,
                             no reset
u_reset_sync.sync_q   2      test reset synchroniser, cleared asynchronously by
                             test_mode low
window_q              12     clock count within the window, wraps from 4095
                             to 0
ones_q                13     ones of bitstream counted so far in the window
shift_q               13     count being sent, bit 12 drives test_data
bits_left_q           4      bits of the frame still to be shifted
frame_q               1      drives test_frame
====================  =====  ==================================================

Verification
------------

The self-checking testbench benches/logic_tb.sv runs in Icarus
(``python3 benches/logic.py``, or ``make logic`` through signoff). The
decision source benches/logic_source.sv drives d 3 ns after each rising edge
and can be replaced by the quantizer output of a model. The bench checks,
on every clock:

- that ``bitstream`` equals d as it was at the falling edge before,
- that ``test_frame`` and ``test_data`` are low with ``test_mode`` low and
  outside frames, and that every frame starts on the edge given above,
- that each bit of each frame equals the count that the bench tallies from d
  over the same window.

Frames are checked for streams of all zeros, all ones, alternating bits and a
random stream from a fixed seed, three frames each, and after ``test_mode`` is
dropped once within a window and once within a frame. The reset test sets d to
1, applies one falling edge and checks that no output is unknown and that
``bitstream`` is 1. The bench prints ``failures`` (mismatches, and frames
missed) and ``unknown_outputs`` (x or z on any output after reset), and stops
with an error after 200000 clock cycles.

The planted fault tests/faults/logic_lsb_first.patch sends each count LSB
first, and the bench reports 38 failures with it.

Implementation
--------------

flow/flow.py runs the stock OpenROAD flow on ``ormct2_logic`` for IHP SG13G2
(sg13g2_stdcell) in build/flow, with the configuration flow/config.mk and the
constraints flow/constraint.sdc. The flow repairs timing at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. OpenSTA then times
the final database with its extracted parasitics at each corner alone, with a
derate of 0.95 on early and 1.05 on late paths. The script prints the routing
DRC errors of the detailed router plus the nets that break the antenna rule
(``violations``), and the worst setup and hold slack over both corners. The
die is 140 um square with a 100 um core, and the power ring lies between the
two.

=====================  ===================  ================================================
Constraint             Value                Reason
=====================  ===================  ================================================
clk period             25 ns
clock uncertainty      0.25 ns setup,
                       0.1 ns hold
d input delay          2 to 5 ns            quantizer settling after the rising edge
test_mode              false path           asynchronous, enters the reset synchroniser only
test_data, test_frame  5 ns output delay    sampled on the falling edge
bitstream              5 ns output delay    read on the rising edge
=====================  ===================  ================================================

The flow bench (``make flow``, ``signoff sim signoff/ormct2.toml flow --out build/s_flow -j 2``) at revision
c9908d4 gave the figures below. The CI run of 4f543c1 printed the same worst slacks
(6.2992 ns setup, 0.0991 ns hold) and no violation.

======  ==============  =============  ==========
Corner  Setup slack     Hold slack     Violations
======  ==============  =============  ==========
slow    6.299 ns        0.376 ns       0
fast    6.848 ns        0.099 ns       0
======  ==============  =============  ==========

The design has 218 cells (46 flops) and takes about 55 s on two cores. The
parasitics come from the platform's single set of extraction rules, which is
used at both Liberty corners.
