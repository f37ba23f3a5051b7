quantizer decision time and retiming margin

.param vdd=1.2 vref=0.5 vcm=0.6 ripple=0.05 rsupply=1.0 lsupply=1e-9 rsource=50.0
.param phase=0

.include ../ip/bias.spice
.include ../ip/quantizer.spice

* supply, ripple phase taken at the sampling edges (multiples of 25 ns)
vsupply supply 0 dc {vdd} sin({vdd} {ripple/2} 40meg 0 0 {phase})
rsupply supply supply_l {rsupply}
lsupply supply_l vdd {lsupply}
vsense vdd vdd_quantizer 0

* bias block, its other outputs into stand-ins for the receiving diodes
xbias ib1 ib2 ibias ibd vdd 0 bias
rbias1 ib1 0 50k
rbias2 ib2 0 50k
rbias4 ibd 0 50k

* clock, rising at 25 ns and every 25 ns after
vclock clock_source 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 12.3n 25n)
rclock clock_source clk {rsource}

* input steps at the falling edges: +100m, -100m, +1m, +100m, -1m
vinp inp_source 0 pwl(0 {vcm+0.05} 37.4n {vcm+0.05} 37.6n {vcm-0.05} 62.4n {vcm-0.05} 62.6n {vcm+0.0005}
+ 87.4n {vcm+0.0005} 87.6n {vcm+0.05} 112.4n {vcm+0.05} 112.6n {vcm-0.0005})
vinn inn_source 0 pwl(0 {vcm-0.05} 37.4n {vcm-0.05} 37.6n {vcm+0.05} 62.4n {vcm+0.05} 62.6n {vcm-0.0005}
+ 87.4n {vcm-0.0005} 87.6n {vcm-0.05} 112.4n {vcm-0.05} 112.6n {vcm+0.0005})
rinp inp_source inp {rsource}
rinn inn_source inn {rsource}

xdut inp inn clk d db ibias vdd_quantizer 0 quantizer

* 20 fF each, standing in for the dac drivers
xloadp d 0 cparasitic c=20f
xloadn db 0 cparasitic c=20f

.control
set num_threads=1
set delay_list = ( )
set margin_list = ( )
set output_list = ( )

foreach angle 0 90 180 270
  alterparam phase = $angle
  reset
  tran 20p 135n
  meas tran clock_high max v(clock_source)
  let vhalf = clock_high/2

  * +1 mV after -100 mV, sampled at 75 ns
  meas tran clock_rise_a when v(clk)=$&vhalf rise=1 td=70n
  meas tran latch_a when v(xdut.q)=$&vhalf rise=1 td=70n
  meas tran retime_a when v(xdut.ck)=$&vhalf rise=1 td=70n
  meas tran output_a when v(d)=$&vhalf rise=1 td=70n

  * -1 mV after +100 mV, sampled at 125 ns
  meas tran clock_rise_b when v(clk)=$&vhalf rise=1 td=120n
  meas tran latch_b when v(xdut.q)=$&vhalf fall=1 td=120n
  meas tran retime_b when v(xdut.ck)=$&vhalf rise=1 td=120n
  meas tran output_b when v(d)=$&vhalf fall=1 td=120n

  let delay_a = (latch_a - clock_rise_a)*1e9
  let delay_b = (latch_b - clock_rise_b)*1e9
  let margin_a = (retime_a - latch_a)*1e9
  let margin_b = (retime_b - latch_b)*1e9
  let clock_to_d_a = (output_a - clock_rise_a)*1e9
  let clock_to_d_b = (output_b - clock_rise_b)*1e9
  set delay_list = ( $delay_list $&delay_a $&delay_b )
  set margin_list = ( $margin_list $&margin_a $&margin_b )
  set output_list = ( $output_list $&clock_to_d_a $&clock_to_d_b )

  if $angle = 0
    meas tran current avg i(vsense) from=25n to=125n
    let idd_ma = current*1e3
    echo "idd_ma = $&idd_ma"
  end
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
.endc

.end
