* top of the case
.subckt ormct2 vinp vinn vref clk trim3 trim2 trim1
+ trim0 d db vdd vss
.ends ormct2
