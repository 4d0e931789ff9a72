* bench_loopsweep: rst swept down from the supply with rstg low, for the weak-on reset level
* Rendered by asaku/block.py from {{ source }} for corner {{ corner }}; do not edit.
{% import "bench_loop_parts.spice.j2" as loop -%}
{{ header }}
{{ loop.circuit(netlist, ibias, vcm_reset, cload, "vdd", "0", nodes, nodeset) }}

.control
set wr_singlescale
set wr_vecnames
save all {{ switch }}[gds]
dc vrst {{ top }} {{ low }} -{{ sweep_step }}
let rsw_ohm = 1 / {{ switch }}[gds]
wrdata sweep.txt rsw_ohm{% for node in nodes %} v({{ node }}){% endfor %}
.endc
.end
