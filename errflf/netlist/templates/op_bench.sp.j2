* {{ bench }}: operating point, transconductance and output conductance of {{ cell }}
* The bias current ({{ ibias | si }}A, errflf.sizing.ota) comes from its own supply vb, so
* idd counts only the cell's own VDD current. Outputs are held at VCM by 0 V AC sources:
* the AC current into such a source is the current the cell drives into that output.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vb vb 0 {vdd}
Ib vb ibias {{ ibias | si }}
Ven en 0 {vdd}
Vcm vcm 0 {vdd/2}
Vin inx 0 {vdd/2} ac 0
Voff in inx 0
{% for o in outputs %}
V{{ o }} {{ o }} 0 {vdd/2} ac 0
{% endfor %}
Xdut in vcm {{ outputs | join(" ") }} ibias en vdd vss {{ cell }}
.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
* gm: 1 V AC on IN, the outputs at AC ground
alter vin acmag = 1
ac lin 1 1k 1k
{% for o in outputs %}
let gm{{ sfx[o] }}_us = real(i(v{{ o }})) * 1e6
print gm{{ sfx[o] }}_us
* keep the value past this analysis's plot
set gm{{ sfx[o] }} = "$&gm{{ sfx[o] }}_us"
{% endfor %}
{% set o = outputs[0] %}
* gm into {{ o }} with IN 100 mV above and below VCM, as OTA_in and OTA_0 of flf3 hold it
* at DC when IN = 1.0 or 0.8 V (second review of the plan, case 1); relative to gm at VCM
alter voff dc = 0.1
ac lin 1 1k 1k
let gm{{ sfx[o] }}_up_rel = real(i(v{{ o }})) * 1e6 / $gm{{ sfx[o] }}
print gm{{ sfx[o] }}_up_rel
alter voff dc = -0.1
ac lin 1 1k 1k
let gm{{ sfx[o] }}_down_rel = real(i(v{{ o }})) * 1e6 / $gm{{ sfx[o] }}
print gm{{ sfx[o] }}_down_rel
alter voff dc = 0
alter vin acmag = 0
{% for o in outputs %}
* output conductance of {{ o }}: 1 V AC on it, everything else at AC ground
alter v{{ o }} acmag = 1
ac lin 1 1k 1k
let gout{{ sfx[o] }}_ns = -real(i(v{{ o }})) * 1e9
let gm{{ sfx[o] }}_over_gout = abs($gm{{ sfx[o] }}) * 1e3 / gout{{ sfx[o] }}_ns
print gout{{ sfx[o] }}_ns
print gm{{ sfx[o] }}_over_gout
alter v{{ o }} acmag = 0
{% endfor %}
{% if outputs | length == 2 %}
* the two outputs' transconductances, equal and opposite by design
let gm_mismatch_pct = 100 * abs(abs($gmp) - abs($gmn)) / ((abs($gmp) + abs($gmn)) / 2)
print gm_mismatch_pct
{% endif %}
* disabled: EN low; pA leakage needs gmin and abstol far below their defaults (DR-6)
option gmin=1e-15 abstol=1e-15
alter ven dc = 0
op
let idd_off_ua = -i(vdd) * 1e6
print idd_off_ua
.endc
.end
