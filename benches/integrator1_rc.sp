integrator1 time constant Rin C1 at the corner's trim code
.include ../ip/integrator1.spice
.include trim.inc


* supply
vsupply supply 0 {vdd}
rsupply supply supply_r {rsupply}
lsupply supply_r vdd {lsupply}
vss vss 0 0

* differential drive at the input common mode
vinp drive_p 0 dc {vcm} ac 0.5
vinn drive_n 0 dc {vcm} ac 0.5 180
rinp drive_p inp {rsource}
rinn drive_n inn {rsource}

* bias current, output common-mode level and reference in place of the bias block and the dac
iibias vdd ibias 10u
vvcmo vcmo_drive 0 {1.2*vref}
rvcmo vcmo_drive vcmo {rsource}
vrref rref_drive 0 {vref}
rrref rref_drive rref {rsource}

xdut inp inn vgp vgn outp outn rref trim3 trim2 trim1 trim0 ibias vcmo vdd vss integrator1

* bench-only dc servo, 1e6 H with 20 kohm from each output to the virtual ground it feeds
* back to, as in the op-amp bench. At 100 kHz it carries a millionth of the input current.
lservop outp servop 1e6
rservop servop vgn 20k
lservon outn servon 1e6
rservon servon vgp 20k

.nodeset v(vgp)=0.6 v(vgn)=0.6 v(outp)=0.6 v(outn)=0.6 v(vcmo)=0.6
.options rshunt=1e11 itl1=1000

.control
set num_threads=1
op
let vg_cm = (v(vgp) + v(vgn))/2
let out_cm = (v(outp) + v(outn))/2
let code = v(trim_code)
echo vg_cm = $&vg_cm
echo out_cm = $&out_cm
echo trim_code = $&code

* Rin C1 from the currents at the virtual grounds: the input current through Rin,
* (vin - vg)/Rin, equals s C1 (vg - vout) on each side. C1 on the vgp side ends at outn.
* Read this way the op-amp's finite gain leaves the figure alone.
ac lin 3 90k 110k
let vin_d = v(inp) - v(inn)
let vg_d = v(vgp) - v(vgn)
let out_d = v(outp) - v(outn)
let tau = mag((vin_d - vg_d)/(vg_d + out_d))/(2*pi*frequency)
let tau_ratio_v = tau/125e-9
let tau_ns_v = tau*1e9
meas ac tau_ratio find tau_ratio_v at=100k
meas ac tau_ns find tau_ns_v at=100k
.endc
.end
