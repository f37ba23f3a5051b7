.subckt bias ib1 ib2 ibq ibd vdd vss

* beta multiplier core
xm1 nx n1 vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u      ; weak inversion at 10 uA
xm2 ny n1 nr vss sg13_lv_nmos w=40u l=4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u       ; K = 4
xrb nr vss vss rppd w=1u l=33u b=0                                                        ; 10 uA at tt, rppd like Rin
xm3 n1 vc nx vss sg13_lv_nmos w=10u l=3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; l = 3 um, at 1 um m2 saw 0.12 V/V of the supply at slow_hot
xm4 p vc ny vss sg13_lv_nmos w=40u l=3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u        ; drain follows vdd, so it needs the gain of m3's length
xp1 a1 p vdd vdd sg13_lv_pmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u    ; vsg 0.46 V at slow_hot leaves m4 0.2 V of vds
xp2 a2 p vdd vdd sg13_lv_pmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xq1 n1 pc a1 vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u    ; density of q8, so p1 sits at p2's vsd while vdd moves
xq2 p pc a2 vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u
xcp p vdd cap_cmim w=36u l=36u                                                            ; holds vsg through the clock-rate ripple, bottom plate on vdd

* nmos cascode bias
xp7 a7 p vdd vdd sg13_lv_pmos w=20u l=3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u       ; 2.5 uA
xq7 vc pc a7 vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm5 vc vc vss vss sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; vc 0.5 V, keeps m1 and m2 above 0.1 V vds

* pmos cascode bias
* The drop across rc scales with the core's I*R, so the mirrors' vsd follows Ut over
* temperature (0.1 V at slow_cold, 0.22 V at slow_hot).
xm6 n6 n1 vss vss sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u       ; half of m1, 5 uA
xm7 pc vc n6 vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xq8 pc pc rc vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u       ; current density of every cascode
xrc vdd rc vss rppd w=1u l=110u b=0                                                       ; 0.15 V at tt
xcpc pc vdd cap_cmim w=26u l=26u                                                          ; 1 pF against the 40 kOhm at pc, so pc follows the clock-rate ripple

* outputs
xp3 a3 p vdd vdd sg13_lv_pmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u    ; copies p2 at the same vsd
xp4 a4 p vdd vdd sg13_lv_pmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xp5 a5 p vdd vdd sg13_lv_pmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xp6 a6 p vdd vdd sg13_lv_pmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xq3 ib1 pc a3 vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u    ; small cgd to pc, 80 um fed 10 uA/V of clock ripple into ib1
xq4 ib2 pc a4 vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u
xq5 ibq pc a5 vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u
xq6 ibd pc a6 vdd sg13_lv_pmos w=20u l=1u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u
xw1 ib1 vss cparasitic c=20f
xw2 ib2 vss cparasitic c=20f
xw3 ibq vss cparasitic c=20f
xw4 ibd vss cparasitic c=20f

* start-up
xs1 st vss vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; about 1 uA pull-up
xs2 st n1 vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; copy of m1 sinks 10 uA, holds st low
xs3 p st vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; pulls p down until the core conducts
xs4 pc st vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; pc has no current of its own until n1 rises
.ends bias
