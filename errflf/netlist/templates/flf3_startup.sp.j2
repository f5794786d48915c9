{#
# -----------------------------------------------------------------------------
# flf3_startup.sp.j2  Template of the flf3 start-up testbench
# -----------------------------------------------------------------------------
#}
{% import "flf3.j2" as f with context %}
{% import "bench.j2" as b %}
startup testbench of flf3 from 0 V at three inputs

{{ f.block(nominal, loads, "dc {vdd} pulse({enable_low} {vdd} " ~ at ~ " " ~ rise ~ " " ~ rise ~ " 1 2)",
           "dc {vdd} pulse({enable_low} {vdd} " ~ filt_at ~ " " ~ rise ~ " " ~ rise ~ " 1 2)",
           filt_delay_r, filt_delay_c, filt_edge, source=ideal_r) }}

* Both enables stay high while the search runs, and rise at their times once it is done.
.param enable_low = {vdd}
.csparam vcm_level = {vdd/2}

.control
set num_threads=1

* every cap node and HP from 0 V, both enables low until their times, and EN_FILT
* without its delay
{{ f.search(centre_hz, search_c, nominal, per_code, [("hold", 0), ("enable_low", 0), ("filt_delay_r", delay_cut)], code) }}

* Run each transient at reltol 1e-4, since at the default one a single step at the
* EN_FILT edge can throw the block into a latched state, and resolve a 1 mV band on the
* step from VCM with a tighter vntol. Integrate by the trapezoidal rule. On the stand-in
* Gear's method put the settling time one 10 ns step past its formula.
option reltol={{ reltol }} vntol={{ vntol }} method=trap

* each input
setplot const
let settle = vector({{ inputs | length }}) * 0
let step = vector({{ inputs | length }}) * 0
let i = 0
foreach level {{ inputs | join(" ") }}
  alter vin dc = $level
  tran {{ print_step }} {{ stop }} 0 {{ max_step }} uic
  meas tran lp_mean avg v(lp) from={{ mean_from }} to={{ stop }}
  if abs(lp_mean - $level) gt {{ lp_band }}
    echo "flf3 testbench: LP's mean over the run's last {{ mean_window }} lies $&lp_mean V at IN = $level V, more than {{ lp_band }} V off IN"
    quit 1
  end
  let final = v(lp)[length(v(lp)) - 1]
{{ b.leaving("abs(v(lp) - final)", band ~ " * abs(final)", "settle[i]", edge, "  ") }}
{{ b.leaving("abs(v(lp) - final)", band ~ " * abs(final - vcm_level)", "step[i]", edge, "  ") }}
  let i[0] = i + 1
end

* The highest input through the largest source resistance that the datasheet states. LP
* is held to IN itself, so that a block that stays away from IN reads the whole run.
alter rsource = {{ source_r }}
alter vin dc = {{ inputs | max }}
setplot const
let t_settle_source_us = 0
tran {{ print_step }} {{ stop }} 0 {{ max_step }} uic
{{ b.leaving("abs(v(lp) - " ~ (inputs | max) ~ ")", band ~ " * " ~ (inputs | max), "t_settle_source_us[0]", edge) }}
setplot const

* every input's figures
{% for level in inputs %}
{% set tag = ("%.1f" | format(level)).replace(".", "v") %}
let t_settle_us_{{ tag }} = settle[{{ loop.index0 }}]
print t_settle_us_{{ tag }}
{% if loop.index0 in step_inputs %}
let t_step_us_{{ tag }} = step[{{ loop.index0 }}]
print t_step_us_{{ tag }}
{% endif %}
{% endfor %}

{{ f.worst("t_settle_us", "settle", *bounds.t_enable) }}
print t_settle_source_us

* the step from VCM only where it is far above the band
let step_ends = vector({{ step_inputs | length }})
{% for index in step_inputs %}
let step_ends[{{ loop.index0 }}] = step[{{ index }}]
{% endfor %}
{{ f.worst("t_step_us", "step_ends", *bounds.t_enable) }}
.endc
.end
