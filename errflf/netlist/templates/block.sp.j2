{#
# -----------------------------------------------------------------------------
# block.sp.j2  Template of the block supply-current testbench
# -----------------------------------------------------------------------------
#}
{% import "bench.j2" as b %}
block testbench of bias, vcm and the five OTAs

* supplies
Vdd     vdd    0   {vdd}
Vss     vss    0   0
Ven     en     0   {vdd}
Vfix    fix    0   {vdd/2}

{{ b.trim(nominal) }}
Xbias   en trim0 trim1 trim2 trim3 trim4 nbias vdd vss bias
Xvcm    en vcm vdd vss vcm

{{ b.five("nbias", "en", "", "vcm", "fix") }}

{{ b.solver() }}

.control
set num_threads=1

* enabled and disabled supply current
op
let idd_block_ua = -i(vdd) * 1e6
print idd_block_ua
option gmin=1e-15 abstol=1e-15
alter ven dc = 0
op
let idd_block_off_ua = -i(vdd) * 1e6
print idd_block_off_ua
.endc
.end
