.subckt dac d db vref rref outp outn vcmo ik0 ibias vdd vss

* bias from ibias
xb0 ibias ibias vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                               ; 10 uA in
xb1 vcp ibias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; about 0.3 uA, starts the cascode bias
xb5 nc ng vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; 10 uA from the n master, so every bias tracks the cells
xb11 vcp vcn nc vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                 ; cascode, so vcp follows vdd
xb2 vcp vcp vdd vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u                                    ; vcp, leaves 0.26 v on the p units under their switches at slow_hot
xb3 vcn vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                  ; about 0.5 uA, starts the vcn stack
xb9 pv pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; 10 uA into the vcn stack, held against vdd by the loop
xb10 vcn vcp pv vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; copy of the p switch
xb8 vcn vcn nb vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                  ; n switch copy as diode
xb4 nb nb vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; n unit as diode, so the n units see their own vgs as vds
xb6 vtn vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                  ; about 0.5 uA, starts the tail
xb12 pt pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                 ; 10 uA into the tail diode, held against vdd by the loop
xb13 vtn vcp pt vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; copy of the p switch
xb7 vtn vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; tail diode, wide for a low vdsat
xcbp vcp vdd cap_cmim w=60u l=60u                                                                                        ; holds vcp on vdd through ripple and switch charge
xcbn vcn vss cap_cmim w=40u l=40u                                                                                        ; holds vcn through switch charge

* reference op-amp, symmetric ota
xa0 tail vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; tail half, copy of xb7
xa9 tail vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; tail half
xa1 x1 rref tail vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; weak inversion pair, gm near 180 uS at 10 uA
xa2 x2 vref tail vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; matched to xa1
xa3 x1c x1 vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                    ; diode through its cascode, same vds as xa5
xa13 x1 vcp x1c vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; cascode
xa4 x2c x2 vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                    ; matched to xa3
xa14 x2 vcp x2c vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; cascode
xa5 ou x1 vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                     ; 1:1 copy of xa3 into pg
xa6 pg vcp ou vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                    ; cascode for gain, stacked like a p cell
xa7 nmc x2 vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                    ; 1:1 copy of xa4 into the nmos mirror
xa15 nm vcp nmc vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; cascode
xa8 nm1 nm vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                    ; mirror input, diode through its cascode
xa10 nm gba nm1 vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; regulated cascode, matches xa12
xa11 on nm vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                    ; mirror output
xa12 pg gbb on vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                   ; regulated cascode, pg carries the whole supply ripple
xa18 gba nm1 vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; booster of xa10
xa19 gba vcp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                 ; booster load, long for a low gds
xa16 gbb on vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                    ; booster of xa12, holds on at the vds of xa8
xa17 gbb vcp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                 ; booster load, long for a low gds
xcc pg vdd cap_cmim w=60u l=60u                                                                                          ; dominant pole, referred to vdd so that pg follows the ripple

* replica of the cells at four times their current
xr1 pr pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; p unit, gm/id near 11 for low noise, long for matching and ro
xr2 pr pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; p unit
xr3 pr pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; p unit
xr4 pr pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; p unit
xs1 rref vcp pr vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; replica switch, always on
xs2 rref vcp pr vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; replica switch
xs3 rref vcp pr vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; replica switch
xs4 rref vcp pr vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; replica switch

* n mirror master, fed by four p units
xq1 pq pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; p unit
xq2 pq pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; p unit
xq3 pq pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; p unit
xq4 pq pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; p unit
xt1 ng vcp pq vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                   ; copy of the p switch
xt2 ng vcp pq vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                   ; copy of the p switch
xt3 ng vcp pq vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                   ; copy of the p switch
xt4 ng vcp pq vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                   ; copy of the p switch
xo1 ng vdd pq vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                   ; off switch copy, puts the p cell's off-switch coupling into the n cell too
xo2 ng vdd pq vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                   ; off switch copy
xo3 ng vdd pq vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                   ; off switch copy
xo4 ng vdd pq vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                   ; off switch copy
xn1 ng ng vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; n unit as diode, vds equal to the cell's through vcn
xn2 ng ng vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; n unit
xn3 ng ng vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; n unit
xn4 ng ng vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; n unit

* p cell
xc1 ps pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; 10 uA, a quarter of the replica
xc3 outp gpp ps vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; saturated when on, cascodes xc1
xc4 outn gpn ps vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; matched to xc3

* n cell
xc5 ns ng vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; 10 uA, a quarter of the n master
xc7 outp gnp ns vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                 ; saturated when on, cascodes xc5
xc8 outn gnn ns vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                 ; matched to xc7

* p switch drivers, between vdd and vcp
xd1 gpn d vcp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                   ; fast fall, p pair crosses low
xd2 gpn d vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                  ; weak pull-up
xd3 gpp db vcp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                  ; fast fall, p pair crosses low
xd4 gpp db vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                 ; weak pull-up

* n switch drivers, between vss and vcn
xd5 gnp db vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                 ; weak pull-down
xd6 gnp db vcn vcn sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                                  ; fast rise, n pair crosses high
xd7 gnn d vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                  ; weak pull-down
xd8 gnn d vcn vcn sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                                   ; fast rise, n pair crosses high

* vcmo
xm1 pm pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; 10 uA, p unit
xm2 vcmo vcp pm vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                 ; copy of the p switch
xrm vcmo vss vss rppd w=1u l=233.3u b=0                                                                                  ; 60 kohm, 0.6 v at 10 uA
xcm vcmo vss cap_cmim w=30u l=30u                                                                                        ; 1.35 pf, keeps ripple off vcmo

* k0 current for the quantizer
xk1 pk pg vdd vdd sg13_lv_pmos w=80u l=8u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                  ; 10 uA, p unit
xk2 ik0 vcp pk vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                                  ; copy of the p switch

* wire loads
xw1 outp vss cparasitic c=20f                                                                                            ; dac to vgp route
xw2 outn vss cparasitic c=20f                                                                                            ; dac to vgn route
xw3 rref vss cparasitic c=20f                                                                                            ; rref route to integrator1
xw4 vcmo vss cparasitic c=30f                                                                                            ; vcmo route to both integrators
xw5 ik0 vss cparasitic c=30f                                                                                             ; ik0 route to the quantizer
.ends dac
