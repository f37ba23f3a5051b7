op-amp 1 input offset, outputs tied back to the opposite inputs
.include ../ip/integrator1.spice
.include ../ip/bias.spice

vsupply supply 0 {vdd}
rsupply supply supply_r {rsupply}
lsupply supply_r vdd {lsupply}

xbias ib1 ib2 ibq ibd vdd 0 bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
xloadq ibq ibq 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
xloadd ibd ibd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u

* vcmo stands in for the dac's copy; the differential offset does not depend on it
vcmo vcmo_source 0 {vcm}
rcmo vcmo_source vcmo {rsource}

* unity feedback at dc: outp rises with inp, so outp returns to inn
xamp inp inn outp outn ib1 vcmo vdd 0 integrator1_opamp
rfbp outp inn 1k
rfbn outn inp 1k

.nodeset v(inp)=0.6 v(inn)=0.6 v(outp)=0.6 v(outn)=0.6

.control
set num_threads=1
op
let offset_mv = (v(outp) - v(outn))*1e3
let out_cm = (v(outp) + v(outn))/2
echo offset_mv = $&offset_mv
echo out_cm = $&out_cm
.endc
.end
