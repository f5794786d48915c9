* -----------------------------------------------------------------------------
* standin_flf3.spice  First-order taps in place of flf3 with known figures
* -----------------------------------------------------------------------------
* LP is a conductance into c_lp, which the trim code and the DC input scale and EN_BIAS
* turns on, and 1e15 Ohm holds it while EN_BIAS is low. HP is a series C and a shunt R to
* VCM, BP a parallel LC behind r_bp. A step of bump_v on LP from bump_at to bump_at +
* 100 ns stands for a late excursion, and h2 and h3 add a second and third harmonic of a
* tone_v sine at tone_hz, each as that share of it. lp_offset moves LP off IN, and cut
* takes that share of the tone off LP in its own phase, as a block in a wrong state would.
.subckt flf3 vdd vss in lp bp hp en_bias en_filt trim4 trim3 trim2 trim1 trim0
.param g0        = 5e-6
.param c_lp      = 1e-12
.param per_code  = 0
.param slope     = 0
.param c_hp      = 1e-12
.param r_hp      = 159.155e3
.param r_bp      = 10e3
.param l_bp      = 1e-3
.param c_bp      = 25.330e-12
.param r_supply  = 1e6
.param bump_v    = 0
.param bump_at   = 4e-6
.param h2        = 0
.param h3        = 0
.param tone_v    = 0.05
.param tone_hz   = 100e3
.param lp_offset = 0
.param cut       = 0
.param phase     = {atan(6.283185307179586 * tone_hz * c_lp / g0)}

* LP through an inner node, so that the excursion adds to it
Bcode  code  vss  v = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4)) / 1.8
Rcode  code  vss  1e6
Bg     in    x    i = g0 * (1 + per_code * v(code)) * (1 + slope * (v(in) - 0.9)) * v(en_bias) / 1.8 * (v(in) - v(x))
Cx     x     vss  {c_lp}
Rx     x     vss  1e15
Vbump  bump  vss  pwl(0 0 {bump_at} 0 {bump_at + 1e-9} {bump_v} {bump_at + 1e-7} {bump_v} {bump_at + 1.01e-7} 0)
Blp    lp    vss  v = v(x) + v(bump) + lp_offset + tone_v * (h2 * sin(4 * pi * tone_hz * time)
+                  + h3 * sin(6 * pi * tone_hz * time) - cut * cos(phase) * sin(2 * pi * tone_hz * time - phase))

* HP and BP from a copy of IN, so that only LP's conductance loads IN's source
Bin    copy  vss  v = v(in)
Chp    copy  hp   {c_hp}
Rhp    hp    vcm  {r_hp}
Vcm    vcm   vss  0.9
Rbp    copy  bp   {r_bp}
Lbp    bp    vss  {l_bp}
Cbp    bp    vss  {c_bp}

* the inner node that the testbench sets, and the supply
Rv2    v2    vss  1e3
Rsup   vdd   vss  {r_supply}
.ends
