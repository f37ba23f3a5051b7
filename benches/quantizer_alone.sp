quantizer alone, clock to d at 1 mV net input

.param phase=0
.param step_a=0.01 step_b=-0.01

.include ../ip/quantizer.spice

* supply, ripple phase taken at the sampling edges
vsupply supply 0 dc {vdd} sin({vdd} {ripple/2} 40meg 0 0 {phase})
rsupply supply supply_l {rsupply}
lsupply supply_l vdd {lsupply}

* bias and k0 currents stand in for the mirror outputs of the bias block and the dac:
* 10 uA each with 2 MOhm of output resistance and 100 fF of wiring
ibias vdd ibias dc 10u
rbias vdd ibias 2meg
cbias ibias 0 100f
ik0 vdd ik0 dc 25u
rk0 vdd ik0 2meg
ck0 ik0 0 100f

* clock, rising at 25 ns and every 25 ns after
vclock clock_source 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 12.3n 25n)
rclock clock_source clk {rsource}

* inputs change at the falling edges: +100m, step_a for two samples, step_b, -100m, step_b.
* step_a = k0 - 1m is sampled at 50 ns with d high, so the latch sees -1 mV;
* step_b = 1m - k0 is sampled at 150 ns with d low, so the latch sees +1 mV.
vinp inp_source 0 pwl(0 {vcm+0.05} 37.4n {vcm+0.05} 37.6n {vcm+step_a/2} 87.4n {vcm+step_a/2} 87.6n {vcm+step_b/2}
+ 112.4n {vcm+step_b/2} 112.6n {vcm-0.05} 137.4n {vcm-0.05} 137.6n {vcm+step_b/2})
vinn inn_source 0 pwl(0 {vcm-0.05} 37.4n {vcm-0.05} 37.6n {vcm-step_a/2} 87.4n {vcm-step_a/2} 87.6n {vcm-step_b/2}
+ 112.4n {vcm-step_b/2} 112.6n {vcm+0.05} 137.4n {vcm+0.05} 137.6n {vcm-step_b/2})
rinp inp_source inp {rsource}
rinn inn_source inn {rsource}

xdut inp inn clk d db ibias ik0 vdd 0 quantizer

* dac inputs and their wires
cd d 0 20f
cdb db 0 20f

.control
set num_threads=1
let worst = 0
let cases = 0
set place_a = 0.010
set place_b = -0.010
foreach angle 0 90 180 270
  alterparam phase = $angle
  foreach pass 1 2 3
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

    * k0 and the preamp gain from the preamp output before the edges at 50, 75 and 100 ns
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

    * the third run places its steps from the second, which measured k0 at the steps' own size
    if $pass = 3
      meas tran clock_high max v(clock_source)
      let vhalf = clock_high/2
      meas tran clock_a when v(clk)=$&vhalf rise=1 td=45n
      meas tran output_a when v(d)=$&vhalf fall=1 td=45n
      meas tran clock_b when v(clk)=$&vhalf rise=1 td=145n
      meas tran output_b when v(d)=$&vhalf rise=1 td=145n
      let delay_a = (output_a - clock_a)*1e9
      let delay_b = (output_b - clock_b)*1e9

      * the steps must have left -1 and +1 mV at the latch
      let net_a = (step_a - k0_in)*1e3
      let net_b = (step_b + k0_in)*1e3
      if abs(net_a + 1) < 0.05 & abs(net_b - 1) < 0.05
        let cases = cases + 2
      else
        echo "phase $angle: $&net_a and $&net_b mV at the latch, not -1 and +1"
      end
      if delay_a > worst
        let worst = delay_a
      end
      if delay_b > worst
        let worst = delay_b
      end
      echo "phase $angle: k0 $&k0_in V, clock to d $&delay_a and $&delay_b ns"
    end

    let next_a = k0_in - 0.001
    let next_b = 0.001 - k0_in
    set place_a = $&next_a
    set place_b = $&next_b
  end
end

* a figure only when all eight cases ran at 1 mV
if cases = 8
  echo "clock_to_d_ns = $&worst"
end
.endc

.end
