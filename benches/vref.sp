dac reference loop gain and phase margin, broken at the reference pair's gate
.include ../ip/integrator1.spice
.include ../ip/bias.spice
.include trim.inc

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_l {rsupply}
lsupply vdd_l vdd {lsupply}

* reference from a 50 Ohm driver
vref vref_source 0 {vref}
rref vref_source vref {rsource}

* dac held in one state, d high for dstate = 1 and low for dstate = 0
.param dstate = 1
vd d_source 0 {dstate*vdd}
vdb db_source 0 {(1 - dstate)*vdd}
rd d_source d {rsource}
rdb db_source db {rsource}

* The inputs sit at full scale, vcm +/- vref with the sign of the held state, because that is
* the only input the held dac current balances. At vcm the 20 uA difference would need 10 V
* across the servo and the first integrator rails.
vinp vinp_source 0 {vcm + (2*dstate - 1)*vref}
vinn vinn_source 0 {vcm - (2*dstate - 1)*vref}
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}

xbias ib1 ib2 ibq ibd vdd 0 bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ibq ibq 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the dac with the reference pair's xa1 gate on rref_g, written by benches/vref.py from the
* corner's netlist
xdut d db vref rref rref_g vgp vgn vcmo ik0 ibd vdd 0 dac_loop_break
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

* The loop is broken at xa1's gate and closed again through vbreak, from rref (the loop's
* output) to rref_g (its input). Middlebrook's double injection reads it: a voltage in
* vbreak gives Tv = -v(rref)/v(rref_g); a current into rref_g, with vbreak an ammeter
* carrying i from rref to rref_g, gives Ti = -i/(i + 1); and T = (Tv Ti - 1)/(Tv + Ti + 2).
* Both d states are read; benches/vref.py prints the lower margin as pm_deg.
vbreak rref rref_g dc 0 ac 0
iinject 0 rref_g dc 0 ac 0

* A margin counts only with the loop settled, rref within 5 mV of vref, as in the psrr and noise
* benches: a loop stuck at zero current or against a rail has no crossover of its own to read.
.csparam vref_value = {vref}

.control
set num_threads=1
foreach dstate 1 0
  alterparam dstate = $dstate
  reset
  op
  let rref_error_mv = (v(rref) - vref_value)*1e3
  echo rref_error_mv_d$dstate = $&rref_error_mv
  if abs(rref_error_mv) > 5
    echo with d at $dstate rref is not within 5 mV of vref, no figure
    quit 1
  end
  alter vbreak acmag = 1
  alter iinject acmag = 0
  ac dec 200 1 1g
  let tv = -v(rref)/v(rref_g)
  set voltage_plot = $curplot
  alter vbreak acmag = 0
  alter iinject acmag = 1
  ac dec 200 1 1g
  let i_break = i(vbreak)
  let ti = -i_break/(i_break + 1)
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let start_phase = loop_phase[0]
  meas ac crossover when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase at=crossover
  echo start_phase_d$dstate = $&start_phase
  if abs(start_phase) > 30 | real(loop[0]) < 0
    echo with d at $dstate the loop reads positive feedback or starts far from 0 deg, no figure
    quit 1
  end
  meas ac phase_crossover when loop_phase=-180 fall=1
  meas ac phase_crossover_db find loop_db at=phase_crossover
  let pm = 180 + crossover_phase
  let loopgain = loop_db[0]
  let crossover_mhz = crossover/1e6
  let gain_margin = -phase_crossover_db
  echo pm_deg_d$dstate = $&pm
  echo gain_margin_db_d$dstate = $&gain_margin
  echo loopgain_db_d$dstate = $&loopgain
  echo crossover_mhz_d$dstate = $&crossover_mhz
end
.endc
.end
