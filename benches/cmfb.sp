common-mode feedback loops of op-amp 1 and op-amp 2
.include ../ip/integrator1.spice
.include ../ip/integrator2.spice
.include ../ip/dac.spice
.include ../ip/bias.spice
.include trim.inc


* supply
vsupply supply 0 {vdd}
rsupply supply supply_r {rsupply}
lsupply supply_r vdd {lsupply}
vss vss 0 0

* The dac is held at d = 1, so the inputs sit at full scale (vcm +/- vref) and their
* current cancels the dac current at dc. Otherwise the servo would have to carry 10 uA.
vinp drive_p 0 dc {vcm + vref}
vinn drive_n 0 dc {vcm - vref}
rinp drive_p inp {rsource}
rinn drive_n inn {rsource}

* dac, static code
vd d_drive 0 {vdd}
vdb db_drive 0 0
rd d_drive d {rsource}
rdb db_drive db {rsource}
vref ref_drive 0 {vref}
rref ref_drive vref {rsource}

xbias ib1 ib2 ibq ibd vdd vss bias
xdac d db vref rref vgp vgn vcmo ik0 ibd vdd vss dac
* the quantizer's k0 diode, a stand-in for the receiving block
xk0load ik0 ik0 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xdut inp inn vgp vgn outp outn rref trim3 trim2 trim1 trim0 ib1 vcmo vdd vss integrator1
xload outp outn out2p out2n trim3 trim2 trim1 trim0 ib2 vcmo vdd vss integrator2
xpreampp out2p vss cparasitic c=30f
xpreampn out2n vss cparasitic c=30f

* bench-only dc servo, 1e6 H with 20 kohm from each output to the virtual ground it feeds
* back to. It is open above a few hertz, so it adds no common-mode path in the ac sweep.
* It is kept at 20 kohm because the dac and input currents differ by up to 0.5 uA at
* fast_hot, and a larger resistor turns that into a dc offset that rails integrator2.
lservop outp servop 1e6
rservop servop vgn 20k
lservon outn servon 1e6
rservon servon vgp 20k
lservo2p out2p servo2p 1e6
rservo2p servo2p xload.vgn 20k
lservo2n out2n servo2n 1e6
rservo2n servo2n xload.vgp 20k

* loop break across the 50 ohm link from the cmfb diode node (cmc, low impedance)
* to the load gates (cmg): a series voltage and a shunt current injection per op-amp
vinj1 xdut.xamp.cmg xdut.xamp.cmc dc 0 ac 0
iinj1 0 xdut.xamp.cmg dc 0 ac 0
vinj2 xload.xamp.cmg xload.xamp.cmc dc 0 ac 0
iinj2 0 xload.xamp.cmg dc 0 ac 0

* start near the intended point, and the dac's reference loop away from its state near
* zero current
.nodeset v(vgp)=0.6 v(vgn)=0.6 v(outp)=0.6 v(outn)=0.6 v(out2p)=0.6 v(out2n)=0.6
.nodeset v(vcmo)=0.6 v(rref)=0.5 v(vref)=0.5
* The dac's rails get no start here, unlike the other benches: with one, source stepping
* failed at slow_cold and the transient operating point left the outputs apart.

* rshunt gives the off trim plates a dc path, without it the operating point fails.
* At slow_cold with the extracted integrator1 the search fails at the default 1 uV node
* tolerance and falls back to a transient operating point, in which the 1e6 H servo can't
* settle, so 10 uV is allowed. Each ac searches the operating point again, and at slow_cold
* Newton from the previous point or source stepping alone ended in another state (no op-amp 2
* crossover, op-amp 1 at 60 deg against 51.6), so every search starts at gmin stepping, as in
* the psrr bench.
.options rshunt=1e11 itl1=1000 vntol=1e-5 noopiter

