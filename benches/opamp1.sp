op-amp 1 gain and integrator loop phase margin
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
vinp drive_p 0 dc {vcm + vref} ac 0.5
vinn drive_n 0 dc {vcm - vref} ac 0.5 180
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
* back to. The resistor keeps the virtual grounds at vcm and rules out an operating point
* with the outputs and virtual grounds together at vss and the input pair off.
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

* differential current injection at the outputs, off in the first run
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* slow_cold finds no operating point without a start near the intended one and more
* iterations. The dac's reference loop also has a state near zero current, so its
* ports get a start as well.
.nodeset v(vgp)=0.6 v(vgn)=0.6 v(outp)=0.6 v(outn)=0.6 v(out2p)=0.6 v(out2n)=0.6
.nodeset v(vcmo)=0.6 v(rref)=0.5 v(vref)=0.5
* the dac's rails: vcp, a pmos diode about 0.65 V below vdd, and vcn. Without these starts
* the search at slow_cold ended in a transient operating point with the outputs apart.
.nodeset v(xdac.vcp)={vdd-0.65} v(xdac.vcn)=0.75

* rshunt gives the off trim plates a dc path, without it the operating point fails.
* At slow_cold with the extracted integrator1 the search fails at the default 1 uV node
* tolerance and falls back to a transient operating point, in which the 1e6 H servo can't
* settle, so 10 uV is allowed.
* The search starts at gmin stepping, as in the psrr bench.
.options rshunt=1e11 itl1=1000 vntol=1e-5 noopiter

.control
set num_threads=1
op
let vg_cm = (v(vgp) + v(vgn))/2
let out_cm = (v(outp) + v(outn))/2
let out_cm_error_mv = (out_cm - v(vcmo))*1e3
let idd_ma = -i(vsupply)*1e3
echo vg_cm = $&vg_cm
echo out_cm = $&out_cm
echo out_cm_error_mv = $&out_cm_error_mv
echo idd_ma = $&idd_ma

* The servo holds the outputs within about 10 mV of each other (0.5 uA in 20 kohm). Outputs
* further apart come from an unsettled transient operating point, and no figure is printed.
let out_split_mv = abs(v(outp) - v(outn))*1e3
echo out_split_mv = $&out_split_mv
set valid = 1
if out_split_mv > 50
  echo no valid operating point, the outputs are $&out_split_mv mV apart
  set valid = 0
end

* open-loop gain read at the ports with the input driven
ac dec 40 1k 3g
let gain = (v(outp) - v(outn))/(v(vgp) - v(vgn))
let gain_mag = mag(gain)
let gain_mag_db = db(gain)
meas ac gain_10k_db find gain_mag_db at=10k
* C1 carries vg straight to the output, so above about 200 MHz the ratio flattens near
* C1/(C1 + Cload) and its unity crossing says little. The unity-gain frequency is taken as
* the gain-bandwidth product at 10 MHz, inside the -20 dB/decade region.
meas ac gain_10m find gain_mag at=10meg
let gbw_mhz = gain_10m*10

* The loop can't be cut inside the cell, so it is taken as two runs. With the
* input quiet and a current pushed into the outputs, the network alone sets
* beta = -(vgp - vgn)/(outp - outn), and the loop gain is the gain above times beta.
alter vinp acmag=0
alter vinn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter @iinjn[acphase]=180
ac dec 40 1k 3g
let loop = ac1.gain*(-(v(vgp) - v(vgn))/(v(outp) - v(outn)))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

* loop magnitude and phase for the datasheet plot (benches/opamp1_plot.py)
set wr_singlescale
set wr_vecnames
wrdata opamp1_loop.txt loop_mag loop_phase

let phase_start = loop_phase[0]
echo phase_start = $&phase_start
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at find loop_phase at=crossover
* The loop phase starts near +90 deg, where C1 sets beta and the op-amp is flat, and
* must lie below 0 past the op-amp's dominant pole. A loop whose phase is still above 0 at the
* crossover has a positive path around the second stage and a right half plane pole of
* its own, which no phase margin describes, so the margin is given as minus that phase
* and the row fails.
let pm_deg = (phase_at lt 0)*(180 + phase_at) - (phase_at ge 0)*phase_at
if $valid
  let gain_db = ac1.gain_10k_db
  echo gain_db = $&gain_db
  let gbw_mhz = ac1.gbw_mhz
  echo gbw_mhz = $&gbw_mhz
  echo pm_deg = $&pm_deg
end
let crossover_mhz = crossover/1e6
echo crossover_mhz = $&crossover_mhz
.endc
.end
