{#
# -----------------------------------------------------------------------------
# flf3_noise.sp.j2  Template of the flf3 output-noise testbench
# -----------------------------------------------------------------------------
#}
{% import "flf3.j2" as f with context %}
noise testbench of flf3 from IN to LP at three inputs

{{ f.block(nominal, loads, "{vdd}", "{vdd}", filt_delay_r, filt_delay_c, filt_edge) }}

.control
set num_threads=1

{{ f.search(centre_hz, search_c, nominal, per_code, [], code) }}

* each input with the found code
* ngspice integrates the output noise over the analysis's own band into onoise_total,
* in volts rms, in the second plot that the noise analysis writes.
setplot const
let total = vector({{ inputs | length }}) * 0
let i = 0
foreach level {{ inputs | join(" ") }}
  alter vin dc = $level
{{ f.op_point("the noise operating point at IN = $level V") | indent(2, true) }}
  noise v(lp) vin dec {{ points }} {{ low }} {{ high }}
  let total[i] = onoise_total * 1e6
  let i[0] = i + 1
end
setplot const

* every input's figure
{% for level in inputs %}
{% set tag = ("%.1f" | format(level)).replace(".", "v") %}
let lp_noise_uvrms_{{ tag }} = total[{{ loop.index0 }}]
print lp_noise_uvrms_{{ tag }}
{% endfor %}

{{ f.worst("lp_noise_uvrms", "total", *bounds.out_noise) }}
.endc
.end
