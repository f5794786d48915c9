{#
# -----------------------------------------------------------------------------
# flf3_thd.sp.j2  Template of the flf3 distortion testbench
# -----------------------------------------------------------------------------
#}
{% import "flf3.j2" as f with context %}
thd testbench of flf3 with a sine around three inputs

{{ f.block(nominal, loads, "{vdd}", "{vdd}", filt_delay_r, filt_delay_c, filt_edge,
           "dc {level} ac 1 sin({level} {tone} " ~ frequency ~ ")") }}
.param level = {vdd/2}
.csparam frequency = {{ frequency }}

* The tone stays off while the search runs, since its operating-point transients would
* otherwise end wherever the sine stands and find the code off VCM.
.param tone = 0

.control
set num_threads=1

{{ f.search(centre_hz, search_c, nominal, per_code, [("tone", amplitude)], code) }}

* each input with the found code, from the precharge as the start-up testbench runs it
* Each transient runs at reltol 1e-4, which the reset before it would restore to the
* default, since at the default one 5.6 ns step at the EN_FILT edge threw the block into a
* latched state with LP at 0 V.
* The record starts after the settling time and holds whole periods, on which each
* harmonic's amplitude is the mean of LP times its cosine and sine (a rectangular
* window). A record that is no whole number of periods prints no figure, and nor does
* one whose mean lies off IN or whose fundamental lies off the tone's amplitude, since
* the block is then in a wrong state.
setplot const
let distortion = vector({{ inputs | length }}) * 0
let i = 0
foreach level {{ inputs | join(" ") }}
  alterparam level = $level
  reset
  option reltol={{ reltol }}
  tran {{ step }} {{ stop }} {{ start }} {{ step }} uic
  linearize v(lp)
  let periods = (time[length(time) - 1] - time[0]) * frequency
  if abs(periods - floor(periods + 0.5)) > 1e-3
    echo "flf3 testbench: the thd record holds $&periods periods"
    quit 1
  end
  let record = v(lp)[0, length(time) - 2]
  let phase = 2 * pi * frequency * (time[0, length(time) - 2] - time[0])
  let power = vector(6) * 0
  let k = 1
  while k <= 5
    let power[k] = mean(record * cos(k * phase)) ^ 2 + mean(record * sin(k * phase)) ^ 2
    let k[0] = k + 1
  end
  let lp_mean = mean(record)
  if abs(lp_mean - $level) gt {{ lp_band }}
    echo "flf3 testbench: LP's mean over the record lies $&lp_mean V at IN = $level V, more than {{ lp_band }} V off IN"
    quit 1
  end
  let fundamental = 2 * sqrt(power[1])
  if abs(fundamental / {{ amplitude }} - 1) gt {{ fundamental_band }}
    echo "flf3 testbench: LP's fundamental is $&fundamental V at IN = $level V, more than {{ fundamental_band }} of the tone's {{ amplitude }} V off"
    quit 1
  end
  let distortion[i] = 10 * log10((power[2] + power[3] + power[4] + power[5]) / power[1])
  let i[0] = i + 1
end
setplot const

* every input's figure
{% for level in inputs %}
{% set tag = ("%.1f" | format(level)).replace(".", "v") %}
let thd_db_{{ tag }} = distortion[{{ loop.index0 }}]
print thd_db_{{ tag }}
{% endfor %}

{{ f.worst("thd_db", "distortion", *bounds.thd) }}
.endc
.end
