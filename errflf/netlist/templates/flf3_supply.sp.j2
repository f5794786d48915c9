{#
# -----------------------------------------------------------------------------
# flf3_supply.sp.j2  Template of the flf3 supply-current testbench
# -----------------------------------------------------------------------------
#}
{% import "flf3.j2" as f with context %}
supply testbench of flf3 enabled, in precharge and disabled

{{ f.block(nominal, loads, "{vdd}", "{vdd}", filt_delay_r, filt_delay_c, filt_edge) }}

.control
set num_threads=1

{{ f.search(centre_hz, search_c, nominal, per_code, [], code) }}

* enabled, IN at mid-supply
{{ f.op_point("the enabled operating point") }}
let idd_on_ua = -i(vdd) * 1e6
print idd_on_ua

* precharge window, EN_BIAS high and EN_FILT low
* Take this operating point from the transient too. ngspice's own sequence put the cap
* nodes at -1.08 V here at ss_rhigh_chigh, 27 C, with the OTAs enabled. The precharge
* holds LP at IN, and HP follows no switch.
alter vfilt_source dc = 0
optran 0 0 0 {{ optran_time }} 0
op
if abs(v(lp) - v(in)) gt {{ lp_band }}
  echo "flf3 testbench: LP lies $&v(lp) V in the precharge window, more than {{ lp_band }} V off IN"
  quit 1
end
let idd_precharge_ua = -i(vdd) * 1e6
print idd_precharge_ua

* disabled
* The off current at cold corners is picoamps, so gmin and abstol drop to 1e-15 for it.
alter ven_bias dc = 0
option gmin=1e-15 abstol=1e-15
op
let idd_off_ua = -i(vdd) * 1e6
print idd_off_ua
.endc
.end
