input-referred noise of the first integrator with dac and bias, 10 Hz to 400 kHz, from .noise

vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd_l {rsupply}
lsupply vdd_l vdd {lsupply}

* The input source is the noise reference, so the estimate is referred to the differential input.
* The inputs sit at full scale against the held dac, so the op-amp carries no dc current.
vinp vinp_source 0 {vcm + vref} ac 1
vinn vinn_source 0 {vcm - vref}
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}
vref vref_source 0 {vref}
rref vref_source vref {rsource}

* static dac switches, so both cells' noise counts in full
vd d_source 0 {vdd}
vdb db_source 0 0
rd d_source d {rsource}
rdb db_source db {rsource}

.include trim.inc

xbias ib1 ib2 ibq ibd vdd 0 bias
xint1 vinp vinn vgp vgn int1p int1n rref trim3 trim2 trim1 trim0 ib1 vcmo vdd 0 integrator1
xdac d db vref rref vgp vgn vcmo ik0 ibd vdd 0 dac
* the quantizer's k0 diode, a stand-in for the receiving block
xk0load ik0 ik0 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xint2 int1p int1n int2p int2n trim3 trim2 trim1 trim0 ib2 vcmo vdd 0 integrator2
xwire_q2p int2p 0 cparasitic c=30f
xwire_q2n int2n 0 cparasitic c=30f

* bench-only servo: closes the integrator's dc path below 10 Hz
lservo_p int1n servo_p 1e9
rservo_p servo_p vgp 20k
lservo_n int1p servo_n 1e9
rservo_n servo_n vgn 20k

* slow_cold finds the first integrator with its outputs and virtual grounds at vss, and the
* reference loop near zero current, unless the search starts near the intended point. The
* servo resistors rule out the first state.
.nodeset v(vgp)=0.6 v(vgn)=0.6 v(int1p)=0.6 v(int1n)=0.6
.nodeset v(vcmo)=0.6 v(rref)=0.5 v(vref)=0.5
* the dac's rails: vcp, a pmos diode about 0.65 V below vdd, and vcn. Without these starts
* the search at slow_cold ended in a transient operating point with the outputs apart.
.nodeset v(xdac.vcp)={vdd-0.65} v(xdac.vcn)=0.75
.options itl1=1000

.noise v(int1p, int1n) vinp dec 20 10 400k 1
.csparam vcm_value = {vcm}
.csparam vref_value = {vref}

* the estimate counts only with the integrator at vcm and the reference loop settled
.control
set num_threads=1
op
let vg_cm = (v(vgp) + v(vgn))/2
print vg_cm
set valid = 1
if abs(vg_cm - vcm_value) > 0.05 | abs(v(rref) - vref_value) > 0.005
  echo no valid operating point
  set valid = 0
end
run
setplot noise2
let vn_uvrms = inoise_total*1e6
if $valid
  print vn_uvrms
end
print all > noise_contributors.txt
.endc
