{#
# -----------------------------------------------------------------------------
# startup.sp.j2  Template of the bias start-up testbench
# -----------------------------------------------------------------------------
#}
{% import "bench.j2" as b %}
startup testbench of bias with the block's five OTAs

* supplies
Vdd     vdd    0   {vdd}
Vss     vss    0   0
Vcm     vcm    0   {vdd/2}
Ven     en     0   dc 0 pwl(0 0 {{ at }} 0 {{ end }} {vdd})

{{ b.trim(nominal) }}
Xbias   en trim0 trim1 trim2 trim3 trim4 nbias vdd vss bias

{{ b.five("nbias", "en", "") }}

{{ b.solver() }}

.control
set num_threads=1

* line voltage enabled
op
let vsup = v(vdd)
alter ven dc = $&vsup
op
set line = "$&v(nbias)"
alter ven dc = 0
{% if slow %}

* a slow EN_BIAS, the line at the end
tran {{ step }} {{ stop }}
let last = length(time) - 1
let slow_line_rel = v(nbias)[last] / $line
print slow_line_rel
{% else %}

* start from every node at 0 V
tran {{ step }} {{ stop }} uic
{{ b.leaving("abs(v(nbias) - $line)", band ~ " * $line", "start_zero_us", mid) }}
print start_zero_us

* start from the disabled state
tran {{ step }} {{ stop }}
{{ b.leaving("abs(v(nbias) - $line)", band ~ " * $line", "start_off_us", mid) }}
print start_off_us
{% endif %}
.endc
.end
