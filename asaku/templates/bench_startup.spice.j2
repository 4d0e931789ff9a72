* bench_startup: fgamp from a supply ramp through reset and release, inputs at the reset level
* Rendered by asaku/block.py from {{ source }} for corner {{ corner }}; do not edit.
{% import "bench_parts.spice.j2" as parts -%}
{{ header }}
.include {{ netlist }}
Vdd vdd 0 pwl(0 0 {{ ramp }}n {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {{ ibias }}
Vrst rst 0 pwl(0 0 {{ ramp }}n {vdd} {{ release }}n {vdd} {{ release + fall }}n 0)
Vrstg rstg 0 pwl(0 0 {{ ramp }}n {vdd} {{ release }}n {vdd} {{ release + fall }}n 0)
Vinp inp 0 {{ vcm_reset }}
Vinn inn 0 {{ vcm_reset }}
Coutp outp 0 {{ cload }}
Coutn outn 0 {{ cload }}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.options gmin=1e-15 reltol=1e-5

.control
save all{% for group, parts_of in branches.items() %}{% for instance, model in parts_of %} @m.xdut.{{ instance | lower }}.m{{ model }}[id]{% endfor %}{% endfor %}
tran {{ step }}n {{ stop }}n uic

* pair current, supply current and the loop nodes at the end of reset and at the read
let ipair = i(vsp) * 1e6
let idd = -i(vdd) * 1e6
meas tran ipair_ua find ipair at={{ read }}n
meas tran ipair_reset_ua find ipair at={{ release }}n
meas tran idd_ua find idd at={{ read }}n
meas tran idd_reset_ua find idd at={{ release }}n
meas tran vbc_v find v(xdut.vbc) at={{ read }}n
meas tran vbc_reset_v find v(xdut.vbc) at={{ release }}n
meas tran fg1_reset_v find v(xdut.xquad.fg1) at={{ release }}n
let fg_reset_mv = (fg1_reset_v - vbc_reset_v) * 1e3
let ipair_dev_pct = abs(ipair_ua / {{ nominal_ua }} - 1) * 100
print ipair_dev_pct fg_reset_mv

* settling: last time the pair current leaves 1% of its value at the read
let band = abs(ipair / ipair_ua - 1) - {{ band }}
meas tran settle_s when band=0 cross=last
let settle_us = settle_s * 1e6
* the reset it needed: last time, before release, that the pair current leaves 1% of its reset value
let band_reset = abs(ipair / ipair_reset_ua - 1) - {{ band }}
meas tran reset_needed_s when band_reset=0 cross=last from=0 to={{ release - 1 }}n
let reset_needed_us = reset_needed_s * 1e6
print settle_us reset_needed_us

* supply branches at the read
{%- for group, parts_of in branches.items() %}
let branch = 0
{%- for instance, model in parts_of %}
let branch = branch + abs(@m.xdut.{{ instance | lower }}.m{{ model }}[id])
{%- endfor %}
meas tran branch_{{ group }} find branch at={{ read }}n
let {{ group }}_ua = branch_{{ group }} * 1e6
print {{ group }}_ua
{%- endfor %}

* operating point at the end of reset, the loop benches' starting guess
{%- for node in nodes %}
meas tran node_{{ node | replace(".", "_") }} find v({{ node }}) at={{ release }}n
{%- endfor %}
.endc
.end
