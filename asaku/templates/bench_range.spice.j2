* bench_range: reset at one input level, then the input common mode moved to another and held
* Rendered by asaku/block.py from {{ source }} for corner {{ corner }}; do not edit.
{{ header }}
.include {{ netlist }}
Vdd vdd 0 pwl(0 0 {{ ramp }}n {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {{ ibias }}
Vrst rst 0 pwl(0 0 {{ ramp }}n {vdd} {{ release }}n {vdd} {{ release + fall }}n 0)
Vrstg rstg 0 pwl(0 0 {{ ramp }}n {vdd} {{ release }}n {vdd} {{ release + fall }}n 0)
Vinp inp 0 pwl(0 {{ vcm_reset }} {{ move }}n {{ vcm_reset }} {{ move + edge }}n {{ vcm_read }})
Vinn inn 0 pwl(0 {{ vcm_reset }} {{ move }}n {{ vcm_reset }} {{ move + edge }}n {{ vcm_read }})
Coutp outp 0 {{ cload }}
Coutn outn 0 {{ cload }}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.options gmin=1e-15 reltol=1e-5

.control
tran {{ step }}n {{ stop }}n uic
let ipair = i(vsp) * 1e6
meas tran ipair_reset_ua find ipair at={{ move }}n
meas tran vbc_reset_v find v(xdut.vbc) at={{ move }}n
meas tran ipair_ua find ipair at={{ read }}n
meas tran ipair_early_ua find ipair at={{ early }}n
meas tran vbc_v find v(xdut.vbc) at={{ read }}n
let ipair_dev_pct = abs(ipair_ua / {{ nominal_ua }} - 1) * 100
let settled_pct = abs(ipair_early_ua / ipair_ua - 1) * 100
print ipair_dev_pct settled_pct
.endc
.end
