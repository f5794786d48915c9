* -----------------------------------------------------------------------------
* standin_coded_bias.spice  A bias line of 1 V plus 2 % a code
* -----------------------------------------------------------------------------
.subckt bias en trim0 trim1 trim2 trim3 trim4 nbias vdd vss
.param step = 0.02
B1 nbias vss V = (1 + {step} * (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4)) / 1.8) * v(en) / 1.8
.ends
