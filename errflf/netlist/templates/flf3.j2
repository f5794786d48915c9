{#
# -----------------------------------------------------------------------------
# flf3.j2  Macros shared by the flf3 testbenches
# -----------------------------------------------------------------------------
#}

{% set optran_time = "100n 6u" %}
{% set optran_again = "50n 8u" %}

{% macro block(nominal, loads, en_bias, en_filt, delay_r, delay_c, edge, vin="dc {vdd/2} ac 1") %}
* supplies, input and enables
Vdd          vdd         0           {vdd}
Vss          vss         0           0
Vin          in          0           {{ vin }}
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

* the largest external load of each tap
{% for tap, farads in loads %}
{{ "%-8s %-8s %-3s %s" | format("Cload_" ~ tap, tap, "0", farads) }}
{% endfor %}

* Find each operating point by a transient from the cap nodes and HP at VCM and EN_FILT
* low (the .ic lines), set by optran. Where the transient leaves LP's gain at 1 kHz 3 dB
* or more off 0 dB, or LP off IN or HP off VCM, a second one at half the step runs, since
* at one mismatch sample the first alone latched at one code. Where that fails too,
* ngspice's own sequence runs, a plain iteration and then gmin and source stepping,
* which can settle the filter latched with LP below ground and HP near VDD. optran's
* first three entries override noopiter, so the decks set none.
.csparam vsup = {vdd}
.param hold = {vdd/2}

* Integrate by Gear's method. With the trapezoidal rule the 100 ns steps of the
* operating-point transient left the filter ringing after EN_FILT rose, where a 10 ns
* transient settles.
.option method=gear
.ic v(lp)={hold} v(bp)={hold} v(hp)={hold} v(xdut.v2)={hold} v(filt_delay)=0
{%- endmacro %}

{% macro op_point() %}
* operating point with LP at IN and HP at VCM
optran 0 0 0 {{ optran_time }} 0
op
let op_miss = (abs(v(lp) - v(in)) gt 0.05) + (abs(v(hp) - vsup / 2) gt 0.1)
if op_miss > 0
  optran 0 0 0 {{ optran_again }} 0
  op
  let op_miss = (abs(v(lp) - v(in)) gt 0.05) + (abs(v(hp) - vsup / 2) gt 0.1)
end
if op_miss > 0
  optran 1 1 1 {{ optran_time }} 0
  op
end
{%- endmacro %}

{% macro sweep() %}
optran 0 0 0 {{ optran_time }} 0
ac dec 100 1k 30meg
meas ac state_gain find vdb(lp) at=1k
if abs(state_gain) > 3
  optran 0 0 0 {{ optran_again }} 0
  ac dec 100 1k 30meg
  meas ac state_gain find vdb(lp) at=1k
end
if abs(state_gain) > 3
  optran 1 1 1 {{ optran_time }} 0
  ac dec 100 1k 30meg
end
{%- endmacro %}

{% macro code(vector) %}
{% for b in range(5) %}
  let bit_level = vsup * (floor({{ vector }} / {{ 2 ** b }}) - 2 * floor({{ vector }} / {{ 2 ** (b + 1) }}))
  alter vtrim{{ b }} dc = $&bit_level{{ "\n" if not loop.last }}
{%- endfor %}
{%- endmacro %}

{% macro search(f0_hz, search_c, held=()) %}
* trim search at {{ search_c }} C and IN = VCM
* A bisection over the 32 codes, then the nearer of its two end codes on a log scale;
* a tie goes to the lower code. The search sets the trim sources with alter, since each
* reset reloads the models. The vectors live in the const plot, which outlasts the plot
* of each analysis.
setplot const
let low = 0
let high = 31
let middle = 0
let f_middle = 0
option temp = {{ search_c }}
while high - low > 1
  let middle[0] = floor((low + high) / 2)
{{ code("middle") }}
{{ sweep() | indent(2, true) }}
  meas ac search_gain find vdb(lp) at=1k
  let search_level = search_gain - 3.0103
  meas ac search_f3db when vdb(lp)=$&search_level fall=1
  let f_middle[0] = search_f3db
  if f_middle < {{ f0_hz }}
    let low[0] = middle
  else
    let high[0] = middle
  end
end

* both end codes of the bisection
setplot const
let f_ends = vector(2) * 0
let ends = vector(2)
let ends[0] = low
let ends[1] = high
let e = 0
while e < 2
  let middle[0] = ends[e]
{{ code("middle") }}
{{ sweep() | indent(2, true) }}
  meas ac search_gain find vdb(lp) at=1k
  let search_level = search_gain - 3.0103
  meas ac search_f3db when vdb(lp)=$&search_level fall=1
  let f_ends[e] = search_f3db
  let e[0] = e + 1
end
setplot const
let trim_code = low
let search_f3db_mhz = f_ends[0] / 1e6
if abs(log10(f_ends[1] / {{ f0_hz }})) < abs(log10(f_ends[0] / {{ f0_hz }}))
  let trim_code[0] = high
  let search_f3db_mhz[0] = f_ends[1] / 1e6
end
let search_lsb_mhz = abs(f_ends[1] - f_ends[0]) / 1e6
print trim_code
print search_f3db_mhz
print search_lsb_mhz

* the found code at the run's temperature, which a reset restores
alterparam code = $&trim_code
{% for name, value in held %}
alterparam {{ name }} = {{ value }}
{% endfor %}
reset
{%- endmacro %}

{% macro worst(name, values, low, high) %}
* {{ name }}, the least margin to its bounds over the inputs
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
