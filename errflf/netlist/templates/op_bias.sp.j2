{#
# -----------------------------------------------------------------------------
# op_bias.sp.j2  Template of the bias cell testbench
# -----------------------------------------------------------------------------
#}
{% import "bench.j2" as b %}
op_bias testbench of bias

* supplies
Vdd     vdd    0   {vdd}
Vss     vss    0   0
Ven     en     0   {vdd}

{{ b.trim(nominal) }}
Xdut    en trim0 trim1 trim2 trim3 trim4 nbias vdd vss bias

{{ b.solver() }}

.control
set num_threads=1

* enabled supply current and line
op
let idd_ua = -i(vdd) * 1e6
let nbias_v = v(nbias)
print idd_ua
print nbias_v

* disabled supply current
* Leakage is picoamperes at cold corners, so gmin and abstol go far below their defaults.
option gmin=1e-15 abstol=1e-15
alter ven dc = 0
op
let idd_off_ua = -i(vdd) * 1e6
print idd_off_ua
.endc
.end