* Middlebrook double injection: tv = -v(cmc)/v(cmg) from the voltage run,
* ti = i(cmg to cmc)/i(into the cmg side) from the current run, and the loop gain is
* t = (tv ti - 1)/(tv + ti + 2), free of the loading at the break.
* With the loop cut, the output common mode reaches the virtual grounds through C1 and
* comes back through the finite output resistance of the input pair tail, a positive
* loop that puts two right half plane poles in t. Its phase therefore rises from 0 through
* +180 below the crossover, and the closed loop is stable only while t is above unity
* at that +180 point (two counterclockwise turns around -1). The margin is the angle
* between t and -1 at the unity crossing, and it is printed negative when the +180 point
* falls below unity. A loop whose phase never reaches +180 has another shape, so the run
* fails rather than print a margin that may not apply.
.control
set num_threads=1
op
let out1_cm = (v(outp) + v(outn))/2
let out2_cm = (v(out2p) + v(out2n))/2
let out1_cm_error_mv = (out1_cm - v(vcmo))*1e3
let out2_cm_error_mv = (out2_cm - v(vcmo))*1e3
echo out1_cm = $&out1_cm
echo out2_cm = $&out2_cm
echo out1_cm_error_mv = $&out1_cm_error_mv
echo out2_cm_error_mv = $&out2_cm_error_mv

* The servos hold each pair of outputs within about 10 mV (0.5 uA in 20 kohm). Outputs
* further apart come from an unsettled transient operating point, and no figure is printed.
let out1_split_mv = abs(v(outp) - v(outn))*1e3
let out2_split_mv = abs(v(out2p) - v(out2n))*1e3
echo out1_split_mv = $&out1_split_mv
echo out2_split_mv = $&out2_split_mv
set valid = 1
if out1_split_mv > 50 | out2_split_mv > 50
  echo no valid operating point
  set valid = 0
end

* op-amp 1
alter vinj1 acmag=1
ac dec 40 1k 3g
let tv = -v(xdut.xamp.cmc)/v(xdut.xamp.cmg)
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 40 1k 3g
let ti = i(vinj1)/(1 - i(vinj1))
let loop1 = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter iinj1 acmag=0

* op-amp 2
alter vinj2 acmag=1
ac dec 40 1k 3g
let tv = -v(xload.xamp.cmc)/v(xload.xamp.cmg)
alter vinj2 acmag=0
alter iinj2 acmag=1
ac dec 40 1k 3g
let ti = i(vinj2)/(1 - i(vinj2))
let loop2 = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)

setplot ac2
let loop_mag = mag(loop1)
let loop_db = db(loop1)
let loop_phase = 180/pi*cph(loop1)
meas ac cmfb1_gain_db find loop_db at=10k
meas ac crossover1 when loop_mag=1 fall=1
meas ac phase1 find loop_phase at=crossover1
meas ac turn1 when loop_phase=180 rise=1
meas ac cmfb1_gain_at_turn_db find loop_db at=turn1
let pm_deg = (180 - abs(phase1 - 360*floor(phase1/360 + 0.5)))*(2*(cmfb1_gain_at_turn_db gt 0) - 1)
if $valid
  echo pm_deg = $&pm_deg
end
let cmfb1_crossover_mhz = crossover1/1e6
echo cmfb1_crossover_mhz = $&cmfb1_crossover_mhz

setplot ac4
let loop_mag = mag(loop2)
let loop_db = db(loop2)
let loop_phase = 180/pi*cph(loop2)
meas ac cmfb2_gain_db find loop_db at=10k
meas ac crossover2 when loop_mag=1 fall=1
meas ac phase2 find loop_phase at=crossover2
meas ac turn2 when loop_phase=180 rise=1
meas ac cmfb2_gain_at_turn_db find loop_db at=turn2
let pm_deg = (180 - abs(phase2 - 360*floor(phase2/360 + 0.5)))*(2*(cmfb2_gain_at_turn_db gt 0) - 1)
if $valid
  echo pm_deg = $&pm_deg
end
let cmfb2_crossover_mhz = crossover2/1e6
echo cmfb2_crossover_mhz = $&cmfb2_crossover_mhz
.endc
.end
