.subckt dac d db vref rref outp outn vcmo ik0 ibias vdd vss

* bias from ibias
xb0 ibias ibias vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                               ; 10 uA in
xb1 vcp ibias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; about 0.3 uA, starts the cascode bias
xb5 nc vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                    ; copy of the tail diode xb7, 10 uA at a vdsat low enough to leave the cascode room at slow_hot
xb11 vcp nb nc vss sg13_lv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                              ; weak inversion with its gate on nb, so nc sits at 0.13 to 0.22 v and both stay saturated under vcp (0.39 v at slow_hot)
xb2 vcp vcp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u                                    ; vcp, leaves 0.23 v on the p units and 0.23 v on their switches at slow_hot
xb3 vcn vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                  ; about 0.5 uA, starts the vcn stack
xb9 pv pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; 10 uA into the vcn stack, held against vdd by the loop
xb10 vcn vcp pv vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; copy of the p switch
xb8 vcn vcn nb vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                   ; four n switches wide, so vcn leaves 0.17 v on xb10 at slow_hot and the n unit keeps 0.37 v
xb4 nb nb vss vss sg13_lv_nmos w=40u l=32u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                     ; n unit as diode, so the n units see their own vgs as vds
* A second copy of the stack halves vcn's resistance at 100 kHz, where the off n-switch
* driver's gate couples d or db into vcn and so into the on n switch's gate.
xb9b pvb pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xb10b vcn vcp pvb vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xb8b vcn vcn nb vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xb4b nb nb vss vss sg13_lv_nmos w=40u l=32u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xb6 vtn vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                  ; about 0.5 uA, starts the tail
xb12 pt pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                ; 10 uA into the tail diode, held against vdd by the loop
xb13 vtn vcp pt vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; copy of the p switch
xb7 vtn vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; tail diode, wide for a low vdsat
xcbp vcp vdd cap_cmim w=60u l=60u                                                                                        ; holds vcp on vdd through ripple and switch charge
xcbn vcn vss cap_cmim w=40u l=40u                                                                                        ; holds vcn through switch charge

* reference op-amp, telescopic so that pg and the mirror diode both ride on vdd
xa0 tail vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; tail quarter, copy of xb7
xa9 tail vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; tail quarter
xa10 tail vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                ; tail quarter
xa11 tail vtn vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                ; tail quarter, 40 uA for loop gain at 100 kHz
xa1 x1n rref tail vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; pair at 20 uA, no wider because its gate sets the pole at rref (vref_pm 46.9 deg at slow_cold)
xa2 x2n vref tail vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; matched to xa1
xa5 x1 vcas x1n vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                             ; pair cascode, leaves the pair 0.16 to 0.18 v at every corner
xa6 pg vcas x2n vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                              ; matched to xa5
xa7 vcas pg vdd vdd sg13_lv_pmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; 2.5 uA, a quarter of a p unit
xa8 vss tail vcas vcas sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                ; follower, cascode gate one pmos vth above the tail so that it tracks the pair
xa3 x1c x1 vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                 ; mirror diode through its cascode, x1 sits near pg
xa13 x1 vcp x1c vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                ; cascode
xa4 x2c x1 vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                 ; mirror output, same vds as xa3
xa14 pg vcp x2c vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u                                ; cascode
xcc pg vdd cap_cmim w=60u l=60u                                                                                          ; dominant pole, referred to vdd so that pg follows the ripple

* replica of the cells at four times their current
xr1 pr pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; p unit, wide for a low vdsat at slow_hot, long for matching and ro
xr2 pr pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; p unit
xr3 pr pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; p unit
xr4 pr pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; p unit
xs1 rref vcp pr vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; replica switch, always on
xs2 rref vcp pr vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; replica switch
xs3 rref vcp pr vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; replica switch
xs4 rref vcp pr vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; replica switch

* n mirror master, fed by four p units
xq1 pq pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; p unit
xq2 pq pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; p unit
xq3 pq pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; p unit
xq4 pq pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; p unit
xt1 ng vcp pq vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                   ; copy of the p switch
xt2 ng vcp pq vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                   ; copy of the p switch
xt3 ng vcp pq vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                   ; copy of the p switch
xt4 ng vcp pq vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                   ; copy of the p switch
xo1 ng vdd pq vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                    ; off switch copy on the n master, so the n cell carries the p cell's off-switch coupling
xo2 ng vdd pq vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u                                       ; half a copy: two full copies balanced tt, slow_cold and fast_hot but left the low state 7.6 dB below the high state at slow_hot without mismatch
xn1 ng ng vss vss sg13_lv_nmos w=40u l=32u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                     ; n unit as diode, 40/32 um: sixteen times the area of a 10/8 um unit at the same vgs, for the matching of In
xn2 ng ng vss vss sg13_lv_nmos w=40u l=32u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                     ; n unit
xn3 ng ng vss vss sg13_lv_nmos w=40u l=32u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                     ; n unit
xn4 ng ng vss vss sg13_lv_nmos w=40u l=32u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                     ; n unit

