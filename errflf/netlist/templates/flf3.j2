{#
# -----------------------------------------------------------------------------
# flf3.j2  Macros shared by the flf3 testbenches
# -----------------------------------------------------------------------------
#}
{% import "bench.j2" as b %}

{% macro block(nominal, loads, en_bias, en_filt, delay_r, delay_c, edge, vin="dc {vdd/2} ac 1", source=none) %}
* supplies, input and enables
Vdd          vdd         0           {vdd}
Vss          vss         0           0
{% if source is none %}
Vin          in          0           {{ vin }}
{% else %}
Vin          in_source   0           {{ vin }}
Rsource      in_source   in          {{ source }}
{% endif %}
Ven_bias     en_bias     0           {{ en_bias }}
Vfilt_source filt_source 0           {{ en_filt }}

* EN_FILT follows its source through a delay, so that each operating-point transient
* first runs the precharge with the OTAs on, as the sequencer does. The search and the
* supply bench keep the delay. The start-up bench shortens it for its own transient.
.param filt_delay_r = {{ delay_r }}
Rfilt_delay  filt_source filt_delay  {filt_delay_r}
Cfilt_delay  filt_delay  0           {{ delay_c }}
Bfilt        en_filt     0           v = {vdd}/2 * (1 + tanh((v(filt_delay) - {vdd}/2) / {{ edge }}))

* trim code, the typical corner's until the search sets it
* Each bit of the code as a 0 or VDD level, so alterparam code reaches every bit.
.param code = {{ nominal }}
{% for b in range(5) %}
{{ "%-8s %-8s %-3s %s" | format("Vtrim" ~ b, "trim" ~ b, "0", "{vdd * (floor(code / " ~ 2 ** b ~ ") - 2 * floor(code / " ~ 2 ** (b + 1) ~ "))}") }}
{% endfor %}

Xdut     vdd vss in lp bp hp en_bias en_filt trim4 trim3 trim2 trim1 trim0 flf3

{% if loads %}
* the largest external load of each loaded tap
{% for tap, farads in loads %}
{{ "%-8s %-8s %-3s %s" | format("Cload_" ~ tap, tap, "0", farads) }}
{% endfor %}
{% else %}
* every tap unloaded
{% endif %}

* Find each operating point by a transient from the cap nodes and HP at VCM and EN_FILT
* low (the .ic lines), set by optran. Where the transient leaves the block in a wrong
* state, a second one at half the step runs, since at one mismatch sample the first alone
* latched at one code. Where that fails too, ngspice's own sequence runs, a plain
* iteration and then gmin and source stepping, and a state still wrong ends the run.
* optran's first three entries override noopiter, so the decks set none.
.csparam vsup = {vdd}
.param hold = {vdd/2}

* Integrate by Gear's method. With the trapezoidal rule the 100 ns steps of the
* operating-point transient left the filter ringing. keepopinfo keeps the operating point
* of each ac analysis in a plot of its own, where its state is read.
.option method=gear keepopinfo
.ic v(lp)={hold} v(bp)={hold} v(hp)={hold} v(xdut.v2)={hold} v(filt_delay)=0
{%- endmacro %}

{% macro failed(what) %}
echo "flf3 testbench: the block stays in a wrong state in {{ what }} after every operating-point method, with LP more than {{ lp_band }} V off IN, HP more than {{ hp_band }} V off VCM or LP's gain at 1 kHz 3 dB or more off 0 dB"
quit 1
{%- endmacro %}

{% macro op_state() %}
let state_miss[0] = (abs(v(lp) - v(in)) gt {{ lp_band }}) + (abs(v(hp) - vsup / 2) gt {{ hp_band }})
{%- endmacro %}

{% macro ac_state() %}
meas ac state_gain find vdb(lp) at=1k
setplot previous
{{ op_state() }}
setplot next
let state_miss[0] = state_miss + (abs(state_gain) gt 3)
{%- endmacro %}

{% macro op_point(what) %}
* operating point with LP at IN and HP at VCM
optran 0 0 0 {{ optran_time }} 0
op
{{ op_state() }}
if state_miss > 0
  optran 0 0 0 {{ optran_again }} 0
  op
{{ op_state() | indent(2, true) }}
end
if state_miss > 0
  optran 1 1 1 {{ optran_time }} 0
  op
{{ op_state() | indent(2, true) }}
end
if state_miss > 0
{{ failed(what) | indent(2, true) }}
end
{%- endmacro %}

{% macro sweep(what) %}
optran 0 0 0 {{ optran_time }} 0
ac dec 100 1k 30meg
{{ ac_state() }}
if state_miss > 0
  optran 0 0 0 {{ optran_again }} 0
  ac dec 100 1k 30meg
{{ ac_state() | indent(2, true) }}
end
if state_miss > 0
  optran 1 1 1 {{ optran_time }} 0
  ac dec 100 1k 30meg
{{ ac_state() | indent(2, true) }}
end
if state_miss > 0
{{ failed(what) | indent(2, true) }}
end
{%- endmacro %}

{% macro hold(code, held) %}
alterparam code = {{ code }}
{% for name, value in held %}
alterparam {{ name }} = {{ value }}
{% endfor %}
reset
{%- endmacro %}

{% macro search(centre_hz, search_c, start, per_code, held=(), code=none) %}
{% if code is not none %}
* the code that this chip's trim search found at {{ search_c }} C and IN = VCM, held at
* the run's temperature, which a reset restores
setplot const
let state_miss = 0
{{ hold(code, held) }}
{%- else %}
{{ find(centre_hz, search_c, start, per_code) }}

* the found code at the run's temperature, which a reset restores
{{ hold("$&trim_code", held) }}
{%- endif %}
{%- endmacro %}

{% macro find(centre_hz, search_c, start, per_code) %}
* trim search at {{ search_c }} C and IN = VCM
* Each step simulates a code that no step has simulated before and that lies strictly
* between the highest code known to fall short of the centre and the lowest known to
* reach it. It takes the code where a line through 1/f meets the centre, since the trim
* resistor's segments make the cut-off's reciprocal nearly linear in the code: through
* the two codes around the centre once both are known, through the last two simulated
* codes before, and from the sizing's relative step of 1/f per code after the first. The
* search ends on two adjacent codes or at an end code and takes the nearer of the two on
* a log scale; a tie goes to the lower code. It sets the trim sources with alter, since
* each reset reloads the models. The vectors live in the const plot, which outlasts the
* plot of each analysis.
setplot const
let state_miss = 0
let f_code = vector(32) * 0
let low = -1
let high = 32
let probe = {{ start }}
let last = -1
let before = -1
let search_runs = 0
option temp = {{ search_c }}
while high - low > 1
{{ b.code_bits("probe", "  ") }}
{{ sweep("the trim search") | indent(2, true) }}
  meas ac search_gain find vdb(lp) at=1k
  let search_level = search_gain - 3.0103
  meas ac search_f3db when vdb(lp)=$&search_level fall=1
  let f_code[probe] = search_f3db
  setplot const
  let search_runs[0] = search_runs + 1
  let before[0] = last
  let last[0] = probe
  if f_code[probe] < {{ centre_hz }}
    let low[0] = probe
  else
    let high[0] = probe
  end
  if high - low > 1
    if low ge 0 and high le 31
      let one = low
      let two = high
    else
      let one = before
      let two = last
    end
    if one lt 0
      let aim = last + (1 - f_code[last] / {{ centre_hz }}) / {{ per_code }}
    else
      if f_code[two] eq f_code[one]
        let aim = (low + high) / 2
      else
        let aim = one + (1 / {{ centre_hz }} - 1 / f_code[one]) * (two - one) / (1 / f_code[two] - 1 / f_code[one])
      end
    end
    let probe[0] = floor(aim + 0.5)
    if probe lt (low + 1)
      let probe[0] = low + 1
    end
    if probe gt (high - 1)
      let probe[0] = high - 1
    end
    if probe lt 0
      let probe[0] = 0
    end
    if probe gt 31
      let probe[0] = 31
    end
  end
end
setplot const
if high gt 31
  let trim_code = 31
else
  if low lt 0
    let trim_code = 0
  else
    let trim_code = low
    if abs(log10(f_code[high] / {{ centre_hz }})) < abs(log10(f_code[low] / {{ centre_hz }}))
      let trim_code[0] = high
    end
  end
end
let search_f3db_mhz = f_code[trim_code] / 1e6
let search_codes = mean(f_code gt 0) * length(f_code)
print trim_code
print search_f3db_mhz
print search_runs
print search_codes

* the cut-off's step per code, between the two adjacent codes around the centre where the
* search ends there, or else between its last two simulated codes
if low ge 0 and high le 31
  let search_lsb_mhz = abs(f_code[high] - f_code[low]) / 1e6
  print search_lsb_mhz
else
  if search_runs > 1
    let search_lsb_mhz = abs(f_code[last] - f_code[before]) / abs(last - before) / 1e6
    print search_lsb_mhz
  end
end
{%- endmacro %}

{% macro worst(name, values, low, high, over="the inputs") %}
* {{ name }}, the least margin to its bounds over {{ over }}
let {{ name }} = {{ values }}[0]
let w = 1
while w < length({{ values }})
{% if low is not none and high is not none %}
  if abs({{ values }}[w] - {{ (low + high) / 2 }}) > abs({{ name }} - {{ (low + high) / 2 }})
{% elif low is not none %}
  if {{ values }}[w] < {{ name }}
{% else %}
  if {{ values }}[w] > {{ name }}
{% endif %}
    let {{ name }}[0] = {{ values }}[w]
  end
  let w[0] = w + 1
end
print {{ name }}
{%- endmacro %}
