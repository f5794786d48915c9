* -----------------------------------------------------------------------------
* standin_bias.spice  Resistors in place of the bias cell
* -----------------------------------------------------------------------------
.subckt bias en trim0 trim1 trim2 trim3 trim4 nbias vdd vss
.param r_supply = 1e6
.param r_en     = 2e6
.param r_line   = 200e3
R1 vdd vss {r_supply}
R2 vdd en {r_en}
R3 vdd nbias {r_line}
R4 nbias vss {r_line}
.ends
