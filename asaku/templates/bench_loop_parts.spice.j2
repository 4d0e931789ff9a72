{#- fgamp with the loop opened at VBC: Vinj in series from A's output (vbca) to nb, Iinj into nb,
    Vmb from nb to the quad's vbc. All three are zero at DC, so the loop is closed there. -#}
{% macro circuit(netlist, ibias, vcm_reset, cload, rst, rstg, nodes, nodeset) -%}
.include {{ netlist }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {{ ibias }}
Vrst rst 0 {{ "{%s}" % rst }}
Vrstg rstg 0 {{ "{%s}" % rstg }}
Vinp inp 0 {{ vcm_reset }}
Vinn inn 0 {{ vcm_reset }}
Coutp outp 0 {{ cload }}
Coutn outn 0 {{ cload }}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg vbca vbc fgamp
Vinj nb vbca dc 0 ac 0
Vmb nb vbc 0
Iinj 0 nb dc 0 ac 0
.options gmin=1e-15 reltol=1e-5
.nodeset{% for node in nodes %} v({{ node }})={{ nodeset[node] }}{% endfor %}
{%- endmacro %}
