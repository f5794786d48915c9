* -----------------------------------------------------------------------------
* standin_flf3_rc.spice  A resistor into a capacitor in place of flf3
* -----------------------------------------------------------------------------
* LP is r_lp from IN into c_lp, whose output noise integrates to kT/C over all
* frequencies. HP and BP are as in standin_flf3.spice.
.subckt flf3 vdd vss in lp bp hp en_bias en_filt trim4 trim3 trim2 trim1 trim0
.param r_lp      = 1.59155e6
.param c_lp      = 1e-12
.param c_hp      = 1e-12
.param r_hp      = 159.155e3
.param r_bp      = 10e3
.param l_bp      = 1e-3
.param c_bp      = 25.330e-12

Rlp    in    lp   {r_lp}
Clp    lp    vss  {c_lp}

Chp    in    hp   {c_hp}
Rhp    hp    vcm  {r_hp}
Vcm    vcm   vss  0.9
Rbp    in    bp   {r_bp}
Lbp    bp    vss  {l_bp}
Cbp    bp    vss  {c_bp}

Rv2    v2    vss  1e3
Rsup   vdd   vss  1e6
.ends
