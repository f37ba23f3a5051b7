.subckt integrator2 inp inn outp outn trim3 trim2 trim1 trim0 ibias vcmo vdd vss

* input resistors, ten 10 kohm units a side
xr2p1 inp sp1 vss rppd w=1u l=38.64u b=0
xr2p2 sp1 sp2 vss rppd w=1u l=38.64u b=0
xr2p3 sp2 sp3 vss rppd w=1u l=38.64u b=0
xr2p4 sp3 sp4 vss rppd w=1u l=38.64u b=0
xr2p5 sp4 sp5 vss rppd w=1u l=38.64u b=0
xr2p6 sp5 sp6 vss rppd w=1u l=38.64u b=0
xr2p7 sp6 sp7 vss rppd w=1u l=38.64u b=0
xr2p8 sp7 sp8 vss rppd w=1u l=38.64u b=0
xr2p9 sp8 sp9 vss rppd w=1u l=38.64u b=0
xr2p10 sp9 vgp vss rppd w=1u l=38.64u b=0
xr2n1 inn sn1 vss rppd w=1u l=38.64u b=0
xr2n2 sn1 sn2 vss rppd w=1u l=38.64u b=0
xr2n3 sn2 sn3 vss rppd w=1u l=38.64u b=0
xr2n4 sn3 sn4 vss rppd w=1u l=38.64u b=0
xr2n5 sn4 sn5 vss rppd w=1u l=38.64u b=0
xr2n6 sn5 sn6 vss rppd w=1u l=38.64u b=0
xr2n7 sn6 sn7 vss rppd w=1u l=38.64u b=0
xr2n8 sn7 sn8 vss rppd w=1u l=38.64u b=0
xr2n9 sn8 sn9 vss rppd w=1u l=38.64u b=0
xr2n10 sn9 vgn vss rppd w=1u l=38.64u b=0

* zero resistors, 41 kohm
xrzp1 vgp up1 vss rppd w=1u l=38.64u b=0
xrzp2 up1 up2 vss rppd w=1u l=38.64u b=0
xrzp3 up2 up3 vss rppd w=1u l=38.64u b=0
xrzp4 up3 zq vss rppd w=1u l=38.64u b=0
xrzn1 vgn un1 vss rppd w=1u l=38.64u b=0
xrzn2 un1 un2 vss rppd w=1u l=38.64u b=0
xrzn3 un2 un3 vss rppd w=1u l=38.64u b=0
xrzn4 un3 zr vss rppd w=1u l=38.64u b=0
xrzp5 zq zp vss rppd w=1u l=3.6u b=0
xrzn5 zr zn vss rppd w=1u l=3.6u b=0

* integrating capacitors
xcp zp outn trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b vdd vss integrator2_trim
xcn zn outp trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b vdd vss integrator2_trim

* trim bit inverters
xmi3n trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi3p trim3b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi2n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi2p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

xamp vgp vgn outp outn ibias vcmo vdd vss integrator2_opamp

* wire loads
xwvgp vgp vss cparasitic c=5f
xwvgn vgn vss cparasitic c=5f
xwoutp outp vss cparasitic c=10f
xwoutn outn vss cparasitic c=10f
.ends integrator2

.subckt integrator2_trim vg out trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b vdd vss

* fixed part, 0.77 cnom
xcf vg out cap_cmim w=22.60u l=22.60u

* bit 3, 8 units of cnom/30
xc3_0 t3 out cap_cmim w=4.66u l=4.66u
xc3_1 t3 out cap_cmim w=4.66u l=4.66u
xc3_2 t3 out cap_cmim w=4.66u l=4.66u
xc3_3 t3 out cap_cmim w=4.66u l=4.66u
xc3_4 t3 out cap_cmim w=4.66u l=4.66u
xc3_5 t3 out cap_cmim w=4.66u l=4.66u
xc3_6 t3 out cap_cmim w=4.66u l=4.66u
xc3_7 t3 out cap_cmim w=4.66u l=4.66u
xmn3 t3 trim3 vg vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.08p ps=25.4u pd=12.7u                                ; ron 0.9 kohm at slow_cold, 0.24 ns with 0.27 pf
xmp3 t3 trim3b vg vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=13.4u pd=6.68u
xw3 t3 vss cparasitic c=4f

