op-amp 2 integrator loop phase margin
.include ../ip/integrator2.spice
.include ../ip/dac.spice
.include ../ip/bias.spice
.include trim.inc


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

* dac for vcmo, static code. Its outputs and rref pin take the place of integrator1:
* a vcm source through rsource on each output and integrator1's four rref strings to vss,
* so vcmo tracks the rppd corner as it does in the loop.
vd d_drive 0 {vdd}
vdb db_drive 0 0
rd d_drive d {rsource}
rdb db_drive db {rsource}
vref ref_drive 0 {vref}
rref ref_drive vref {rsource}
vdacout dac_drive 0 {vcm}
rdacp dac_drive dacp {rsource}
rdacn dac_drive dacn {rsource}
xrref_a rref rref_tap_a vss rppd w=1u l=194.3u b=0
xrref_segment_a rref_tap_a vss vss rppd w=4u l=0.5u b=0
xrref_b rref rref_tap_b vss rppd w=1u l=194.3u b=0
xrref_segment_b rref_tap_b vss vss rppd w=4u l=0.5u b=0
xrref_c rref rref_tap_c vss rppd w=1u l=194.3u b=0
xrref_segment_c rref_tap_c vss vss rppd w=4u l=0.5u b=0
xrref_d rref rref_tap_d vss rppd w=1u l=194.3u b=0
xrref_segment_d rref_tap_d vss vss rppd w=4u l=0.5u b=0

xbias ib1 ib2 ibq ibd vdd vss bias
xdac d db vref rref dacp dacn vcmo ik0 ibd vdd vss dac
* the quantizer's k0 diode, a stand-in for the receiving block
xk0load ik0 ik0 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xdut inp inn outp outn trim3 trim2 trim1 trim0 ib2 vcmo vdd vss integrator2
xpreampp outp vss cparasitic c=30f
xpreampn outn vss cparasitic c=30f

* bench-only dc servo, 1e6 H with 20 kohm from each output to the virtual ground it feeds
* back to. The resistor keeps the virtual grounds at vcm and rules out an operating point
* with the outputs and virtual grounds together at vss and the input pair off.
lservop outp servop 1e6
rservop servop xdut.vgn 20k
lservon outn servon 1e6
rservon servon xdut.vgp 20k

* differential current injection at the outputs, off in the first run
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* start the dac's reference loop away from its state near zero current
.nodeset v(vcmo)=0.6 v(rref)=0.5 v(vref)=0.5
* the dac's rails: vcp, a pmos diode about 0.65 V below vdd, and vcn. Without these starts
* the search at slow_cold ended in a transient operating point with the outputs apart.
.nodeset v(xdac.vcp)={vdd-0.65} v(xdac.vcn)=0.75

* rshunt gives the off trim plates a dc path, without it the operating point fails.
* At slow_cold the search fails at the default 1 uV node tolerance and falls back to a
* transient operating point that the 1e6 H servo never lets finish, so 10 uV is allowed.
.options rshunt=1e11 itl1=1000 vntol=1e-5

.control
set num_threads=1
op
let vg_cm = (v(xdut.vgp) + v(xdut.vgn))/2
let out_cm = (v(outp) + v(outn))/2
let out_cm_error_mv = (out_cm - v(vcmo))*1e3
let idd_ma = -i(vsupply)*1e3
echo vg_cm = $&vg_cm
echo out_cm = $&out_cm
echo out_cm_error_mv = $&out_cm_error_mv
echo idd_ma = $&idd_ma

* op-amp gain read at its own virtual grounds with the input driven
ac dec 40 1k 3g
let gain = (v(outp) - v(outn))/(v(xdut.vgp) - v(xdut.vgn))

* The loop can't be cut inside the cell, so it is taken as two runs. With the
* input quiet and a current pushed into the outputs, the network alone sets
* beta = -(vgp - vgn)/(outp - outn), and the loop gain is the gain above times beta.
alter vinp acmag=0
alter vinn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter @iinjn[acphase]=180
ac dec 40 1k 3g
let loop = ac1.gain*(-(v(xdut.vgp) - v(xdut.vgn))/(v(outp) - v(outn)))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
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
echo pm_deg = $&pm_deg
let crossover_mhz = crossover/1e6
echo crossover_mhz = $&crossover_mhz
.endc
.end
