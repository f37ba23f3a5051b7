common-mode feedback loops of op-amp 1 and op-amp 2
.include ../ip/integrator1.spice
.include ../ip/integrator2.spice
.include ../ip/bias.spice
.include trim.inc

.param vdd=1.2 vref=0.5 vcm=0.6 ripple=0.05 rsupply=1.0 lsupply=1e-9 rsource=50.0

* supply
vsupply supply 0 {vdd}
rsupply supply supply_r {rsupply}
lsupply supply_r vdd {lsupply}
vss vss 0 0

* differential input around vcm
vinp drive_p 0 dc {vcm} ac 0.5
vinn drive_n 0 dc {vcm} ac 0.5 180
rinp drive_p inp {rsource}
rinn drive_n inn {rsource}

* stand-ins until the dac and bias blocks exist: vcmo behind 60 kohm, rref from 0.5 v
* through 50 ohm, and 50 ff per side of dac output capacitance
vcmo vcmo_drive 0 {1.2*vref}
rcmo vcmo_drive vcmo 60k
vref ref_drive 0 {vref}
rref ref_drive rref {rsource}
xdacp vgp vss cparasitic c=50f
xdacn vgn vss cparasitic c=50f

xbias ib1 ib2 ibq ibd vdd vss bias

xdut inp inn vgp vgn outp outn rref trim3 trim2 trim1 trim0 ib1 vcmo vdd vss integrator1
xload outp outn out2p out2n trim3 trim2 trim1 trim0 ib2 vcmo vdd vss integrator2
xpreampp out2p vss cparasitic c=30f
xpreampn out2n vss cparasitic c=30f

* bench-only dc servo, 1e6 H with 1 Mohm from each output to the virtual ground it feeds
* back to. The resistor keeps the virtual grounds at vcm and rules out an operating point
* with the outputs and virtual grounds together at vss and the input pair off.
lservop outp servop 1e6
rservop servop vgn 1meg
lservon outn servon 1e6
rservon servon vgp 1meg
lservo2p out2p servo2p 1e6
rservo2p servo2p xload.vgn 1meg
lservo2n out2n servo2n 1e6
rservo2n servo2n xload.vgp 1meg

* current injection at each sense midpoint and at each pair of outputs, all off at first
icm1 0 xdut.xamp.cm dc 0 ac 0
icm2 0 xload.xamp.cm dc 0 ac 0
iout1p 0 outp dc 0 ac 0
iout1n 0 outn dc 0 ac 0
iout2p 0 out2p dc 0 ac 0
iout2n 0 out2n dc 0 ac 0

* rshunt gives the off trim plates a dc path, without it the operating point fails
.options rshunt=1e11

* The sense midpoint is inside the cell, so the loop is not cut there but taken from two
* runs for each op-amp. A current into the midpoint gives the amplifier path
* forward = out_cm/v(cm), and a common-mode current into the outputs gives the sense
* path back = v(cm)/out_cm, so the loop gain is -forward*back.
.control
set num_threads=1
op
let out1_cm = (v(outp) + v(outn))/2
let out2_cm = (v(out2p) + v(out2n))/2
echo out1_cm = $&out1_cm
echo out2_cm = $&out2_cm

alter icm1 acmag=1
ac dec 40 1k 3g
let forward1 = (v(outp) + v(outn))/2/v(xdut.xamp.cm)
alter icm1 acmag=0
alter iout1p acmag=1
alter iout1n acmag=1
ac dec 40 1k 3g
let loop1 = -ac1.forward1*v(xdut.xamp.cm)/((v(outp) + v(outn))/2)
alter iout1p acmag=0
alter iout1n acmag=0

alter icm2 acmag=1
ac dec 40 1k 3g
let forward2 = (v(out2p) + v(out2n))/2/v(xload.xamp.cm)
alter icm2 acmag=0
alter iout2p acmag=1
alter iout2n acmag=1
ac dec 40 1k 3g
let loop2 = -ac3.forward2*v(xload.xamp.cm)/((v(out2p) + v(out2n))/2)

* op-amp 1
let loop_mag = mag(ac2.loop1)
let loop_db = db(ac2.loop1)
let loop_phase = 180/pi*cph(ac2.loop1)
meas ac cmfb1_gain_db find loop_db at=10k
meas ac crossover1 when loop_mag=1 fall=1
meas ac phase1 find loop_phase at=crossover1
let pm_deg = 180 + phase1 - 360*ceil(phase1/360)
echo pm_deg = $&pm_deg
let cmfb1_crossover_mhz = crossover1/1e6
echo cmfb1_crossover_mhz = $&cmfb1_crossover_mhz

* op-amp 2
let loop_mag = mag(loop2)
let loop_db = db(loop2)
let loop_phase = 180/pi*cph(loop2)
meas ac cmfb2_gain_db find loop_db at=10k
meas ac crossover2 when loop_mag=1 fall=1
meas ac phase2 find loop_phase at=crossover2
let pm_deg = 180 + phase2 - 360*ceil(phase2/360)
echo pm_deg = $&pm_deg
let cmfb2_crossover_mhz = crossover2/1e6
echo cmfb2_crossover_mhz = $&cmfb2_crossover_mhz
.endc
.end