* bit 2, 4 units of cnom/30
xc2_0 t2 out cap_cmim w=4.66u l=4.66u
xc2_1 t2 out cap_cmim w=4.66u l=4.66u
xc2_2 t2 out cap_cmim w=4.66u l=4.66u
xc2_3 t2 out cap_cmim w=4.66u l=4.66u
xmn2 t2 trim2 vg vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=13.4u pd=6.68u
xmp2 t2 trim2b vg vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=7.36u pd=3.68u
xw2 t2 vss cparasitic c=4f

* bit 1, 2 units of cnom/30
xc1_0 t1 out cap_cmim w=4.66u l=4.66u
xc1_1 t1 out cap_cmim w=4.66u l=4.66u
xmn1 t1 trim1 vg vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=7.36u pd=3.68u
xmp1 t1 trim1b vg vdd sg13_lv_pmos w=3u l=0.5u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u
xw1 t1 vss cparasitic c=2f

* bit 0, 1 unit of cnom/30
xc0_0 t0 out cap_cmim w=4.66u l=4.66u
xmn0 t0 trim0 vg vss sg13_lv_nmos w=3u l=0.5u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u
xmp0 t0 trim0b vg vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u
xw0 t0 vss cparasitic c=2f
.ends integrator2_trim

.subckt integrator2_opamp inp inn outp outn ibias vcmo vdd vss

* bias mirror
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u                                ; 10 uA in, unit of every nmos mirror
xmt tail ibias vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.7u                                 ; 40 ua tail

* input pair
xm1 xp inp tail vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=17.4u pd=8.68u                                 ; small pair keeps vg capacitance low, r2 and rz with it set a pole in the feedback
xm2 xn inn tail vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=17.4u pd=8.68u
xm3 xp cmg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u                                   ; 20 ua, 2 times xm11
xm4 xn cmg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u

* output stage
xm5 outp xp vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.16p ad=5.44p ps=26u pd=17.4u                                   ; 140 ua
xm6 outn xn vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.16p ad=5.44p ps=26u pd=17.4u
xm7 outp ibias vss vss sg13_lv_nmos w=56u l=1u ng=28 as=10.2p ad=9.52p ps=40.2u pd=37.5u                               ; 140 ua, 14 units
xm8 outn ibias vss vss sg13_lv_nmos w=56u l=1u ng=28 as=10.2p ad=9.52p ps=40.2u pd=37.5u

* miller compensation
xrzp xp zp vss rppd w=1u l=3.0u b=0                                                                                    ; about 850 ohm
xrzn xn zn vss rppd w=1u l=3.0u b=0
xccp zp outp cap_cmim w=21.55u l=21.55u                                                                                ; 0.7 pf, loop crossover near 35 mhz at tt
xccn zn outn cap_cmim w=21.55u l=21.55u

* common-mode feedback
xrsp outp cm vss rppd w=0.5u l=386u b=0                                                                                ; 200 kohm, narrow to keep its capacitance off the outputs
xrsn outn cm vss rppd w=0.5u l=386u b=0
xcsp outp cm cap_cmim w=8u l=8u                                                                                    ; 96 ff, cancels the pole of the 100 kohm midpoint near 40 mhz
xcsn outn cm cap_cmim w=8u l=8u
xme tailc ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=8.04u pd=5.36u                                ; 20 ua
xm9 cmc cm tailc vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u                                  ; error pair at the w/l per ampere of xm1, so tailc sits near tail and xme copies the unit as xmt does
xm10 dump vcmo tailc vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u
xm11 cmc cmc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u                                 ; 10 ua diode, drives the load gates
xrlink cmc cmg vss rppd w=4u l=0.5u b=0                                                                                ; about 50 ohm, the cm loop bench breaks the loop across it
xm12 dump dump vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u

* wire loads
xw1 xp vss cparasitic c=5f
xw2 xn vss cparasitic c=5f
xw3 cmc vss cparasitic c=5f
.ends integrator2_opamp
