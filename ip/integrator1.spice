.subckt integrator1 inp inn vgp vgn outp outn rref trim3 trim2 trim1 trim0 ibias vcmo vdd vss

* input resistors, five 10 kohm units a side
xrinp1 inp sp1 vss rppd w=1u l=38.64u b=0    ; 10 kohm unit, 50 kohm a side for 26 uVrms in band and Idac 10 uA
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
xrrefa1 rref sra1 vss rppd w=1u l=38.64u b=0    ; same unit as Rin, so Idac Rin/vref is a ratio in one array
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

* 590 fF between the virtual grounds in two halves of opposite orientation, so that each side
* sees one top and one bottom plate. It holds op-amp 1's feedback factor, which the on trim
* switches' channels set while they sat on the virtual grounds (phase margin 46 deg at fast_hot
* without it).
xcvga vgp vgn cap_cmim w=14.0u l=14.0u    ; 295 fF
xcvgb vgn vgp cap_cmim w=14.0u l=14.0u

* trim bit inverters
xmi3n trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u    ; trim bit inverters, static, minimum size
xmi3p trim3b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi2n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi2p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmi0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmi0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

xamp vgp vgn outp outn ibias vcmo vdd vss integrator1_opamp
.ends integrator1

.subckt integrator1_trim vg out trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b vdd vss

* Bottom plates on the virtual ground and trim switches on the output side: a high trim pin
* carries the supply's ripple, and the charge that its gate pulls through an on switch then
* goes to the op-amp's output instead of the virtual ground.

* fixed part, 0.77 cnom
xcf out vg cap_cmim w=35.69u l=35.69u    ; fixed part, 0.77 of C1 = 2.5 pF less the 0.4% that the drawn wiring and the keepers add

* bit 3, 8 units of cnom/30
xc3_0 t3 vg cap_cmim w=7.40u l=7.40u    ; unit of Cnom/30, one trim step of 3.3%
xc3_1 t3 vg cap_cmim w=7.40u l=7.40u
xc3_2 t3 vg cap_cmim w=7.40u l=7.40u
xc3_3 t3 vg cap_cmim w=7.40u l=7.40u
xc3_4 t3 vg cap_cmim w=7.40u l=7.40u
xc3_5 t3 vg cap_cmim w=7.40u l=7.40u
xc3_6 t3 vg cap_cmim w=7.40u l=7.40u
xc3_7 t3 vg cap_cmim w=7.40u l=7.40u
xmn3 t3 trim3 out vss sg13_lv_nmos w=32u l=0.25u ng=8 as=6.8p ad=5.44p ps=23.4u pd=18.72u                                  ; ron 1.2 kohm at slow_cold and 0.6 V, 0.8 ns with 0.67 pF; 0.25 um keeps the channel that loads the output at a quarter of the area of a 0.5 um switch
xmp3 t3 trim3b out vdd sg13_lv_pmos w=16u l=0.25u ng=4 as=4.08p ad=2.72p ps=14.04u pd=9.36u    ; pmos half of the transmission gate, keeps ron low over the output swing
xmk3 t3 trim3 vg vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u    ; holds the plate of an off unit at the virtual ground, so that no node floats with the output swing. Its gate is the pin, at a quiet 0 V while it conducts. It carries leakage only, so it is the smallest two-finger device whose drops the row routes.

* bit 2, 4 units of cnom/30
xc2_0 t2 vg cap_cmim w=7.40u l=7.40u
xc2_1 t2 vg cap_cmim w=7.40u l=7.40u
xc2_2 t2 vg cap_cmim w=7.40u l=7.40u
xc2_3 t2 vg cap_cmim w=7.40u l=7.40u
xmn2 t2 trim2 out vss sg13_lv_nmos w=16u l=0.25u ng=4 as=4.08p ad=2.72p ps=14.04u pd=9.36u
xmp2 t2 trim2b out vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u
xmk2 t2 trim2 vg vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u

* bit 1, 2 units of cnom/30
xc1_0 t1 vg cap_cmim w=7.40u l=7.40u
xc1_1 t1 vg cap_cmim w=7.40u l=7.40u
xmn1 t1 trim1 out vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u
xmp1 t1 trim1b out vdd sg13_lv_pmos w=4u l=0.25u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
xmk1 t1 trim1 vg vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u

* bit 0, 1 unit of cnom/30
xc0_0 t0 vg cap_cmim w=7.40u l=7.40u
xmn0 t0 trim0 out vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
xmp0 t0 trim0b out vdd sg13_lv_pmos w=2u l=0.25u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u
xmk0 t0 trim0 vg vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u
.ends integrator1_trim

.subckt integrator1_opamp inp inn outp outn ibias vcmo vdd vss

* bias mirror
xmb ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=17.36u pd=8.68u                              ; 10 ua in, unit of every nmos mirror, w/l 8 keeps vdsat near 0.2 v at slow_hot
xmt tail ibias vss vss sg13_lv_nmos w=128u l=2u ng=16 as=24.48p ad=21.76p ps=78.12u pd=69.44u                          ; 80 ua tail, 8 units, same l as the unit for an exact ratio

