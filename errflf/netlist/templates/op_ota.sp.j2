{#
# -----------------------------------------------------------------------------
# op_ota.sp.j2  Template of the OTA operating-point testbenches
# -----------------------------------------------------------------------------
#}
{% import "bench.j2" as b %}
{{ bench }} testbench of {{ cell }}

* supplies and inputs
Vdd     vdd    0   {vdd}
Vss     vss    0   0
Ven     en     0   {vdd}
Vcm     vcm    0   {vdd/2}
Vin     inx    0   {vdd/2} ac 0
Voff    in     inx 0

{{ b.trim(nominal) }}
{{ b.bias(en="en") }}

* outputs held at VCM
* The AC current into a 0 V source on an output is the current the cell drives into it.
{% for o in outputs %}
{{ "%-7s %-6s %-3s {vdd/2} ac 0" | format("V" ~ o, o, "0") }}
{% endfor %}

Xdut    in vcm {{ outputs | join(" ") }} nbias en {{ "trim0 trim1 trim2 trim3 trim4 " if not dual }}vdd vss {{ cell }}

{{ b.solver() }}

.control
set num_threads=1

* enabled supply current
op
let idd_ua = -i(vdd) * 1e6
print idd_ua

* transconductance
alter vin acmag = 1
ac lin 1 1k 1k
{% for o in outputs %}
let gm{{ sfx[o] }}_us = real(i(v{{ o }})) * 1e6
print gm{{ sfx[o] }}_us
* A vector dies with its plot, so the value is kept in a variable for later analyses.
set gm{{ sfx[o] }} = "$&gm{{ sfx[o] }}_us"
{% endfor %}

{% set o = outputs[0] %}
* gm at IN = VCM +/- 100 mV
alter voff dc = 0.1
ac lin 1 1k 1k
let gm{{ sfx[o] }}_up_rel = real(i(v{{ o }})) * 1e6 / $gm{{ sfx[o] }}
print gm{{ sfx[o] }}_up_rel
alter voff dc = -0.1
ac lin 1 1k 1k
let gm{{ sfx[o] }}_down_rel = real(i(v{{ o }})) * 1e6 / $gm{{ sfx[o] }}
print gm{{ sfx[o] }}_down_rel
alter voff dc = 0
alter vin acmag = 0
{% for o in outputs %}

* output conductance of {{ o }}
alter v{{ o }} acmag = 1
ac lin 1 1k 1k
let gout{{ sfx[o] }}_ns = -real(i(v{{ o }})) * 1e9
let gm{{ sfx[o] }}_over_gout = abs($gm{{ sfx[o] }}) * 1e3 / gout{{ sfx[o] }}_ns
print gout{{ sfx[o] }}_ns
print gm{{ sfx[o] }}_over_gout
alter v{{ o }} acmag = 0
{% endfor %}
{% if dual %}

* second output over k times the first
let gm_second_rel = abs($gmn) / ({{ k }} * abs($gmp))
print gm_second_rel
{% endif %}

* disabled supply current, bias cell off too
* Leakage is picoamperes at cold corners, so gmin and abstol go far below their defaults.
option gmin=1e-15 abstol=1e-15
alter ven dc = 0
op
let idd_off_ua = -i(vdd) * 1e6
print idd_off_ua
.endc
.end
