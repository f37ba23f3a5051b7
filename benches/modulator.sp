ormct2 modulator converting 0.3 FS for 200 cycles from a defined start
.param fs_in=0.3

* supply, with the drive logic's ripple at the clock rate
vsupply vdd_source 0 dc {vdd} sin({vdd} {ripple/2} 40meg)
rsupply vdd_source vdd_l {rsupply}
lsupply vdd_l vdd {lsupply}

* input and reference from 50 Ohm drivers
vinp vinp_source 0 {vcm + fs_in/2}
vinn vinn_source 0 {vcm - fs_in/2}
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}
vref vref_source 0 {vref}
rref vref_source vref {rsource}

* 40 MHz clock, first rising edge at 12.5 ns
vclk clk_source 0 pulse(0 {vdd} 12.4n 0.2n 0.2n 12.3n 25n)
rclk clk_source clk {rsource}

.include $ROOT/benches/trim.inc

xdut vinp vinn vref clk trim3 trim2 trim1 trim0 d db vdd 0 ormct2
* stand-in for the logic's input pins
xwire_d d 0 cparasitic c=10f
xwire_db db 0 cparasitic c=10f

.save v(clk) v(d) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) i(vsupply)
* tstep sets the 50 ps grid of the written record; the largest step is given on its own because
* tstep alone would also cap it at 50 ps; at reltol 1e-3 a 0.25 ns cap stopped the fast_hot run on
* 'timestep too small', and 0.1 ns ran at the four corners (design notes, modulator bench)
.tran 0.05n 5.02u 0 0.1n
* reltol 1e-3 over the 1e-4 of every other deck: at tt with the 0.25 ns cap the run took 494 s against
* 1137 s, with density, idd and density_error as at 1e-4, its int1 2.9 mV off the 1e-4 run's within ten
* cycles and its bits apart from cycle 43; with the 0.1 ns cap density and density_error stay within
* one bit of the 1e-4 run at tt (design notes, modulator bench)
.options reltol=1e-3

.control
set num_threads=1
run
linearize v(clk) v(d) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) i(vsupply)
wrdata modulator.txt v(clk) v(d) v(xdut.int1p)-v(xdut.int1n) v(xdut.int2p)-v(xdut.int2n) i(vsupply)
.endc
