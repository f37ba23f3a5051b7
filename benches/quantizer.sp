quantizer decision time, retiming margin and k0

.param phase=0
* differential inputs of the two test steps, set from the k0 that a first run measures
.param step_a=0.01 step_b=-0.01

.include ../ip/bias.spice
.include ../ip/dac.spice
.include ../ip/quantizer.spice

* supply, ripple phase taken at the sampling edges (multiples of 25 ns)
vsupply supply 0 dc {vdd} sin({vdd} {ripple/2} 40meg 0 0 {phase})
rsupply supply supply_l {rsupply}
lsupply supply_l vdd {lsupply}
vsense vdd vdd_quantizer 0

* bias block, the integrators' outputs into stand-ins for their diodes
xbias ib1 ib2 ibias ibd vdd 0 bias
rbias1 ib1 0 50k
rbias2 ib2 0 50k

* dac driven by the quantizer, so that ik0 is its own copy of the reference current.
* Its outputs go to vcm through rsource in place of integrator1's virtual grounds, and
* rref sees integrator1's Rref string.
vref ref_drive 0 {vref}
rref ref_drive vref {rsource}
vdacout dac_drive 0 {vcm}
rdacp dac_drive dacp {rsource}
rdacn dac_drive dacn {rsource}
* integrator1's Rref: four strings of five 10 kOhm units, each with its 50 Ohm segment
xrref_a rref rref_tap_a 0 rppd w=1u l=194.3u b=0
xrref_segment_a rref_tap_a 0 0 rppd w=4u l=0.5u b=0
xrref_b rref rref_tap_b 0 rppd w=1u l=194.3u b=0
xrref_segment_b rref_tap_b 0 0 rppd w=4u l=0.5u b=0
xrref_c rref rref_tap_c 0 rppd w=1u l=194.3u b=0
xrref_segment_c rref_tap_c 0 0 rppd w=4u l=0.5u b=0
xrref_d rref rref_tap_d 0 rppd w=1u l=194.3u b=0
xrref_segment_d rref_tap_d 0 0 rppd w=4u l=0.5u b=0
xdac d db vref rref dacp dacn vcmo ik0 ibd vdd 0 dac

* clock, rising at 25 ns and every 25 ns after
vclock clock_source 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 12.3n 25n)
rclock clock_source clk {rsource}

* inputs change at the falling edges: +100m, step_a for two samples, step_b, -100m, step_b.
* step_a = k0 - 1m is sampled at 50 ns with d high, so the latch sees -1 mV and turns d low.
* step_b = 1m - k0 is sampled at 150 ns with d low, after -100m, so the latch sees +1 mV.
* The preamp outputs before the edges at 50, 75, 100 and 150 ns hold each input in both d
* states, and so give k0 and the preamp gain.
vinp inp_source 0 pwl(0 {vcm+0.05} 37.4n {vcm+0.05} 37.6n {vcm+step_a/2} 87.4n {vcm+step_a/2} 87.6n {vcm+step_b/2}
+ 112.4n {vcm+step_b/2} 112.6n {vcm-0.05} 137.4n {vcm-0.05} 137.6n {vcm+step_b/2})
vinn inn_source 0 pwl(0 {vcm-0.05} 37.4n {vcm-0.05} 37.6n {vcm-step_a/2} 87.4n {vcm-step_a/2} 87.6n {vcm-step_b/2}
+ 112.4n {vcm-step_b/2} 112.6n {vcm+0.05} 137.4n {vcm+0.05} 137.6n {vcm-step_b/2})
rinp inp_source inp {rsource}
rinn inn_source inn {rsource}

xdut inp inn clk d db ibias ik0 vdd_quantizer 0 quantizer

* dac driver wires
xwired d 0 cparasitic c=10f
xwiredb db 0 cparasitic c=10f

.control
set num_threads=1
set delay_list = ( )
set margin_list = ( )
set output_list = ( )
set k0_list = ( )
set gain_list = ( )
set net_list = ( )
set state_list = ( )

