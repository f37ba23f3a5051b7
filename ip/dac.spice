.subckt dac d db vref rref outp outn vcmo ibias vdd vss

* bias from ibias
xb0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1 vcp ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2 vcp vcp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3 vbn vcp vdd vdd sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4 vbn vbn tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb5 vcn vcp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb6 vcn vcn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb vcp vdd cap_cmim w=20u l=20u

* reference op-amp
xa0 tail ibias vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa7 tail ibias vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1 da rref tail vss sg13_lv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xa2 db2 vref tail vss sg13_lv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xa3 ma vbn da vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa4 pg vbn db2 vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa5 ma ma vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa6 pg ma vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcc pg vdd cap_cmim w=100u l=100u

* pass device and replica switch
xp1 pa pg vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xp2 pr vcp pa vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xp3 rref vss pr vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate filters
xfp pg pgc vss rppd w=0.5u l=2080u b=0
xcfp pgc vdd cap_cmim w=100u l=100u
xn1 na pg vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xn2 nd vcp na vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xn3 nd vcn nx vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn4 nx nd vss vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfn nd ngc vss rppd w=0.5u l=2080u b=0
xcfn ngc vss cap_cmim w=100u l=100u

* p cell
xc1 pc pgc vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc2 ps vcp pc vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc3 outp gpp ps vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc4 outn gpn ps vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* n cell
xc5 nc ngc vss vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xc6 ns vcn nc vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xc7 outp gnp ns vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc8 outn gnn ns vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* p switch drivers, fast fall
xd1 gpn d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2 gpn d vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3 gpp db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd4 gpp db vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* n switch drivers, fast rise
xd5 gnp db vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd6 gnp db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd7 gnn d vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd8 gnn d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vcmo
xm1 ma2 pgc vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm2 vcmo vcp ma2 vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xrm vcmo vss vss rppd w=1u l=233.3u b=0
xcm vcmo vss cap_cmim w=30u l=30u

* wire loads
xw1 outp vss cparasitic c=20f
xw2 outn vss cparasitic c=20f
xw3 rref vss cparasitic c=20f
xw4 vcmo vss cparasitic c=30f
.ends dac
