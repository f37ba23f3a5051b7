.subckt bias ib1 ib2 ibq ibd vdd vss

* beta multiplier core
xm1 nx n1 vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u      ; weak inversion at 10 uA
xm2 ny n1 nr vss sg13_lv_nmos w=40u l=4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u       ; K = 4
xrb nr vss vss rppd w=1u l=33u b=0                                                        ; 10 uA at tt, rppd like Rin
xm3 n1 vc nx vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm4 p vc ny vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u        ; cascode, lone m2 gave 7% over 1.1 to 1.32 V
xp1 n1 p vdd vdd sg13_lv_pmos w=40u l=3u ng=4 as=5.7p ad=7.6p ps=32.76u pd=41.52u     ; vsg 0.55 V at 10 uA
xp2 p p vdd vdd sg13_lv_pmos w=40u l=3u ng=4 as=5.7p ad=7.6p ps=32.76u pd=41.52u
xcp p vdd cap_cmim w=36u l=36u                                                            ; holds vsg through the clock-rate ripple, bottom plate on vdd

* cascode bias
xp7 vc p vdd vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u       ; 2.5 uA
xm5 vc vc vss vss sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; vc 0.47 V, keeps m1 and m2 above 0.1 V vds

* outputs
xp3 ib1 p vdd vdd sg13_lv_pmos w=40u l=3u ng=4 as=5.7p ad=7.6p ps=32.76u pd=41.52u    ; long channel, 1% over 1.1 to 1.32 V
xp4 ib2 p vdd vdd sg13_lv_pmos w=40u l=3u ng=4 as=5.7p ad=7.6p ps=32.76u pd=41.52u
xp5 ibq p vdd vdd sg13_lv_pmos w=40u l=3u ng=4 as=5.7p ad=7.6p ps=32.76u pd=41.52u
xp6 ibd p vdd vdd sg13_lv_pmos w=40u l=3u ng=4 as=5.7p ad=7.6p ps=32.76u pd=41.52u
xw1 ib1 vss cparasitic c=20f
xw2 ib2 vss cparasitic c=20f
xw3 ibq vss cparasitic c=20f
xw4 ibd vss cparasitic c=20f

* start-up
xs1 st vss vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; about 1 uA pull-up
xs2 st n1 vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; copy of m1 sinks 10 uA, holds st low
xs3 p st vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; pulls p down until the core conducts
.ends bias
