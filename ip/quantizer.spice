.subckt quantizer inp inn clk d db ibias ik0 vdd vss

* bias
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 10 uA diode, vdsat about 0.1 V
xmtail1 tailp ibias vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 30 uA, 0.18 V across it at slow_cold
xmtail2 tailn ibias vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; matched to xmtail1

* preamplifier, degenerated so that k0 is a resistor ratio times vref
xmp1 pon inp tailp vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.04u pd=21.52u    ; 30 uA each near weak inversion, 1/gm about a third of k0's resistance
xmp2 pop inn tailn vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.04u pd=21.52u    ; matched to xmp1, interdigitated
xrdeg tailp tailn vss rppd w=0.5u l=13.5u b=0                                                ; 7 kOhm, sets k0 with ik0/5, gain about 1.4
xrp1 vdd pon vss rppd w=0.5u l=15u b=0                                                       ; 8 kOhm, 0.25 V drop keeps the latch input near 0.8 V at 1.08 V
xrp2 vdd pop vss rppd w=0.5u l=15u b=0                                                       ; matched to xrp1

* k0 cell
* the retimed d draws ik0/5 from pop and db from pon, which the latch takes as the
* input moved against d by k0 = (ik0/5) (rdeg/2 + 1/gm), about 27 mV with ik0 at 25 uA
xmk0a ik0 ik0 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; 25 uA diode in five units, long for a low output conductance
xmk0b ik0 ik0 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk0c ik0 ik0 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk0d ik0 ik0 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk0e ik0 ik0 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk0s k0s ik0 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; one unit, 5 uA; its vds exceeds the diode's by 0.3 V
xmk0p pop d k0s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; small, little d kick on the loads
xmk0n pon db k0s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; matched to xmk0p

* dummy k0 switches, so that pop and pon carry the same switch capacitance in either d state.
* Without them the latch kickback, about 0.12 V common mode, became a d-dependent input
* offset of about 1 mV.
xmk0pd pon d k0d vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; as xmk0p, carries no current
xmk0nd pop db k0d vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk0dd k0d vss vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; off copy of xmk0s, same capacitance on k0d

* clock buffer
xmc1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; small load on the 50 Ohm clock line
xmc1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2n clki clkb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; drives the latch tail, four precharge gates and the delay line
xmc2p clki clkb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* strongarm latch
xms0 common clki vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; tail switch, about 0.1 V drop at evaluation
xms1 x1 pop common vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; long channel for offset and a lower threshold at 1.08 V
xms2 x2 pon common vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; matched to xms1
xms3 san sap x1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; regeneration, short channel for speed
xms4 sap san x2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms5 san sap vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; regeneration
xms6 sap san vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms7 san clki vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; precharge
xms8 sap clki vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms9 x1 clki vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; precharges the inner nodes to erase the last decision
xms10 x2 clki vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch output buffers
* the sr latch loads its inputs differently in each state, so it must not hang on the
* strongarm outputs directly (that load imbalance gave several mV of hysteresis)
xmb1n setp san vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; equal small load on san and sap
xmb1p setp san vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2n resetp sap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2p resetp sap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb3n setn setp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; drives one nand input
xmb3p setn setp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb4n resetn resetp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb4p resetn resetp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nand sr latch
xmr1p q setn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; balanced rise and fall into the flip-flop
xmr2p q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1n q setn r1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; two in series
xmr2n r1 qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3p qb resetn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr4p qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3n qb resetn r2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr4n r2 q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay line
* the critical rc edges fall, so the inverters after them are skewed to a high
* threshold to switch early and keep their corner-dependent share of the delay small
xmd1n n1 clki vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; on-resistance well below the 25 kOhm
xmd1p n1 clki vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrd1 n1 n1c vss rppd w=0.5u l=44u b=0                                                        ; 23 kOhm with xcd1 and about 4 fF of drawn wiring on n1c, d 2.0 to 4.7 ns after clk
xcd1 n1c vss cap_cmim w=6u l=6u                                                              ; 54 fF
xmd2n n2 n1c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; high threshold, small load on the rc node
xmd2p n2 n1c vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd3n n3 n2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; on-resistance well below the 25 kOhm
xmd3p n3 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrd2 n3 n3c vss rppd w=0.5u l=44u b=0                                                        ; as xrd1
xcd2 n3c vss cap_cmim w=6u l=6u                                                              ; as xcd1
xmd4n dclk n3c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; as xmd2
xmd4p dclk n3c vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* retiming flip-flop
xmk1n ckb dclk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; drives four transmission gates and xmk2
xmk1p ckb dclk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk2n ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; four transmission gates
xmk2p ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmf1n q ckb m1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; master input, open while ck is low
xmf1p q ck m1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmf2n m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; drives the slave gate
xmf2p m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmf3n m3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; keeper only
xmf3p m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf4n m3 ck m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; keeper gate
xmf4p m3 ckb m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf5n m2 ck s1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; slave input, open while ck is high
xmf5p m2 ckb s1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmf6n s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; drives the d chain and the keeper
xmf6p s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmf7n s3 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; keeper
xmf7p s3 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmf8n s3 ckb s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; keeper gate
xmf8p s3 ck s1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output drivers
* db starts from s1, one stage ahead of s2, and the cross-coupled pair pulls the two
* chains together so that d and db cross within about 25 ps
xmo1n dpre s2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo1p dpre s2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2n d dpre vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 20 fF of dac input in about 50 ps
xmo2p d dpre vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo3n dbpre s1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo3p dbpre s1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo4n db dbpre vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; as xmo2
xmo4p db dbpre vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo5n dbpre dpre vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; half the strength of xmo1, aligns edges only
xmo5p dbpre dpre vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo6n dpre dbpre vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo6p dpre dbpre vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends quantizer
