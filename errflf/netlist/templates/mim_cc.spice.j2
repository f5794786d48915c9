* {{ cell }}: filter capacitors C0 : C1 : C2 = {{ units.c0 }} : {{ units.c1 }} : {{ units.c2 }} units of {{ model }}
* (w = l = {{ side }} um, about {{ "%.3f" | format(unit_pf) }} pF each at tt), every one with its bottom plate on vss.
* Top plate first (the kit's c0 terminal is the metal4 plate). The layout's dummy units
* (ring and centre) have both plates on vss; LVS drops them, so they are not listed.
.subckt {{ cell }} {{ ports | join(" ") }}
{% for net in nets %}
* {{ net | upper }} = {{ units[net] }} units, {{ "%.2f" | format(units[net] * unit_pf) }} pF
{% for k in range(units[net]) %}
X{{ net | upper }}_{{ k }} {{ net }} vss {{ model }} w={{ side }} l={{ side }}
{% endfor %}
{% endfor %}
.ends {{ cell }}
