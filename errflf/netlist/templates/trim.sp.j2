{#
# -----------------------------------------------------------------------------
# trim.sp.j2  Template of the trim and tracking testbench
# -----------------------------------------------------------------------------
#}
{% import "bench.j2" as b %}
trim testbench of bias, ota_se and ota_do

* supplies and inputs
Vdd     vdd    0   {vdd}
Vss     vss    0   0
Ven     en     0   {vdd}
Vcm     vcm    0   {vdd/2}
Vin     in     0   {vdd/2} ac 1

{{ b.trim(nominal) }}
{{ b.bias(en="en") }}

* outputs held at VCM
Vout    out    0   {vdd/2}
Voutp   outp   0   {vdd/2}
Voutn   outn   0   {vdd/2}

Xse     in vcm out nbias en trim0 trim1 trim2 trim3 trim4 vdd vss ota_se
Xdo     in vcm outp outn nbias en vdd vss ota_do

{{ b.solver() }}
.csparam vsup = {vdd}

.control
set num_threads=1

* gm of both cells at every code
* Set the trim sources with alter, since a reset for each code reloads the models. The
* vectors live in the const plot, which outlasts the plot of each analysis.
setplot const
let gm_se = vector({{ codes }}) * 0
let gm_do = vector({{ codes }}) * 0
let c = 0
while c < {{ codes }}
{{ b.code_bits("c", "  ") }}
  ac lin 1 1k 1k
  let gm_se[c] = real(i(vout))
  let gm_do[c] = real(i(voutp))
  setplot const
  let c[0] = c + 1
end
setplot const

* tracking at the end codes
let rho = gm_se / ({{ k }} * gm_do)
let rho_low = rho[0]
let rho_high = rho[{{ codes - 1 }}]
print rho_low
print rho_high

* range, largest step and order
let step_do = gm_do[1,{{ codes - 1 }}] / gm_do[0,{{ codes - 2 }}] - 1
let step_se = gm_se[1,{{ codes - 1 }}] / gm_se[0,{{ codes - 2 }}] - 1
let trim_range = gm_do[{{ codes - 1 }}] / gm_do[0]
let trim_step_pct = 100 * vecmax(abs(step_do))
let trim_monotonic = (vecmin(step_do) gt 0) * (vecmin(step_se) gt 0)
let gm_low_us = gm_do[0] * 1e6
print trim_range
print trim_step_pct
print trim_monotonic
print gm_low_us
.endc
.end
