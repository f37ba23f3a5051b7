.subckt dac d db vref rref outp outn vcmo ik0 ibias vdd vss

* bias from ibias
xb0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                       ; 10 uA in, long for mirror match
xb1 vcp ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; 5 uA into the vcp diode
xb2 vcp vcp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                           ; sets vcp, the cascode gate and pmos mirror master
xb3 vbn vcp vdd vdd sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                           ; 1 uA for the op-amp cascode bias
xb4 vbn vbn tail vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; vbn 0.13 to 0.25 v above tail, input pair keeps vds
xb5 vcn vcp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                           ; 5 uA for vcn
xb6 vcn vcn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                           ; vcn, n cascode gate
xb7 vtn vcp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                           ; 5 uA for the tail diode
xb8 vtn vtn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u                         ; weak inversion diode, tail vdsat under 0.1 v
xcb vcp vdd cap_cmim w=20u l=20u                                                                              ; 0.6 pf, vcp follows vdd ripple

* reference op-amp
xa0 tail vtn vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; 0.9 uA at tt, saturated at 0.24 v tail (slow_cold)
xa7 tail vtn vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; second tail half
xa1 da rref tail vss sg13_lv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                        ; weak inversion, large area for offset, gm/Id 30
xa2 db2 vref tail vss sg13_lv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                       ; matched to xa1
xa3 ma vbn da vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                            ; 0.13 v vds left at slow_hot
xa4 pg vbn db2 vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                           ; matched to xa3
xa5 ma ma vdd vdd sg13_lv_pmos w=24u l=4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u                          ; vsg under 0.45 v leaves the cascode room at slow_hot
xa6 pg ma vdd vdd sg13_lv_pmos w=24u l=4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u                          ; matched to xa5
xcc pg vdd cap_cmim w=100u l=100u                                                                             ; 15 pf dominant pole, pm 54 deg at fast_hot

* pass device and replica switch
xp1 pa pg vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u                        ; 10 uA at gm/Id 22, pass gain 21 dB
xp2 pr vcp pa vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                           ; cascode, copy of the cell cascode
xp3 rref vss pr vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; copy of the p switch, always on

* gate filters
xfp pg pgc vss rppd w=0.5u l=2080u b=0                                                                        ; 1.08 Mohm, 10 kHz with xcfp
xcfp pgc vdd cap_cmim w=100u l=100u                                                                           ; 15 pf to vdd, holds vsg against ripple
xn1 na pg vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u                        ; copy of xp1
xn2 nd vcp na vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                           ; copy of xp2
xn3 nd vcn nx vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                            ; cascode keeps xn4 at the cell vds
xn4 nx nd vss vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                            ; diode, copy of xc5
xfn nd ngc vss rppd w=0.5u l=2080u b=0                                                                        ; 1.08 Mohm, 10 kHz with xcfn
xcfn ngc vss cap_cmim w=100u l=100u                                                                           ; 15 pf to vss

* p cell
xc1 pc pgc vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u                       ; 10 uA, copy of xp1
xc2 ps vcp pc vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                           ; copy of xp2, 0.07 v vds at slow_hot
xc3 outp gpp ps vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; 0.12 v drop at 10 uA
xc4 outn gpn ps vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; matched to xc3

* n cell
xc5 nc ngc vss vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                           ; 10 uA, long for mirror match
xc6 ns vcn nc vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                            ; cascode
xc7 outp gnp ns vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; small, low gate feedthrough
xc8 outn gnn ns vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; matched to xc7

* p switch drivers, fast fall
xd1 gpn d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; fast fall, p pair crosses low
xd2 gpn d vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; weak pull-up
xd3 gpp db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; fast fall, p pair crosses low
xd4 gpp db vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                        ; weak pull-up

* n switch drivers, fast rise
xd5 gnp db vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                        ; weak pull-down
xd6 gnp db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; fast rise, n pair crosses high
xd7 gnn d vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; weak pull-down
xd8 gnn d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                          ; fast rise, n pair crosses high

* vcmo
xm1 ma2 pgc vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u                      ; 10 uA copy of xp1
xm2 vcmo vcp ma2 vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                        ; copy of xp2
xrm vcmo vss vss rppd w=1u l=233.3u b=0                                                                       ; 60 kohm, 0.6 v at 10 uA
xcm vcmo vss cap_cmim w=30u l=30u                                                                             ; 1.35 pf, keeps ripple off vcmo

* k0 current, a copy of the cell current for the quantizer's eld path
xk1 ka pgc vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u                        ; 10 uA, copy of xc1
xk2 ik0 vcp ka vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                          ; copy of xc2

* wire loads
xw1 outp vss cparasitic c=20f                                                                                 ; dac to vgp route
xw2 outn vss cparasitic c=20f                                                                                 ; dac to vgn route
xw3 rref vss cparasitic c=20f                                                                                 ; rref route to integrator1
xw4 vcmo vss cparasitic c=30f                                                                                 ; vcmo route to both integrators
xw5 ik0 vss cparasitic c=30f                                                                                  ; ik0 route to the quantizer
.ends dac
