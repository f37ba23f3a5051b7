op-amp 1 offset on the whole integrator1, and dac full-scale current against its input resistors
.include ../ip/integrator1.spice
.include ../ip/dac.spice
.include ../ip/bias.spice
.include trim.inc

vsupply supply 0 {vdd}
rsupply supply supply_r {rsupply}
lsupply supply_r vdd {lsupply}

xbias ib1 ib2 ibq ibd vdd 0 bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
xloadq ibq ibq 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
xk0load ik0 ik0 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* full-scale input from 50 Ohm drivers, sensed in series, so that it cancels the dac current
vinp drive_p 0 {vcm + vref}
vinn drive_n 0 {vcm - vref}
rinp drive_p sense_p {rsource}
rinn drive_n sense_n {rsource}
vsense_inp sense_p inp 0
vsense_inn sense_n inn 0
vref ref_drive 0 {vref}
rref ref_drive vref {rsource}

* dac held with d high, each output sensed on its way to its virtual ground
vd d_drive 0 {vdd}
vdb db_drive 0 0
rd d_drive d {rsource}
rdb db_drive db {rsource}
vsense_dacp dacp vgp 0
vsense_dacn dacn vgn 0

* dc servo as in the opamp1 bench, each output to the virtual ground it feeds back to
rservo_p int1p vgn 20k    ; outputs within a few mV of each other, so out/A is a few uV at the inputs
rservo_n int1n vgp 20k

xint1 inp inn vgp vgn int1p int1n rref trim3 trim2 trim1 trim0 ib1 vcmo vdd 0 integrator1
xdac d db vref rref dacp dacn vcmo ik0 ibd vdd 0 dac

.nodeset v(vgp)=0.6 v(vgn)=0.6 v(int1p)=0.6 v(int1n)=0.6
.nodeset v(vcmo)=0.6 v(rref)=0.5 v(vref)=0.5
* the dac's rails: vcp, a pmos diode about 0.65 V below vdd, and vcn. Without these starts
* the search at slow_cold ended in a transient operating point with the outputs apart.
.nodeset v(xdac.vcp)={vdd-0.65} v(xdac.vcn)=0.75
* Newton from the nodesets never converges here, so the search starts at gmin stepping, which takes
* half the time to the same point.
.options noopiter

.control
set num_threads=1
op
* The virtual grounds settle at minus op-amp 1's input offset.
let offset_mv = -(v(vgp) - v(vgn))*1e3
let vg_cm = (v(vgp) + v(vgn))/2
let out_split_mv = (v(int1p) - v(int1n))*1e3

* The p cell sources and the n cell sinks, whichever side each is steered to.
let dac_p = i(vsense_dacp)
let dac_n = i(vsense_dacn)
let cell_p = (abs(dac_p) + dac_p + abs(dac_n) + dac_n)/2
let cell_n = (abs(dac_p) - dac_p + abs(dac_n) - dac_n)/2
* Each input current is scaled to what it would be with its virtual ground at vcm, as the
* dac_gain bench holds it, so the offset does not enter the gain.
let input_p = abs(i(vsense_inp))*v(ref_drive)/(v(drive_p) - v(vgp))
let input_n = abs(i(vsense_inn))*v(ref_drive)/(v(vgn) - v(drive_n))
let gain_error_pct = ((cell_p + cell_n)/(input_p + input_n) - 1)*100
let cell_diff_na = (cell_p - cell_n)*1e9

echo offset_mv = $&offset_mv
echo gain_error_pct = $&gain_error_pct
echo cell_diff_na = $&cell_diff_na
echo vg_cm = $&vg_cm
echo out_split_mv = $&out_split_mv
.endc
.end
