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
* Take this operating point from a transient from 0 V, integrated by Gear's method, since
* gmin stepping settled at ff, 85 C on a false point with C1 above the supply and a
* negative supply current, and the trapezoidal rule rings in the transient.
option method=gear
optran 0 0 0 {{ op_step }} {{ op_stop }} 0
op
let idd_ua = -i(vdd) * 1e6
let level_rel = v(c1) / v(vdd)
let input_rel = v(c0) / v(in)
set level = "$&v(c1)"
set input = "$&v(in)"
print idd_ua
print level_rel
print input_rel

* every cap node from 0 V, the last of them into its band
tran {{ step }} {{ stop }} uic
{{ b.leaving("abs(v(c0) - $input)", band ~ " * $input", "time_c0", 0) }}
{{ b.leaving("abs(v(c1) - $level)", band ~ " * $level", "time_c1", 0) }}
{{ b.leaving("abs(v(c2) - $level)", band ~ " * $level", "time_c2", 0) }}
let precharge_us = time_c0
if time_c1 gt precharge_us
  let precharge_us = time_c1
end
if time_c2 gt precharge_us
  let precharge_us = time_c2
end
print precharge_us

* window closed by EN_FILT, and everything off
* Leakage is picoamperes at cold corners, so gmin and abstol go far below their defaults.
* These points come from gmin stepping again, since a transient from 0 V leaves the
* isolated nodes where it started and not at their leakage balance.
option gmin=1e-15 abstol=1e-15
optran 0 1 1 {{ fallback }} 0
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
