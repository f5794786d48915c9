* {{ cell }}: symmetrical OTA, single-ended input (IN against VCM), {{ "two outputs, +gm into OUTP and -gm into OUTN" if dual else "one output, +gm into OUT" }}.
* Bias: {{ (sizes.ibias_a if dual else sizes.se_ibias_a) | si }}A into IBIAS; tail mirror 1 : {{ sizes.tail_ratio }} ({{ sizes.bias_fingers }} : {{ sizes.tail_fingers }} fingers){{ "" if dual else " on each side of the split tail" }}.
* EN high enables; EN low opens the tail and parks every mirror gate at its rail.
.subckt {{ cell }} {{ ports | join(" ") }}
{% set titles = {"rdeg": "degeneration between the two sources", "tail": "bias diode and tail mirror", "pair": "input pair: IN on M1, VCM on M2", "pmirror": "PMOS diode loads and mirrors", "nmirror": "NMOS mirrors of the sinking branches", "pswitch": "power-down: pull-ups to VDD and the EN inverter", "nswitch": "power-down: pull-downs to VSS"} %}
{% set ns = namespace(group="") %}
{% for d in devices %}
{% if d.group != ns.group %}
{% set ns.group = d.group %}
* {{ titles[d.group] }}
{% endif %}
{% if d.g %}
X{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} {{ d.b }} {{ d.unit.model }} w={{ d.unit.w }} l={{ d.unit.l }}
{% else %}
X{{ d.name }} {{ d.d }} {{ d.s }} {{ d.b }} {{ d.unit.model }} l={{ d.unit.l }}
{% endif %}
{% endfor %}
.ends {{ cell }}
