* startup: fgamp from a supply ramp through reset and release, inputs at the reset level
* The supply ramps from 0 V in t_ramp with rst and rstg high, both fall t_reset after the ramp, and the read
* is 3 us after release. Every node starts at 0 V (uic) but the inputs (.ic), so both gates start discharged.
.include ../build/spice/fgamp_point.spice
.param cload=100f vcm_reset=0.625 t_ramp=100n t_reset=2u
.csparam nominal_ua={ipair_nominal_ua}
.csparam t_ramp={t_ramp}
.csparam t_release={t_ramp+t_reset}
.csparam t_read={t_ramp+t_reset+3u}
.csparam t_stop={t_ramp+t_reset+3.01u}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {ibias_ua*1e-6}
Vrst rst 0 pwl(0 0 {t_ramp} {vdd} {t_ramp+t_reset} {vdd} {t_ramp+t_reset+10n} 0)
Vrstg rstg 0 pwl(0 0 {t_ramp} {vdd} {t_ramp+t_reset} {vdd} {t_ramp+t_reset+10n} 0)
Vinp inp 0 {vcm_reset}
Vinn inn 0 {vcm_reset}
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.ic v(inp)={vcm_reset} v(inn)={vcm_reset}
.options gmin=1e-15 reltol=1e-5

.control
* The run goes on past the read, so that rounding cannot put the read outside it.
tran 2n $&t_stop uic

* pair current, supply current and VBC at the end of reset and at the read
let ipair = i(vsp) * 1e6
let idd = -i(vdd) * 1e6
meas tran ipair_ua find ipair at=$&t_read
meas tran ipair_reset_ua find ipair at=$&t_release
meas tran idd_ua find idd at=$&t_read
meas tran idd_reset_ua find idd at=$&t_release
meas tran vbc_v find v(xdut.vbc) at=$&t_read
meas tran vbc_reset_v find v(xdut.vbc) at=$&t_release
meas tran x_v find v(xdut.x) at=$&t_read
meas tran vref_v find v(xdut.vref) at=$&t_read
let vx_offset_mv = (x_v - vref_v) * 1e3
let ipair_dev_pct = abs(ipair_ua / nominal_ua - 1) * 100
print ipair_dev_pct vx_offset_mv

* settling: the last time the pair current leaves 1% of its value at the read
let band = abs(ipair / ipair_ua - 1) - 0.01
meas tran settle_s when band=0 cross=last
let settle_us = settle_s * 1e6
* the reset it needed, from the end of the supply ramp: the last time before release that the pair current
* leaves 1% of its reset value, near the release when it never settles (a lock-up), 0 when it settled
* before the supply did
let band_reset = abs(ipair / ipair_reset_ua - 1) - 0.01
meas tran reset_needed_s when band_reset=0 cross=last from=0 to=$&t_release
let reset_needed_us = (reset_needed_s - t_ramp) * 1e6
let reset_needed_us = (reset_needed_us + abs(reset_needed_us)) / 2
print settle_us reset_needed_us

* both gates against VBC at the release, and the larger of the two offsets
* ngspice has no max of two vectors, so it is taken as (a + b + |a - b|) / 2.
let fg1_mv = (v(xdut.xquad.fg1) - v(xdut.vbc)) * 1e3
let fg2_mv = (v(xdut.xquad.fg2) - v(xdut.vbc)) * 1e3
meas tran fg1_reset_mv find fg1_mv at=$&t_release
meas tran fg2_reset_mv find fg2_mv at=$&t_release
let fg_reset_mv = (abs(fg1_reset_mv) + abs(fg2_reset_mv) + abs(abs(fg1_reset_mv) - abs(fg2_reset_mv))) / 2
* gate settling from the end of the ramp: the last time before release that either gate leaves 1 mV of VBC
* A gate still outside the band at release has not settled, so the release stands in for its time.
let fg_band = (abs(fg1_mv) + abs(fg2_mv) + abs(abs(fg1_mv) - abs(fg2_mv))) / 2 - 1
if fg_reset_mv gt 1
  let fg_settle_s = t_release
else
  meas tran fg_settle_s when fg_band=0 cross=last from=0 to=$&t_release
end
let fg_settle_us = (fg_settle_s - t_ramp) * 1e6
let fg_settle_us = (fg_settle_us + abs(fg_settle_us)) / 2
print fg_reset_mv fg_settle_us
.endc
.end
