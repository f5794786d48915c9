{#
# -----------------------------------------------------------------------------
# bench.j2  Macros shared by the cell testbenches
# -----------------------------------------------------------------------------
#}
{% macro trim(nominal) %}
* trim code, the typical corner's unless the corner sets it
* Each bit of the code as a 0 or VDD level, so alterparam code reaches all five.
.param code = {{ nominal }}
{% for b in range(5) %}
{{ "%-7s %-6s %-3s %s" | format("Vtrim" ~ b, "trim" ~ b, "0", "{vdd * (floor(code / " ~ 2 ** b ~ ") - 2 * floor(code / " ~ 2 ** (b + 1) ~ "))}") }}
{% endfor %}
{%- endmacro %}

{% macro code_bits(vector, indent="") %}
{% for b in range(5) %}
{{ indent }}let bit_level = vsup * (floor({{ vector }} / {{ 2 ** b }}) - 2 * floor({{ vector }} / {{ 2 ** (b + 1) }}))
{{ indent }}alter vtrim{{ b }} dc = $&bit_level{{ "\n" if not loop.last }}
{%- endfor %}
{%- endmacro %}

{#- The time after edge at which a deviation last exceeds its bound, found between the
    last point outside the bound and the next on a straight line, so that the figure
    resolves more finely than the transient's step. An empty result is the run's start. #}
{% macro leaving(deviation, bound, result, edge, indent="") %}
{{ indent }}let deviation = {{ deviation }}
{{ indent }}let bound = {{ bound }}
{{ indent }}let miss = deviation gt bound
{{ indent }}let index = vector(length(time))
{{ indent }}let k = vecmax(index * miss)
{{ indent }}let leave = time[k]
{{ indent }}if miss[k] gt 0 and k lt (length(time) - 1)
{{ indent }}  let outside = deviation[k] - bound
{{ indent }}  let inside = deviation[k + 1] - bound
{{ indent }}  let leave = time[k] + (time[k + 1] - time[k]) * outside / (outside - inside)
{{ indent }}end
{{ indent }}let {{ result }} = (leave - {{ edge }}) * 1e6
{%- endmacro %}

{% macro solver() %}
* Start each operating point at gmin stepping, since a plain first iteration can settle
* the Rs ladders in a false state with their nodes above the supply.
.option noopiter
{%- endmacro %}

{% macro bias(supply="vddb", en="en_bias") %}
* bias cell on a supply of its own, so that idd counts the cell under test alone
{{ "%-7s %-6s %-3s %s" | format("Vddb", supply, "0", "{vdd}") }}
Xbias   {{ en }} trim0 trim1 trim2 trim3 trim4 nbias {{ supply }} vss bias
{%- endmacro %}

{% macro five(line, en, tag, common="vcm", fixed="vcm") %}
{% set se = fixed ~ " " ~ common ~ " " ~ fixed ~ " " ~ line ~ " " ~ en ~ " trim0 trim1 trim2 trim3 trim4 vdd vss ota_se" %}
{% set do = fixed ~ " " ~ common ~ " " ~ fixed ~ " " ~ fixed ~ " " ~ line ~ " " ~ en ~ " vdd vss ota_do" %}
* the block's five OTAs fed from {{ line }}, inputs and outputs at {{ fixed }}
Xse0{{ tag }}  {{ se }}
Xse1{{ tag }}  {{ se }}
Xdo0{{ tag }}  {{ do }}
Xdo1{{ tag }}  {{ do }}
Xdo2{{ tag }}  {{ do }}
{%- endmacro %}
