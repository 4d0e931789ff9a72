* bench_pair: pair current against the replica current at one gate voltage
* Rendered by asaku/testbench.py from {{ source }} for corner {{ corner }}; do not edit.
{% import "bench_parts.spice.j2" as parts -%}
{{ header }}
Vdd vdd 0 {vdd}
{{ parts.vref(devices.M3d, iref) }}

* replica, drains held at VREF
Vfg fg 0 0.5
{{- parts.fingers(devices.M1r, "x", "fg", "0", "0") }}
{{- parts.fingers(devices.M2r, "x", "fg", "0", "0") }}
Ex xf 0 vref 0 1
Vx xf x 0

* pair at the same gate, drains held at the output common mode
{{- parts.fingers(devices.M1, "drain", "fg", "vsp", "0") }}
{{- parts.fingers(devices.M2, "drain", "fg", "vsp", "0") }}
Vdrain drain 0 {{ vout_cm }}
Vsp vsp 0 0

.control
let target = {{ ib }}

* gate search on the replica
dc vfg 0 {{ vdd }} 1m
let irep_sweep = i(vx)
if vecmax(irep_sweep) lt target
  echo error: no gate voltage up to {{ vdd }} V gives the target replica current of {{ ib }} A
else
  meas dc vfg_search when irep_sweep=$&target rise=1
  alter @vfg[dc] = vfg_search
  op
  let ipair_ua = i(vsp) * 1e6
  let irep_ua = i(vx) * 1e6
  let vds_pair_v = v(drain)
  let vds_rep_v = v(x)
  let vfg_v = v(fg)
  {{ parts.total("gds1_us", devices.M1, "gds", "1e6") | indent(2) }}
  {{ parts.total("id1_ua", devices.M1, "id", "1e6") | indent(2) }}
  print ipair_ua irep_ua vds_pair_v vds_rep_v vfg_v gds1_us id1_ua
end
.endc
.end
