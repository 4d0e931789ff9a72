* bench_loopsweep: the gate of a bench copy of the reset switch swept down from the supply, for the weak-on reset level
* Rendered by asaku/block.py from {{ source }} for corner {{ corner }}; do not edit.
{% import "bench_loop_parts.spice.j2" as loop -%}
{{ header }}
{{ loop.circuit(netlist, ibias, vcm_reset, cload, "vdd", "0", nodes, nodeset) }}

* bench copy of S1: gate on its own sweep, channel at VBC, no current. The block stays in reset,
* because with rst itself swept the floating gates leave ngspice to gmin stepping, and at tt the
* sweep walked onto a nonphysical branch with x at 5.5 V.
Vsweep sweep 0 {{ top }}
Esw sw 0 vbc 0 1
Xsw sw sweep sw vss {{ switch_copy.model }} W={{ switch_copy.w }} L={{ switch_copy.l }} {{ junction(switch_copy) }}

.control
set wr_singlescale
set wr_vecnames
save all {{ copy }}[gds]
dc vsweep {{ top }} {{ low }} -{{ sweep_step }}
let rsw_ohm = 1 / {{ copy }}[gds]
* the copy's channel carries nothing, so the current into it is the leakage of its two junctions
let leak_a = abs(i(esw)) / 2
wrdata sweep.txt rsw_ohm leak_a{% for node in nodes %} v({{ node }}){% endfor %}
.endc
.end
