* -----------------------------------------------------------------------------
* standin_precharge.spice  Fixed levels through resistors in place of precharge
* -----------------------------------------------------------------------------
.subckt precharge en_bias en_filt in c0 c1 c2 vdd vss
.param r_node   = 10e3
.param r_supply = 100e3
.param r_en     = 2e6
* B1 holds mid at half of vdd, so each node settles alone through r_node, C0 from IN.
B1 mid vss V = v(vdd, vss) / 2
R0 in  c0 {r_node}
R1 mid c1 {r_node}
R2 mid c2 {r_node}
R3 vdd vss {r_supply}
R4 vdd en_bias {r_en}
R5 vdd en_filt {r_en}
.ends
