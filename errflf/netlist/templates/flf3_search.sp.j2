{#
# -----------------------------------------------------------------------------
# flf3_search.sp.j2  Template of the flf3 trim search alone
# -----------------------------------------------------------------------------
#}
{% import "flf3.j2" as f with context %}
trim search of flf3 at 27 C and IN = VCM{{ title_loads }}

{{ f.block(nominal, loads, "{vdd}", "{vdd}", filt_delay_r, filt_delay_c, filt_edge) }}

.control
set num_threads=1

{{ f.find(centre_hz, search_c, nominal, per_code) }}
.endc
.end
