dac reference loop gain and phase margin
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_l {rsupply}
lsupply vdd_l vdd {lsupply}

* reference from a 50 Ohm driver, carrying the ac stimulus
vref vref_source 0 dc {vref} ac 1
rref vref_source vref {rsource}

* dac held in one state
vd d_source 0 {vdd}
vdb db_source 0 0
rd d_source d {rsource}
rdb db_source db {rsource}

* virtual grounds held at the common mode
voutp outp 0 {vcm}
voutn outn 0 {vcm}

xbias ib1 ib2 ibq ibd vdd 0 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ibq ibq 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdut d db vref rref outp outn vcmo ibd vdd 0 dac

* bench rref, 50 kOhm and the 50 Ohm segment, until integrator1 holds its own
xrref rref rref_tap 0 rppd w=1u l=194.3u b=0
xrref_segment rref_tap 0 0 rppd w=4u l=0.5u b=0

* The pass device and the op-amp input share the rref pin, so the loop is cut
* numerically at the op-amp's inverting input: with unity feedback the loop
* gain is v(rref)/(v(vref) - v(rref)).
.ac dec 20 1 1g

.control
run
let loop = v(rref)/(v(vref) - v(rref))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover
let pm_deg = 180 + crossover_phase
let loopgain_db = loop_db[0]
let crossover_mhz = crossover/1e6
echo pm_deg = $&pm_deg
echo loopgain_db = $&loopgain_db
echo crossover_mhz = $&crossover_mhz
.endc
.end
