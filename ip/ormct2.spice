* ormct2 analog top, the five blocks and the nets between them
.subckt ormct2 vinp vinn vref clk trim3 trim2 trim1 trim0 d db vdd vss

xbias ib1 ib2 ibq ibd vdd vss bias

* loop filter
xint1 vinp vinn vgp vgn int1p int1n rref trim3 trim2 trim1 trim0 ib1 vcmo vdd vss integrator1
xint2 int1p int1n int2p int2n trim3 trim2 trim1 trim0 ib2 vcmo vdd vss integrator2

* quantizer and feedback
xquantizer int2p int2n clk d db ibq ik0 vdd vss quantizer
xdac d db vref rref vgp vgn vcmo ik0 ibd vdd vss dac

.ends ormct2
