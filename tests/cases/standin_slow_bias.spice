* -----------------------------------------------------------------------------
* standin_slow_bias.spice  A bias line that follows EN through one RC
* -----------------------------------------------------------------------------
.subckt bias en trim0 trim1 trim2 trim3 trim4 nbias vdd vss
.param r_line = 1e6
.param c_line = 0.1e-12
B1 drive vss V = 0.9 * v(en) / 1.8
R1 drive nbias {r_line}
C1 nbias vss {c_line}
.ends