* p cell
xc1 ps pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; 10 uA, a quarter of the replica
xc3 outp gpp ps vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; cascodes xc1 when on, 40 um for a vsg that leaves xc1 out of triode at slow_cold (20 um left it 0.14 V)
xc4 outn gpn ps vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; matched to xc3

* n cell
xc5 ns ng vss vss sg13_lv_nmos w=40u l=32u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                     ; 10 uA, a quarter of the n master, one n unit
xc7 outp gnp ns vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                  ; saturated when on, cascodes xc5, as wide as xb8 so that xc5 sees the master's vds (10 um left it 44 mV short, In 0.9% low)
xc8 outn gnn ns vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; matched to xc7

* p switch drivers, between vdd and vcp
xd1 gpn d vcp vss sg13_lv_nmos w=16u l=0.52u ng=2 as=5.44p ad=3.04p ps=33.36u pd=22.76u                              ; fast fall, p pair crosses low, 16 times the area of 4/0.13 um for the matching of the edges
xd2 gpn d vdd vdd sg13_lv_pmos w=4u l=1.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                                 ; weak pull-up, 1/0.3 um at four times w and l, for the matching of the edges
xd3 gpp db vcp vss sg13_lv_nmos w=16u l=0.52u ng=2 as=5.44p ad=3.04p ps=33.36u pd=22.76u                             ; matched to xd1
xd4 gpp db vdd vdd sg13_lv_pmos w=4u l=1.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                                ; matched to xd2

* n switch drivers, between vss and vcn
xd5 gnp db vss vss sg13_lv_nmos w=2u l=1.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                ; weak pull-down, 0.5/0.3 um at four times w and l, for the matching of the edges
xd6 gnp db vcn vcn sg13_lv_pmos w=24u l=0.39u ng=2 as=8.16p ad=4.56p ps=48.68u pd=24.76u                            ; fast rise, n pair crosses high, 18 times the area of 4/0.13 um: its vsg is only vcn, so its vth set the edge at 7 ps/mV
xd7 gnn d vss vss sg13_lv_nmos w=2u l=1.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                 ; matched to xd5
xd8 gnn d vcn vcn sg13_lv_pmos w=24u l=0.39u ng=2 as=8.16p ad=4.56p ps=48.68u pd=24.76u                             ; matched to xd6

* vcmo
xm1 pm pg vdd vdd sg13_lv_pmos w=160u l=8u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u                                 ; 10 uA, p unit
xm2 vcmo vcp pm vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                                 ; copy of the p switch
xrm vcmo vss vss rppd w=1u l=233.3u b=0                                                                                  ; 60 kohm, 0.6 v at 10 uA
xcm vcmo vss cap_cmim w=30u l=30u                                                                                        ; 1.35 pf, keeps ripple off vcmo

* k0 current for the quantizer
xk1 pk pg vdd vdd sg13_lv_pmos w=400u l=8u ng=40 as=79.0p ad=76.0p ps=435.8u pd=415.2u                                   ; 25 uA, two and a half p units, so k0 also covers the op-amps' lag (see the model)
xk2 ik0 vcp pk vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u                                ; two and a half copies of the p switch

* start-up
* With no reference current pg and vcp both sit near vdd, so every p unit and switch is
* off, a stable state that the slow cold corner reaches from power-up. xst3 and xst4 pull
* both down until the n master conducts.
xst1 st vss vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                   ; about 1 uA pull-up
xst2 st ng vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                      ; 10/8 um, not a full n unit: the 40/32 um unit's gate-drain capacitance coupled st's ripple into ng (psrr 33 dB at slow_hot)
xst3 pg st vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                    ; long: at 1/1 um its off leakage at 125 C grew with vdd and moved rref 0.43 mV/V
xst4 vcp st vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                   ; the same on vcp

* wire loads
xw1 outp vss cparasitic c=20f                                                                                            ; dac to vgp route
xw2 outn vss cparasitic c=20f                                                                                            ; dac to vgn route
xw3 rref vss cparasitic c=20f                                                                                            ; rref route to integrator1
xw4 vcmo vss cparasitic c=30f                                                                                            ; vcmo route to both integrators
xw5 ik0 vss cparasitic c=30f                                                                                             ; ik0 route to the quantizer
.ends dac
