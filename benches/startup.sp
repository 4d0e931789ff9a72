* startup: fgamp from a supply ramp through reset and release, inputs at the reset level
* The supply ramps in 100 ns with rst and rstg high; both fall at 2 us and the read is at 5 us.
.include ../build/spice/fgamp_point.spice
.param cload=100f vcm_reset=0.625
.csparam nominal_ua={ipair_nominal_ua}

Vdd vdd 0 pwl(0 0 100n {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {ibias_ua*1e-6}
Vrst rst 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0)
Vrstg rstg 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0)
Vinp inp 0 {vcm_reset}
Vinn inn 0 {vcm_reset}
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.options gmin=1e-15 reltol=1e-5

.control
tran 2n 5u uic

* pair current, supply current and VBC at the end of reset and at the read
let ipair = i(vsp) * 1e6
let idd = -i(vdd) * 1e6
meas tran ipair_ua find ipair at=5u
meas tran ipair_reset_ua find ipair at=2u
meas tran idd_ua find idd at=5u
meas tran idd_reset_ua find idd at=2u
meas tran vbc_v find v(xdut.vbc) at=5u
meas tran vbc_reset_v find v(xdut.vbc) at=2u
meas tran x_v find v(xdut.x) at=5u
meas tran vref_v find v(xdut.vref) at=5u
let vx_offset_mv = (x_v - vref_v) * 1e3
let ipair_dev_pct = abs(ipair_ua / nominal_ua - 1) * 100
print ipair_dev_pct vx_offset_mv

* settling: the last time the pair current leaves 1% of its value at the read
let band = abs(ipair / ipair_ua - 1) - 0.01
meas tran settle_s when band=0 cross=last
let settle_us = settle_s * 1e6
* the reset it needed: the last time before release that the pair current leaves 1% of its reset value,
* 2 us when it never settles (a lock-up)
let band_reset = abs(ipair / ipair_reset_ua - 1) - 0.01
meas tran reset_needed_s when band_reset=0 cross=last from=0 to=2u
let reset_needed_us = reset_needed_s * 1e6
print settle_us reset_needed_us

* both gates against VBC at the release, and the larger of the two offsets
* ngspice has no max of two vectors, so it is taken as (a + b + |a - b|) / 2.
let fg1_mv = (v(xdut.xquad.fg1) - v(xdut.vbc)) * 1e3
let fg2_mv = (v(xdut.xquad.fg2) - v(xdut.vbc)) * 1e3
meas tran fg1_reset_mv find fg1_mv at=2u
meas tran fg2_reset_mv find fg2_mv at=2u
let fg_reset_mv = (abs(fg1_reset_mv) + abs(fg2_reset_mv) + abs(abs(fg1_reset_mv) - abs(fg2_reset_mv))) / 2
* gate settling: the last time before release that either gate leaves 1 mV of VBC
* A gate still outside the band at release has not settled, so the release stands in for its time.
let fg_band = (abs(fg1_mv) + abs(fg2_mv) + abs(abs(fg1_mv) - abs(fg2_mv))) / 2 - 1
if fg_reset_mv gt 1
  let fg_settle_s = 2u
else
  meas tran fg_settle_s when fg_band=0 cross=last from=0 to=2u
end
let fg_settle_us = fg_settle_s * 1e6
print fg_reset_mv fg_settle_us
.endc
.end
