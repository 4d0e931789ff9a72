* hold: fgamp reset with the inputs at vcm_reset, released, held for t_hold, then the input CM swept
* The supply ramps in 100 ns, rst and rstg fall at 2 us. After the hold the inputs drop to 0 V in
* 10 us and ramp to the supply at cmsweep's rate (0.55 V in t_cm). The pair_current window is 0.35 to
* 0.8 V on the way up; beyond it the ramp finds where A's range ends (the pair 5% off nominal).
.include ../build/spice/fgamp_point.spice
.param cload=100f vcm_reset=0.625 t_hold=20m t_cm=200u
.param t_end={2.01u+t_hold} t_ramp={t_cm*vdd/0.55}
.csparam nominal_ua={ipair_nominal_ua}
.csparam t_hold={t_hold}
.csparam t_end={t_end}
.csparam t_stop={t_end+20u+t_ramp}
.csparam t_max={t_hold/200}

Vdd vdd 0 pwl(0 0 100n {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {ibias_ua*1e-6}
Vrst rst 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0)
Vrstg rstg 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0)
Vinp inp 0 pwl(0 {vcm_reset} {t_end} {vcm_reset} {t_end+10u} 0 {t_end+20u} 0 {t_end+20u+t_ramp} {vdd})
Vinn inn 0 pwl(0 {vcm_reset} {t_end} {vcm_reset} {t_end+10u} 0 {t_end+20u} 0 {t_end+20u+t_ramp} {vdd})
* breakpoints every 1 us over the sweep, which the long steps of the hold would skip
Vtick tick 0 pulse(0 1 {t_end} 1u 1u 0 2u {floor((20u+t_ramp)/2u)+1})
Rtick tick 0 1k
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.options gmin=1e-15 reltol=1e-5

.control
* The drift is read from 50 us after release, so a shorter hold cannot be set up.
if $&t_hold lt 100u
  echo void: t_hold is under 100 us
  quit 1
end
tran 20n $&t_stop 0 $&t_max uic

* VBC drift over the hold
let t_from = 2.01u + 50u
meas tran vbc_from find v(xdut.vbc) at=$&t_from
meas tran vbc_end_v find v(xdut.vbc) at=$&t_end
let vbc_drift_mv_ms = (vbc_end_v - vbc_from) * 1e3 / ((t_end - t_from) * 1e3)
let vbc_hold_mv = (vbc_end_v - vbc_from) * 1e3

* the pair_current window on the way up
let t_up = t_end + 20u
meas tran t_lo when v(inp)=0.35 rise=1 from=$&t_up
meas tran t_hi when v(inp)=0.8 rise=1 from=$&t_up
let ipair = i(vsp) * 1e6
meas tran ipair_max max ipair from=$&t_lo to=$&t_hi
meas tran ipair_min min ipair from=$&t_lo to=$&t_hi
meas tran vbc_lo_v find v(xdut.vbc) at=$&t_lo
meas tran vbc_hi_v find v(xdut.vbc) at=$&t_hi
let ipair_dev_pct = max(abs(ipair_max / nominal_ua - 1), abs(ipair_min / nominal_ua - 1)) * 100

* A's range: VBC where the pair comes within 5% of nominal on the way up from 0 V, and where it
* leaves 5% again above 0.8 V
let dev = abs(ipair / nominal_ua - 1) * 100 - 5
meas tran t_top when dev=0 fall=1 from=$&t_up
meas tran t_bottom when dev=0 rise=1 from=$&t_hi
meas tran vbc_top_v find v(xdut.vbc) at=$&t_top
meas tran vbc_bottom_v find v(xdut.vbc) at=$&t_bottom
meas tran vcm_top_v find v(inp) at=$&t_top
meas tran vcm_bottom_v find v(inp) at=$&t_bottom
let top_left_mv = (vbc_top_v - vbc_lo_v) * 1e3
let bottom_left_mv = (vbc_hi_v - vbc_bottom_v) * 1e3
print ipair_dev_pct vbc_drift_mv_ms vbc_hold_mv top_left_mv bottom_left_mv
.endc
.end
