{#
# -----------------------------------------------------------------------------
# ota.spice.j2  Template of the ota_se and ota_do subcircuits
# -----------------------------------------------------------------------------
#}
{% set titles = {
    "tail":    "bias diode and tail mirror",
    "pair":    "input pair",
    "rdeg":    "degeneration",
    "nmirror": "sinking mirrors",
    "nswitch": "power-down pull-downs",
    "pmirror": "loads and mirrors",
    "pswitch": "power-down pull-ups",
} %}
.subckt {{ cell }} {{ ports | join(" ") }}
{% for group, line in rows %}
{% if loop.first or group != rows[loop.index0 - 1][0] %}

* {{ titles[group] }}
{% endif %}
{{ line }}
{% endfor %}
.ends {{ cell }}
