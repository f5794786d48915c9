{#
# -----------------------------------------------------------------------------
# op_vcm.sp.j2  Template of the VCM divider testbench
# -----------------------------------------------------------------------------
#}
{% import "bench.j2" as b %}
op_vcm testbench of vcm

* supplies
Vdd     vdd    0   {vdd}
Vss     vss    0   0
Ven     en     0   {vdd}

Xdut    en vcm vdd vss vcm

{{ b.solver() }}

.control
set num_threads=1

* enabled level and supply current
op
let vcm_rel = v(vcm) / v(vdd)
let idd_ua = -i(vdd) * 1e6
print vcm_rel
print idd_ua

* disabled supply current
* Leakage is picoamperes at cold corners, so gmin and abstol go far below their defaults.
option gmin=1e-15 abstol=1e-15
alter ven dc = 0
op
let idd_off_ua = -i(vdd) * 1e6
print idd_off_ua
.endc
.end
