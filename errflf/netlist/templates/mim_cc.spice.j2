{#
# -----------------------------------------------------------------------------
# mim_cc.spice.j2  Template of the mim_cc capacitor array
# -----------------------------------------------------------------------------
#}
* The kit's first MiM terminal is the metal4 top plate. The layout's dummy units have
* both plates on vss, and LVS drops them, so they are not listed.
.subckt {{ cell }} {{ ports | join(" ") }}
{% for net in nets %}

* {{ net }}: {{ units[net] }} units, {{ "%.2f" | format(units[net] * unit_pf) }} pF at tt
{% for k in range(units[net]) %}
X{{ net | upper }}_{{ k }} {{ net }} vss {{ model }} w={{ side }} l={{ side }}
{% endfor %}
{% endfor %}
.ends {{ cell }}
