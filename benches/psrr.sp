first integrator rejection of supply ripple at 100 kHz, with dac and bias, in both held dac states
vsupply vdd_source 0 dc {vdd} ac 1
rsupply vdd_source vdd_l {rsupply}
lsupply vdd_l vdd {lsupply}

* inputs at full scale against the held dac, so the op-amp carries no dc current
vinp vinp_source 0 {vcm + vref}
vinn vinn_source 0 {vcm - vref}
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}
vref vref_source 0 {vref}
rref vref_source vref {rsource}

* dac held in one state, as between two edges, its high input at the supply node as the
* quantizer's output inverters give it
ed d_source 0 vdd 0 1
edb db_source 0 vdd 0 0
rd d_source d {rsource}
rdb db_source db {rsource}

.include trim.inc

xbias ib1 ib2 ibq ibd vdd 0 bias
xint1 vinp vinn vgp vgn int1p int1n rref trim3 trim2 trim1 trim0 ib1 vcmo vdd 0 integrator1
xdac d db vref rref vgp vgn vcmo ik0 ibd vdd 0 dac
* the quantizer's k0 diode, a stand-in for the receiving block
xk0load ik0 ik0 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xint2 int1p int1n int2p int2n trim3 trim2 trim1 trim0 ib2 vcmo vdd 0 integrator2
* quantizer input stand-in
xwire_q2p int2p 0 cparasitic c=30f
xwire_q2n int2n 0 cparasitic c=30f

* bench-only servo: closes the integrator's dc path, open at every frequency of interest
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
* Newton from the nodesets alone took 1000 iterations to fail before gmin stepping found the point,
* so the search starts at gmin stepping: 10.3 s against 17.6 s a sample at tt, same psrr to 1e-4 dB.
.options itl1=1000 noopiter keepopinfo

.csparam vcm_value = {vcm}
.csparam vref_value = {vref}
.csparam vin_high = {vcm + vref}
.csparam vin_low = {vcm - vref}

.control
set num_threads=1
save int1p int1n vgp vgn rref

* A held state counts only with the integrator at vcm and the reference loop settled, because a
* dead integrator or dac rejects the ripple perfectly.
set valid = 1

* Each ac keeps its own operating point as a plot (keepopinfo), op1 for d high and op2 for d
* low, which the checks read, so no separate op repeats the search.
* d held high
ac dec 10 1k 10meg
let ripple = db(v(int1p) - v(int1n))
meas ac ripple_high find ripple at=100k
set high_plot = $curplot
let vg_cm_high = (op1.vgp + op1.vgn)/2
let rref_high = op1.rref
echo vg_cm_high = $&vg_cm_high
if abs(vg_cm_high - vcm_value) > 0.05 | abs(rref_high - vref_value) > 0.005
  echo no valid operating point with d high
  set valid = 0
end

* d held low, inputs swapped
alter ed gain = 0
alter edb gain = 1
alter vinp dc = $&vin_low
alter vinn dc = $&vin_high
ac dec 10 1k 10meg
let ripple = db(v(int1p) - v(int1n))
meas ac ripple_low find ripple at=100k
let vg_cm_low = (op2.vgp + op2.vgn)/2
let rref_low = op2.rref
echo vg_cm_low = $&vg_cm_low
if abs(vg_cm_low - vcm_value) > 0.05 | abs(rref_low - vref_value) > 0.005
  echo no valid operating point with d low
  set valid = 0
end

let psrr_high_db = -{$high_plot}.ripple_high
let psrr_low_db = -ripple_low
let psrr_db = psrr_high_db
if psrr_low_db < psrr_high_db
  let psrr_db = psrr_low_db
end
if $valid
  echo psrr_high_db = $&psrr_high_db
  echo psrr_low_db = $&psrr_low_db
  echo psrr_db = $&psrr_db
end
.endc
.end
