.subckt integrator1 inp inn vgp vgn outp outn rref trim3 trim2 trim1 trim0 ibias vcmo vdd vss

* input resistors, five 10 kohm units a side
xrinp1 inp sp1 vss rppd w=1u l=38.64u b=0
xrinp2 sp1 sp2 vss rppd w=1u l=38.64u b=0
xrinp3 sp2 sp3 vss rppd w=1u l=38.64u b=0
xrinp4 sp3 sp4 vss rppd w=1u l=38.64u b=0
xrinp5 sp4 vgp vss rppd w=1u l=38.64u b=0
xrinn1 inn sn1 vss rppd w=1u l=38.64u b=0
xrinn2 sn1 sn2 vss rppd w=1u l=38.64u b=0
xrinn3 sn2 sn3 vss rppd w=1u l=38.64u b=0
xrinn4 sn3 sn4 vss rppd w=1u l=38.64u b=0
xrinn5 sn4 vgn vss rppd w=1u l=38.64u b=0

* reference resistor
xrrefa1 rref sra1 vss rppd w=1u l=38.64u b=0
xrrefa2 sra1 sra2 vss rppd w=1u l=38.64u b=0
xrrefa3 sra2 sra3 vss rppd w=1u l=38.64u b=0
xrrefa4 sra3 sra4 vss rppd w=1u l=38.64u b=0
xrrefa5 sra4 rsa vss rppd w=1u l=38.64u b=0
xrsega rsa vss vss rppd w=4u l=0.5u b=0                ; 50 ohm with contacts, so the four strings carry a quarter of the driver's source resistance
xrrefb1 rref srb1 vss rppd w=1u l=38.64u b=0
xrrefb2 srb1 srb2 vss rppd w=1u l=38.64u b=0
xrrefb3 srb2 srb3 vss rppd w=1u l=38.64u b=0
xrrefb4 srb3 srb4 vss rppd w=1u l=38.64u b=0
xrrefb5 srb4 rsb vss rppd w=1u l=38.64u b=0
xrsegb rsb vss vss rppd w=4u l=0.5u b=0
xrrefc1 rref src1 vss rppd w=1u l=38.64u b=0
xrrefc2 src1 src2 vss rppd w=1u l=38.64u b=0
xrrefc3 src2 src3 vss rppd w=1u l=38.64u b=0
xrrefc4 src3 src4 vss rppd w=1u l=38.64u b=0
xrrefc5 src4 rsc vss rppd w=1u l=38.64u b=0
xrsegc rsc vss vss rppd w=4u l=0.5u b=0
xrrefd1 rref srd1 vss rppd w=1u l=38.64u b=0
xrrefd2 srd1 srd2 vss rppd w=1u l=38.64u b=0
xrrefd3 srd2 srd3 vss rppd w=1u l=38.64u b=0
xrrefd4 srd3 srd4 vss rppd w=1u l=38.64u b=0
xrrefd5 srd4 rsd vss rppd w=1u l=38.64u b=0
xrsegd rsd vss vss rppd w=4u l=0.5u b=0

* integrating capacitors
xcp vgp outn trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b vdd vss integrator1_trim
xcn vgn outp trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b vdd vss integrator1_trim

* trim bit inverters
xmi3n trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi3p trim3b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi2n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi2p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

xamp vgp vgn outp outn ibias vcmo vdd vss integrator1_opamp

* wire loads
xwvgp vgp vss cparasitic c=5f
xwvgn vgn vss cparasitic c=5f
xwoutp outp vss cparasitic c=10f
xwoutn outn vss cparasitic c=10f
.ends integrator1

.subckt integrator1_trim vg out trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b vdd vss

* fixed part, 0.77 cnom
xcf vg out cap_cmim w=35.77u l=35.77u

* bit 3, 8 units of cnom/30
xc3_0 t3 out cap_cmim w=7.40u l=7.40u
xc3_1 t3 out cap_cmim w=7.40u l=7.40u
xc3_2 t3 out cap_cmim w=7.40u l=7.40u
xc3_3 t3 out cap_cmim w=7.40u l=7.40u
xc3_4 t3 out cap_cmim w=7.40u l=7.40u
xc3_5 t3 out cap_cmim w=7.40u l=7.40u
xc3_6 t3 out cap_cmim w=7.40u l=7.40u
xc3_7 t3 out cap_cmim w=7.40u l=7.40u
xmn3 t3 trim3 vg vss sg13_lv_nmos w=64u l=0.5u ng=2 as=21.8p ad=10.9p ps=65.4u pd=32.7u                                ; ron 0.6 kohm at slow_cold, 0.45 ns with 0.67 pf
xmp3 t3 trim3b vg vdd sg13_lv_pmos w=32u l=0.5u ng=2 as=10.9p ad=5.44p ps=33.4u pd=16.7u
xw3 t3 vss cparasitic c=4f

