{#
# -----------------------------------------------------------------------------
# op_precharge.sp.j2  Template of the precharge testbench
# -----------------------------------------------------------------------------
#}
{% import "bench.j2" as b %}
op_precharge testbench of precharge

* supplies, window and the highest input, where C0's switch is weakest
Vdd     vdd     0   {vdd}
Vss     vss     0   0
Vbias   en_bias 0   {vdd}
Vfilt   en_filt 0   0
Vin     in      0   {{ input }}

* the cap nodes with the sized array and tap loads
{% for node, farads in loads %}
{{ "%-7s %-6s %-3s %s" | format("C" ~ node, node, "0", farads) }}
{% endfor %}

Xdut    en_bias en_filt in c0 c1 c2 vdd vss precharge

{{ b.solver() }}

.control
set num_threads=1

* window open, steady levels and current
op
let idd_ua = -i(vdd) * 1e6
let level_rel = v(c1) / v(vdd)
let input_rel = v(c0) / v(in)
set level = "$&v(c1)"
set input = "$&v(in)"
print idd_ua
print level_rel
print input_rel

* every cap node from 0 V
tran {{ step }} {{ stop }} uic
let miss = (abs(v(c0) / $input - 1) gt {{ band }}) + (abs(v(c1) / $level - 1) gt {{ band }}) + (abs(v(c2) / $level - 1) gt {{ band }})
let precharge_us = vecmax(time * (miss gt 0)) * 1e6
print precharge_us

* window closed by EN_FILT, and everything off
* Leakage is picoamperes at cold corners, so gmin and abstol go far below their defaults.
option gmin=1e-15 abstol=1e-15
alter vfilt dc = {vdd}
op
let idd_filt_ua = -i(vdd) * 1e6
print idd_filt_ua
alter vbias dc = 0
alter vfilt dc = 0
op
let idd_off_ua = -i(vdd) * 1e6
print idd_off_ua
.endc
.end