* k0 moves by about 2% with the ripple phase and a little with the step, so the first phase
* runs to 101 ns to measure k0 and the gain, then once in full with steps placed from them to
* measure k0 again, and the third, measured run places its steps from the second. Each later
* phase skips the short run: its second run places its steps from the phase before, which is
* nearer its k0 (0.7 mV at tt) than the short run's 10 mV steps.
set place_a = 0.010
set place_b = -0.010
set passes = ( 1 2 3 )
foreach angle 0 90 180 270
  alterparam phase = $angle
  foreach pass $passes
    set length = 157n
    if $pass = 1
      set length = 101n
    end
    alterparam step_a = $place_a
    alterparam step_b = $place_b
    reset
    tran 0.1n $length
    let step_a = $place_a
    let step_b = $place_b

    * preamp output before the edges, d high at 50 and 100 ns, d low at 75 and 150 ns
    let preamp = v(xdut.pop) - v(xdut.pon)
    meas tran preamp_50 find preamp at=49.8n
    meas tran preamp_75 find preamp at=74.8n
    meas tran preamp_100 find preamp at=99.8n
    let gain = (preamp_100 - preamp_50)/(step_b - step_a)
    let k0_in = (preamp_75 - preamp_50)/(2*gain)

    if $pass > 1
      meas tran preamp_150 find preamp at=149.8n
      let gain = ((preamp_100 - preamp_50) + (preamp_150 - preamp_75))/(2*(step_b - step_a))
      let k0_in = ((preamp_75 - preamp_50) + (preamp_150 - preamp_100))/(4*gain)
    end

    if $pass = 3
      meas tran d_50 find v(d) at=49.8n
      meas tran d_75 find v(d) at=74.8n
      meas tran d_100 find v(d) at=99.8n
      meas tran d_150 find v(d) at=149.8n
      meas tran clock_high max v(clock_source)
      let vhalf = clock_high/2

      * -1 mV at the latch after +100 mV, sampled at 50 ns
      meas tran clock_rise_a when v(clk)=$&vhalf rise=1 td=45n
      meas tran latch_a when v(xdut.q)=$&vhalf fall=1 td=45n
      meas tran retime_a when v(xdut.ck)=$&vhalf rise=1 td=45n
      meas tran output_a when v(d)=$&vhalf fall=1 td=45n

      * +1 mV at the latch after -100 mV, sampled at 150 ns
      meas tran clock_rise_b when v(clk)=$&vhalf rise=1 td=145n
      meas tran latch_b when v(xdut.q)=$&vhalf rise=1 td=145n
      meas tran retime_b when v(xdut.ck)=$&vhalf rise=1 td=145n
      meas tran output_b when v(d)=$&vhalf rise=1 td=145n

      let delay_a = (latch_a - clock_rise_a)*1e9
      let delay_b = (latch_b - clock_rise_b)*1e9
      let margin_a = (retime_a - latch_a)*1e9
      let margin_b = (retime_b - latch_b)*1e9
      let clock_to_d_a = (output_a - clock_rise_a)*1e9
      let clock_to_d_b = (output_b - clock_rise_b)*1e9
      * net input at the latch in each test, the step against this run's k0
      let net_a = (step_a - k0_in)*1e3
      let net_b = (step_b + k0_in)*1e3
      let k0_mv = k0_in*1e3
      set delay_list = ( $delay_list ($&delay_a) ($&delay_b) )
      set margin_list = ( $margin_list ($&margin_a) ($&margin_b) )
      set output_list = ( $output_list ($&clock_to_d_a) ($&clock_to_d_b) )
      set net_list = ( $net_list ($&net_a) ($&net_b) )
      set k0_list = ( $k0_list ($&k0_mv) )
      set gain_list = ( $gain_list ($&gain) )
      set state_list = ( $state_list ($&d_50) ($&d_75) ($&d_100) ($&d_150) )

      if $angle = 90
        meas tran current avg i(vsense) from=25n to=150n
        let idd_ma = current*1e3
        echo "idd_ma = $&idd_ma"
      end
    end

    let next_a = k0_in - 0.001
    let next_b = 0.001 - k0_in
    set place_a = $&next_a
    set place_b = $&next_b
  end
  set passes = ( 2 3 )
end

* one fresh plot per list, so none is written against another scale
setplot new
compose delays values $delay_list
wrdata quantizer_delay.txt delays
setplot new
compose margins values $margin_list
wrdata quantizer_margin.txt margins
setplot new
compose outputs values $output_list
wrdata quantizer_clock_to_d.txt outputs
setplot new
compose nets values $net_list
wrdata quantizer_net.txt nets
setplot new
compose k0s values $k0_list
wrdata quantizer_k0.txt k0s
setplot new
compose gains values $gain_list
wrdata quantizer_gain.txt gains
setplot new
compose states values $state_list
wrdata quantizer_state.txt states
.endc

.end
