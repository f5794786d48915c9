{#
# -----------------------------------------------------------------------------
# flf3_ac.sp.j2  Template of the flf3 ac testbench
# -----------------------------------------------------------------------------
#}
{% import "flf3.j2" as f with context %}
ac testbench of flf3 at three inputs with the trim search{{ title_loads }}

{{ f.block(nominal, loads, "{vdd}", "{vdd}", filt_delay_r, filt_delay_c, filt_edge) }}

.control
set num_threads=1

{{ f.search(centre_hz, search_c, nominal, per_code, [], code) }}

* each input with the found code
setplot const
let f3db = vector({{ inputs | length }}) * 0
let dc_gain = vector({{ inputs | length }}) * 0
let atten = vector({{ inputs | length }}) * 0
let hp_shape = vector({{ inputs | length }}) * 0
let bp_shape = vector({{ inputs | length }}) * 0
let i = 0
foreach level {{ inputs | join(" ") }}
  alter vin dc = $level
{{ f.sweep("the ac sweep at IN = $level V") | indent(2, true) }}
  meas ac gain_1k find vdb(lp) at=1k
  let level_lp = gain_1k - 3.0103
  meas ac lp_f3db when vdb(lp)=$&level_lp fall=1
  meas ac gain_3m find vdb(lp) at=3meg
  meas ac hp_top find vdb(hp) at=20meg
  let level_hp = hp_top - 3.0103
  meas ac hp_f3db when vdb(hp)=$&level_hp rise=1
  let bp_slope = deriv(vdb(bp))
  meas ac bp_peak when bp_slope=0 fall=1
  let f3db[i] = lp_f3db / 1e6
  let dc_gain[i] = gain_1k
  let atten[i] = gain_1k - gain_3m
  let hp_shape[i] = hp_f3db / lp_f3db
  let bp_shape[i] = bp_peak / lp_f3db
  let i[0] = i + 1
end
setplot const

* every input's figures
{% for level in inputs %}
{% set tag = ("%.1f" | format(level)).replace(".", "v") %}
let lp_f3db_mhz_{{ tag }} = f3db[{{ loop.index0 }}]
let lp_dc_gain_db_{{ tag }} = dc_gain[{{ loop.index0 }}]
print lp_f3db_mhz_{{ tag }}
print lp_dc_gain_db_{{ tag }}
{% endfor %}

{{ f.worst("lp_f3db_mhz", "f3db", *bounds.lp_f3db) }}

{{ f.worst("lp_f3db_high_mhz", "f3db", none, bounds.lp_f3db[1]) }}

{{ f.worst("lp_dc_gain_db", "dc_gain", *bounds.lp_dc_gain) }}

{{ f.worst("lp_atten_3mhz_db", "atten", *bounds.lp_atten_3mhz) }}

{{ f.worst("hp_over_lp_f3db", "hp_shape", *bounds.hp_shape) }}

{{ f.worst("bp_peak_over_lp_f3db", "bp_shape", *bounds.bp_shape) }}
.endc
.end
