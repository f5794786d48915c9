{#
# -----------------------------------------------------------------------------
# cell.spice.j2  Template of a cell subcircuit in titled device groups
# -----------------------------------------------------------------------------
#}
.subckt {{ cell }} {{ ports | join(" ") }}
{% for title, line in rows %}
{% if loop.first or title != rows[loop.index0 - 1][0] %}

* {{ title }}
{% endif %}
{{ line }}
{% endfor %}
.ends {{ cell }}
