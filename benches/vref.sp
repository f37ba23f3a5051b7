dac reference loop gain and phase margin
.include ../ip/dac.spice
.include ../ip/integrator1.spice
.include ../ip/bias.spice
.include trim.inc

* supply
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

* The inputs sit at full scale, vcm +/- vref, because with d held at 1 that is
* the only input the dac current balances. At vcm the 20 uA difference would
* need 10 V across the servo and the first integrator rails.
vinp vinp_source 0 {vcm + vref}
vinn vinn_source 0 {vcm - vref}
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}

xbias ib1 ib2 ibq ibd vdd 0 bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ibq ibq 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdut d db vref rref vgp vgn vcmo ik0 ibd vdd 0 dac
* the quantizer's k0 diode, a stand-in for the receiving block
xk0load ik0 ik0 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xint1 vinp vinn vgp vgn int1p int1n rref trim3 trim2 trim1 trim0 ib1 vcmo vdd 0 integrator1

* bench-only dc servo, 1e6 H with 1 Mohm from each integrator output to the virtual
* ground it feeds back to, so the held dac current finds an operating point
lservop int1p servop 1e6
rservop servop vgn 1meg
lservon int1n servon 1e6
rservon servon vgp 1meg

* rshunt gives the off trim plates a dc path, without it the operating point fails
.options rshunt=1e11

* The pass device and the op-amp input share the rref pin, so the loop is cut
* numerically at the op-amp's inverting input: with unity feedback the loop
* gain is v(rref)/(v(vref) - v(rref)).
.ac dec 20 1 1g

.control
set num_threads=1
run
let loop = v(rref)/(v(vref) - v(rref))
let loop_db = db(loop)
* phase taken from its low-frequency value, because cph may start a turn away
let loop_phase = 180/pi*(cph(loop) - cph(loop)[0])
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
