dac switching edges and supply current
.param period=50n

* supply with clock-rate ripple
vsupply vdd_source 0 dc {vdd} sin({vdd} {ripple/2} 40meg)
rsupply vdd_source vdd_l {rsupply}
lsupply vdd_l vdd {lsupply}

* bias on its own quiet supply, so idd is the dac alone
vbias_supply vdd_bias 0 {vdd}
xbias ib1 ib2 ibq ibd vdd_bias 0 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ibq ibq 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vref vref_source 0 {vref}
rref vref_source vref {rsource}

* complementary data, standing in for the quantizer's buffers
vd d_source 0 pulse(0 {vdd} {period} 0.2n 0.2n {period/2 - 0.2n} {period})
vdb db_source 0 pulse({vdd} 0 {period} 0.2n 0.2n {period/2 - 0.2n} {period})
rd d_source d {rsource}
rdb db_source db {rsource}

* virtual grounds held at the common mode, used as ammeters
voutp outp 0 {vcm}
voutn outn 0 {vcm}

xdut d db vref rref outp outn vcmo ik0 ibd vdd 0 dac
* the quantizer's k0 diode, a stand-in for the receiving block
xk0load ik0 ik0 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bench rref, four 50 kOhm strings each with its 50 Ohm segment, as in integrator1
xrref_a rref rref_tap_a 0 rppd w=1u l=194.3u b=0
xrref_segment_a rref_tap_a 0 0 rppd w=4u l=0.5u b=0
xrref_b rref rref_tap_b 0 rppd w=1u l=194.3u b=0
xrref_segment_b rref_tap_b 0 0 rppd w=4u l=0.5u b=0
xrref_c rref rref_tap_c 0 rppd w=1u l=194.3u b=0
xrref_segment_c rref_tap_c 0 0 rppd w=4u l=0.5u b=0
xrref_d rref rref_tap_d 0 rppd w=1u l=194.3u b=0
xrref_segment_d rref_tap_d 0 0 rppd w=4u l=0.5u b=0

.tran 20p {9*period}
.save v(d) i(voutp) i(voutn) i(vsupply)
.csparam half_vdd = {vdd/2}

* Each delay runs from the d crossing to the first crossing of the midpoint
* between the settled output levels after it, because switch-gate feedthrough
* spikes the current before the d edge reaches vdd/2.
.control
set num_threads=1
run
let output = i(voutn) - i(voutp)
meas tran output_low avg output from=390n to=399n
meas tran output_high avg output from=415n to=424n
let output_mid = (output_low + output_high)/2
meas tran d_rise when v(d)=$&half_vdd rise=1 td=395n
meas tran d_fall when v(d)=$&half_vdd fall=1 td=420n
meas tran output_rise when output=$&output_mid rise=1 td=$&d_rise
meas tran output_fall when output=$&output_mid fall=1 td=$&d_fall
meas tran idd_average avg i(vsupply) from=300n to=400n
let rise_ns = (output_rise - d_rise)*1e9
let fall_ns = (output_fall - d_fall)*1e9
let edge_skew_ps = (rise_ns - fall_ns)*1e3
let idd_ma = -idd_average*1e3
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
echo edge_skew_ps = $&edge_skew_ps
echo idd_ma = $&idd_ma
.endc
.end
