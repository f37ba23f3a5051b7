* A netlist in the form that the vref bench reads: another cell, then the dac with its reference
* pair, written for the test of the loop break.
.subckt bias ib1 ib2 ibq ibd vdd vss
xa1 ib1 rref vss vss sg13_lv_nmos w=1u l=1u
.ends bias

.subckt dac d db vref rref outp outn vcmo ik0 ibias vdd vss
xa1 x1n rref tail vss sg13_lv_nmos w=40u l=4u ng=4
xa2 x2n vref tail vss sg13_lv_nmos w=40u l=4u ng=4
xs1 rref vcp pr vdd sg13_lv_pmos w=40u l=0.5u ng=4
xw3 rref vss cparasitic c=20f
.ends dac
