dac full-scale current against the input resistors, and p against n cell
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

* full-scale input from 50 Ohm drivers, sensed in series
vinp drive_p 0 {vcm + vref}
vinn drive_n 0 {vcm - vref}
rinp drive_p sense_p {rsource}
rinn drive_n sense_n {rsource}
vsense_inp sense_p inp 0
vsense_inn sense_n inn 0
vref ref_drive 0 {vref}
rref ref_drive vref {rsource}

* dac held with d high
vd d_drive 0 {vdd}
vdb db_drive 0 0
rd d_drive d {rsource}
rdb db_drive db {rsource}

* Virtual grounds held at vcm by sources, which stand in for the op-amp's loop at dc.
* Each dac output reaches its virtual ground through its own sense source.
vhold_p vgp 0 {vcm}
vhold_n vgn 0 {vcm}
vsense_dacp dacp vgp 0
vsense_dacn dacn vgn 0

xint1 inp inn vgp vgn int1p int1n rref trim3 trim2 trim1 trim0 ib1 vcmo vdd 0 integrator1
xdac d db vref rref dacp dacn vcmo ik0 ibd vdd 0 dac

.control
set num_threads=1
op
* currents out of the dac and into the virtual grounds through rin
let dac_p = i(vsense_dacp)
let dac_n = i(vsense_dacn)
let input_p = i(vsense_inp)
let input_n = i(vsense_inn)
* The p cell sources and the n cell sinks, whichever side each is steered to.
let cell_p = (abs(dac_p) + dac_p + abs(dac_n) + dac_n)/2
let cell_n = (abs(dac_p) - dac_p + abs(dac_n) - dac_n)/2
let gain = (cell_p + cell_n)/(abs(input_p) + abs(input_n))
let gain_error_pct = (gain - 1)*100
let cell_diff_na = (cell_p - cell_n)*1e9
let cell_p_ua = cell_p*1e6
let cell_n_ua = cell_n*1e6
echo gain_error_pct = $&gain_error_pct
echo cell_diff_na = $&cell_diff_na
echo cell_p_ua = $&cell_p_ua
echo cell_n_ua = $&cell_n_ua
.endc
.end
