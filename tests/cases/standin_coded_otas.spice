* -----------------------------------------------------------------------------
* standin_coded_otas.spice  Transconductors whose gm follows the bias line
* -----------------------------------------------------------------------------
* Each gm is g0 times the line voltage; ota_se's is k times that, times 1 + skew * code
* of its own trim pins, less dip at code 16 alone.
.subckt ota_do in vcm outp outn nbias en vdd vss
.param g0 = 10e-6
.param k  = 0.25
B1 vss outp I = {g0} * v(nbias) * v(in, vcm)
B2 outn vss I = {k * g0} * v(nbias) * v(in, vcm)
.ends

.subckt ota_se in vcm out nbias en trim0 trim1 trim2 trim3 trim4 vdd vss
.param g0   = 10e-6
.param k    = 0.25
.param skew = 1e-3
.param dip  = 0
B1 code vss V = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4)) / 1.8
B2 vss out I = {k * g0} * v(nbias) * (1 + {skew} * v(code) - {dip} * u(v(code) - 15.5) * u(16.5 - v(code))) * v(in, vcm)
.ends
