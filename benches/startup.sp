bias start-up after a supply ramp
.param ramp=10u

* supply ramp, ripple once the ramp ends
vramp ramp 0 pwl(0 0 {ramp} {vdd})
vripple supply ramp sin(0 {ripple/2} 40meg {ramp})
rsupply supply supply_l {rsupply}
lsupply supply_l vdd {lsupply}

xdut ib1 ib2 ibq ibd vdd 0 bias

* receiving diodes, ib1 through the ammeter
vmeter ib1 ib1_load 0
xload1 ib1_load ib1_load 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ibq ibq 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload4 ibd ibd 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.save v(ramp) i(vmeter)
.tran 2n {ramp + 10u}

.control
set num_threads=1
run
wrdata startup.dat v(ramp) i(vmeter)
let ib_ua = i(vmeter)[length(i(vmeter)) - 1] * 1e6
echo ib_ua = $&ib_ua
.endc
.end