* input pair
* each side as two units of eight fingers, drawn in the order a b b a
xm1a xp inp tail vss sg13_lv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=53.4u pd=42.72u                               ; weak inversion, wl 320 um2 a side for 0.34 mv of offset sigma
xm1b xp inp tail vss sg13_lv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=53.4u pd=42.72u
xm2a xn inn tail vss sg13_lv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=53.4u pd=42.72u
xm2b xn inn tail vss sg13_lv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=53.4u pd=42.72u
xm3 xp cmg vdd vdd sg13_lv_pmos w=26u l=1.25u ng=2 as=8.84p ad=4.42p ps=27.36u pd=13.68u                                  ; 40 ua, l 1.25u for 0.3 mv of offset sigma; a longer l lowers the pole at cmg and cmfb_pm with it
xm4 xn cmg vdd vdd sg13_lv_pmos w=26u l=1.25u ng=2 as=8.84p ad=4.42p ps=27.36u pd=13.68u

* output stage
xm5 outp xp vdd vdd sg13_lv_pmos w=192u l=0.25u ng=32 as=34.68p ad=32.64p ps=113.56u pd=106.88u                          ; 1.33 times the gm of the first cut, for the second pole that the larger pair pulls down; vsg near 0.48 v at slow_hot
xm6 outn xn vdd vdd sg13_lv_pmos w=192u l=0.25u ng=32 as=34.68p ad=32.64p ps=113.56u pd=106.88u
xm7 outp ibias vss vss sg13_lv_nmos w=480u l=1.5u ng=48 as=85p ad=81.6p ps=267u pd=256.32u                        ; about 470 ua at tt, 1.33 times the first cut with xm5
xm8 outn ibias vss vss sg13_lv_nmos w=480u l=1.5u ng=48 as=85p ad=81.6p ps=267u pd=256.32u

* miller compensation
xrzp xp zp vss rppd w=1u l=3.0u b=0                                                                                    ; about 860 ohm, the best phase margin of 2 to 5 um over the corners
xrzn xn zn vss rppd w=1u l=3.0u b=0
xccp zp outp cap_cmim w=23.2u l=23.2u                                                                                  ; 0.81 pf, 142 mhz gbw at tt, 110 mhz at slow_cold
xccn zn outn cap_cmim w=23.2u l=23.2u

* common-mode feedback
* 200 kohm a side, narrow to keep its capacitance off the outputs. Each is eight series units
* of 48.01 um, shorter than 386/8 by the seven added pairs of contact heads.
xrsp1 outp rsp1 vss rppd w=0.5u l=48.01u b=0    ; one of eight series units of the 200 kohm sense resistor, split for the layout
xrsp2 rsp1 rsp2 vss rppd w=0.5u l=48.01u b=0
xrsp3 rsp2 rsp3 vss rppd w=0.5u l=48.01u b=0
xrsp4 rsp3 rsp4 vss rppd w=0.5u l=48.01u b=0
xrsp5 rsp4 rsp5 vss rppd w=0.5u l=48.01u b=0
xrsp6 rsp5 rsp6 vss rppd w=0.5u l=48.01u b=0
xrsp7 rsp6 rsp7 vss rppd w=0.5u l=48.01u b=0
xrsp8 rsp7 cm vss rppd w=0.5u l=48.01u b=0
xrsn1 outn rsn1 vss rppd w=0.5u l=48.01u b=0
xrsn2 rsn1 rsn2 vss rppd w=0.5u l=48.01u b=0
xrsn3 rsn2 rsn3 vss rppd w=0.5u l=48.01u b=0
xrsn4 rsn3 rsn4 vss rppd w=0.5u l=48.01u b=0
xrsn5 rsn4 rsn5 vss rppd w=0.5u l=48.01u b=0
xrsn6 rsn5 rsn6 vss rppd w=0.5u l=48.01u b=0
xrsn7 rsn6 rsn7 vss rppd w=0.5u l=48.01u b=0
xrsn8 rsn7 cm vss rppd w=0.5u l=48.01u b=0
xcsp outp cm cap_cmim w=8u l=8u                                                                                        ; 96 ff, cancels the pole of the 100 kohm midpoint with the xm9 gate
xcsn outn cm cap_cmim w=8u l=8u
xme tailc ibias vss vss sg13_lv_nmos w=128u l=2u ng=16 as=24.48p ad=21.76p ps=78.12u pd=69.44u                         ; 80 ua, 8 units, two times the xm11 current
xm9 cmc cm tailc vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.16p ad=5.44p ps=26.04u pd=17.36u                              ; error pair at the w/l per ampere of xm1, so tailc sits near tail and xme copies the unit as xmt does
xm10 dump vcmo tailc vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.16p ad=5.44p ps=26.04u pd=17.36u
xm11 cmc cmc vdd vdd sg13_lv_pmos w=26u l=1.25u ng=2 as=8.84p ad=4.42p ps=27.36u pd=13.68u                                ; 40 ua diode, a copy of xm3, keeps the pole at cmg above the common-mode crossover
xrlink cmc cmg vss rppd w=4u l=0.5u b=0                                                                                ; about 50 ohm, the common-mode loop bench breaks the loop here
xm12 dump dump vdd vdd sg13_lv_pmos w=26u l=1.25u ng=2 as=8.84p ad=4.42p ps=27.36u pd=13.68u
.ends integrator1_opamp