* bit 2, 4 units of cnom/30
xc2_0 t2 out cap_cmim w=7.40u l=7.40u
xc2_1 t2 out cap_cmim w=7.40u l=7.40u
xc2_2 t2 out cap_cmim w=7.40u l=7.40u
xc2_3 t2 out cap_cmim w=7.40u l=7.40u
xmn2 t2 trim2 vg vss sg13_lv_nmos w=32u l=0.5u ng=2 as=10.9p ad=5.44p ps=33.4u pd=16.7u
xmp2 t2 trim2b vg vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=17.4u pd=8.68u
xw2 t2 vss cparasitic c=4f

* bit 1, 2 units of cnom/30
xc1_0 t1 out cap_cmim w=7.40u l=7.40u
xc1_1 t1 out cap_cmim w=7.40u l=7.40u
xmn1 t1 trim1 vg vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=17.4u pd=8.68u
xmp1 t1 trim1b vg vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u
xw1 t1 vss cparasitic c=2f

* bit 0, 1 unit of cnom/30
xc0_0 t0 out cap_cmim w=7.40u l=7.40u
xmn0 t0 trim0 vg vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u
xmp0 t0 trim0b vg vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
xw0 t0 vss cparasitic c=2f
.ends integrator1_trim

.subckt integrator1_opamp inp inn outp outn ibias vcmo vdd vss

* bias mirror
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u                                ; 10 uA in, unit of every nmos mirror
xmt tail ibias vss vss sg13_lv_nmos w=28u l=1u ng=14 as=5.44p ad=4.76p ps=21.4u pd=18.8u                               ; 70 ua tail, vds 0.25 v left at slow_hot

* input pair
xm1 xp inp tail vss sg13_lv_nmos w=48u l=0.75u ng=8 as=10.2p ad=8.16p ps=33.4u pd=26.7u                                ; weak inversion, wl 36 um2 for offset, l 0.75u for gain
xm2 xn inn tail vss sg13_lv_nmos w=48u l=0.75u ng=8 as=10.2p ad=8.16p ps=33.4u pd=26.7u
xm3 xp cmg vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.38p ps=15.4u pd=7.68u                                  ; 35 ua, 3.5 times xm11
xm4 xn cmg vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.38p ps=15.4u pd=7.68u

* output stage
xm5 outp xp vdd vdd sg13_lv_pmos w=72u l=0.25u ng=12 as=14.3p ad=12.2p ps=46.8u pd=40.1u                               ; 300 ua, gm near 4 ms sets the second pole
xm6 outn xn vdd vdd sg13_lv_pmos w=72u l=0.25u ng=12 as=14.3p ad=12.2p ps=46.8u pd=40.1u
xm7 outp ibias vss vss sg13_lv_nmos w=120u l=1u ng=60 as=21.1p ad=20.4p ps=83.1u pd=80.4u                              ; 300 ua, 30 units
xm8 outn ibias vss vss sg13_lv_nmos w=120u l=1u ng=60 as=21.1p ad=20.4p ps=83.1u pd=80.4u

* miller compensation
xrzp xp zp vss rppd w=1u l=2.0u b=0                                                                                    ; about 600 ohm, zero just above the crossover
xrzn xn zn vss rppd w=1u l=2.0u b=0
xccp zp outp cap_cmim w=23.04u l=23.04u                                                                                ; 0.8 pf, 124 mhz gbw at tt, 102 mhz at slow_hot
xccn zn outn cap_cmim w=23.04u l=23.04u

* common-mode feedback
xrsp outp cm vss rppd w=0.5u l=386u b=0                                                                                ; 200 kohm, narrow to keep its capacitance off the outputs
xrsn outn cm vss rppd w=0.5u l=386u b=0
xcsp outp cm cap_cmim w=8u l=8u                                                                                    ; 96 ff, cancels the pole of the 100 kohm midpoint near 40 mhz
xcsn outn cm cap_cmim w=8u l=8u
xme tailc ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=8.04u pd=5.36u                                ; 20 ua
xm9 cmc cm tailc vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u                                 ; error pair at vcmo
xm10 dump vcmo tailc vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
xm11 cmc cmc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u                                 ; 10 ua diode, drives the load gates
xrlink cmc cmg vss rppd w=4u l=0.5u b=0                                                                                ; about 50 ohm, the cm loop bench breaks the loop across it
xm12 dump dump vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u

* wire loads
xw1 xp vss cparasitic c=5f
xw2 xn vss cparasitic c=5f
xw3 cmc vss cparasitic c=5f
.ends integrator1_opamp
