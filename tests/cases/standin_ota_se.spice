* -----------------------------------------------------------------------------
* standin_ota_se.spice  Resistors in place of ota_se with known gm
* -----------------------------------------------------------------------------
.subckt ota_se in vcm out nbias en trim0 trim1 trim2 trim3 trim4 vdd vss
.param r_in     = 100e3
.param r_out    = 400e3
.param r_supply = 1e6
.param r_en     = 2e6
R1 in out {r_in}
R2 out vss {r_out}
R3 vdd vss {r_supply}
R4 vdd en {r_en}
.ends
