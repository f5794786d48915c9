* -----------------------------------------------------------------------------
* standin_ota_do.spice  Resistors and a VCCS in place of ota_do
* -----------------------------------------------------------------------------
.subckt ota_do in vcm outp outn nbias en vdd vss
.param r_in     = 100e3
.param r_out    = 400e3
.param r_supply = 1e6
.param r_en     = 2e6
.param g_vccs   = 2.5e-6
R1 in outp {r_in}
R2 outp vss {r_out}
* G1 draws g_vccs * v(in, vcm) out of outn, a gm of -g_vccs into it.
G1 outn vss in vcm {g_vccs}
R6 outn vss {r_out / 2}
R3 vdd vss {r_supply}
R4 vdd en {r_en}
.ends
