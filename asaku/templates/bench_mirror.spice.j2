* bench_mirror: ibias mirror error, plain and with the diode VDS matched
* Rendered by asaku/testbench.py from {{ source }} for corner {{ corner }}; do not edit.
{% import "bench_parts.spice.j2" as parts -%}
{{ header }}
Vdd vdd 0 {vdd}

* diode fed by the ideal reference
Ibias vdd nd {{ ibias }}
{{- parts.fingers(mirror, "nd", "nd", "0", "0", "Mdiode") }}

* plain output into a pfet diode of the M3d size
{{- parts.fingers(mirror, "np", "nd", "0", "0", "Mplain") }}
{{- parts.fingers(devices.M3d, "np", "np", "vddp", "vddp", "Mload") }}
Vplain vdd vddp 0

* matched output, drain held at the diode voltage by an ideal follower
{{- parts.fingers(mirror, "nm", "nd", "0", "0", "Mmatched") }}
Ematch nmf 0 nd 0 1
Vmatched nmf nm 0

.control
op
{{ parts.total("idiode_ua", mirror, "id", "1e6", "Mdiode") }}
{{ parts.total("gds_plain_us", mirror, "gds", "1e6", "Mplain") }}
let ib_plain_ua = i(vplain) * 1e6
let ib_matched_ua = i(vmatched) * 1e6
let vds_diode_v = v(nd)
let vds_plain_v = v(np)
let vds_matched_v = v(nm)
let error_plain_pct = (ib_plain_ua / idiode_ua - 1) * 100
let error_matched_pct = (ib_matched_ua / idiode_ua - 1) * 100
print idiode_ua ib_plain_ua ib_matched_ua vds_diode_v vds_plain_v vds_matched_v
print error_plain_pct error_matched_pct gds_plain_us
.endc
.end
