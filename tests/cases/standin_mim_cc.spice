* -----------------------------------------------------------------------------
* standin_mim_cc.spice  Ideal capacitors in place of mim_cc
* -----------------------------------------------------------------------------
.subckt mim_cc c0 c1 c2 vss
C0 c0 vss 6p
C1 c1 vss 3p
C2 c2 vss 1.5p
.ends mim_cc
