* -----------------------------------------------------------------------------
* standin_vcm.spice  Resistors in place of the VCM divider
* -----------------------------------------------------------------------------
.subckt vcm en vcm vdd vss
.param r_top = 600e3
.param r_bot = 400e3
.param r_en  = 2e6
R1 vdd vcm {r_top}
R2 vcm vss {r_bot}
R3 vdd en {r_en}
.ends
