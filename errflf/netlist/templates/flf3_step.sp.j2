{#
# -----------------------------------------------------------------------------
# flf3_step.sp.j2  Template of the flf3 input step testbench
# -----------------------------------------------------------------------------
#}
{% import "flf3.j2" as f with context %}
{% import "bench.j2" as b %}
step testbench of flf3 from the lowest input to the highest and back{{ title_loads }}

{{ f.block(nominal, loads, "dc {vdd} pulse({enable_low} {vdd} " ~ at ~ " " ~ rise ~ " " ~ rise ~ " 1 2)",
           "dc {vdd} pulse({enable_low} {vdd} " ~ filt_at ~ " " ~ rise ~ " " ~ rise ~ " 1 2)",
           filt_delay_r, filt_delay_c, filt_edge,
           "dc {base} ac 1 pwl(0 {base} " ~ up ~ " {base} " ~ up_end ~ " {base + jump} " ~ down ~ " {base + jump} "
           ~ down_end ~ " {base})") }}

* IN holds VCM while the search runs, and steps once it is done.
.param base = {vdd/2}
.param jump = 0

* Both enables stay high while the search runs, and rise at their times once it is done.
.param enable_low = {vdd}

.control
set num_threads=1

* every cap node and HP from 0 V, both enables low until their times, EN_FILT without its
* delay, and IN from {{ low }} V to {{ high }} V and back
{{ f.search(centre_hz, search_c, nominal, per_code,
            [("hold", 0), ("enable_low", 0), ("filt_delay_r", delay_cut), ("base", low), ("jump", jump)],
            code) }}

* Run the transient at reltol 1e-4, as the start-up testbench does.
option reltol={{ reltol }} vntol={{ vntol }} method=trap
setplot const
let recover = vector(2) * 0
tran {{ print_step }} {{ stop }} 0 {{ max_step }} uic

* each step from its edge until LP stays within {{ "%g" | format(band * 100) }} % of IN, no
* earlier than the edge
let window = (time ge {{ up }}) * (time lt {{ down }})
{{ b.leaving("abs(v(lp) - " ~ high ~ ") * window", band ~ " * " ~ high, "recover[0]", up) }}
let recover[0] = recover[0] * (recover[0] gt 0)
let window = time ge {{ down }}
{{ b.leaving("abs(v(lp) - " ~ low ~ ") * window", band ~ " * " ~ low, "recover[1]", down) }}
let recover[1] = recover[1] * (recover[1] gt 0)
let t_recover_us_up = recover[0]
print t_recover_us_up
let t_recover_us_down = recover[1]
print t_recover_us_down

{{ f.worst("t_recover_us", "recover", *bounds.t_recover, over="the two steps") }}
.endc
.end
