dac reference start-up with the bias after a supply ramp
.param ramp=10u

* supply ramp, ripple once the ramp ends
vramp ramp 0 pwl(0 0 {ramp} {vdd})
vripple supply ramp sin(0 {ripple/2} 40meg {ramp})
rsupply supply supply_l {rsupply}
lsupply supply_l vdd {lsupply}

* Every node starts at 0. The bench reference is up within 10 ns, and the virtual grounds
* follow the supply as op-amp 1 would.
vref vref_source 0 pwl(0 0 10n {vref})
rref vref_source vref {rsource}
voutp outp 0 pwl(0 0 {ramp} {vcm})
voutn outn 0 pwl(0 0 {ramp} {vcm})

* d held high by a driver on the supply
ed d_source 0 vdd 0 1
vdb db_source 0 0
rd d_source d {rsource}
rdb db_source db {rsource}

xbias ib1 ib2 ibq ibd vdd 0 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ibq ibq 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdut d db vref rref outp outn vcmo ik0 ibd vdd 0 dac
* the quantizer's k0 diode, a stand-in for the receiving block
xk0load ik0 ik0 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rref as in integrator1, four strings of five Rin units, each with its 50 Ohm segment
xra1 rref ra1 0 rppd w=1u l=38.64u b=0
xra2 ra1 ra2 0 rppd w=1u l=38.64u b=0
xra3 ra2 ra3 0 rppd w=1u l=38.64u b=0
xra4 ra3 ra4 0 rppd w=1u l=38.64u b=0
xra5 ra4 rsa 0 rppd w=1u l=38.64u b=0
xrsa rsa 0 0 rppd w=4u l=0.5u b=0
xrb1 rref rb1 0 rppd w=1u l=38.64u b=0
xrb2 rb1 rb2 0 rppd w=1u l=38.64u b=0
xrb3 rb2 rb3 0 rppd w=1u l=38.64u b=0
xrb4 rb3 rb4 0 rppd w=1u l=38.64u b=0
xrb5 rb4 rsb 0 rppd w=1u l=38.64u b=0
xrsb rsb 0 0 rppd w=4u l=0.5u b=0
xrc1 rref rc1 0 rppd w=1u l=38.64u b=0
xrc2 rc1 rc2 0 rppd w=1u l=38.64u b=0
xrc3 rc2 rc3 0 rppd w=1u l=38.64u b=0
xrc4 rc3 rc4 0 rppd w=1u l=38.64u b=0
xrc5 rc4 rsc 0 rppd w=1u l=38.64u b=0
xrsc rsc 0 0 rppd w=4u l=0.5u b=0
xrd1 rref rd1 0 rppd w=1u l=38.64u b=0
xrd2 rd1 rd2 0 rppd w=1u l=38.64u b=0
xrd3 rd2 rd3 0 rppd w=1u l=38.64u b=0
xrd4 rd3 rd4 0 rppd w=1u l=38.64u b=0
xrd5 rd4 rsd 0 rppd w=1u l=38.64u b=0
xrsd rsd 0 0 rppd w=4u l=0.5u b=0

* Start from the powered-down state with uic, because an operating point could land on the
* running reference and hide a dead start.
.save v(ramp) v(vref) v(rref)
.tran 2n {ramp + 20u} uic

.control
set num_threads=1
run
wrdata dac_startup.dat v(ramp) v(vref) v(rref)
.endc
.end
