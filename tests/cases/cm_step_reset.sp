* cm_step_reset: fgamp reset, the input CM moved to 0.8 V and held, then stepped back to 0.625 V in
* 1 ns just before a second reset (design review, F1 of the review of the held CC2). The second read
* is against the first, as in benches/reentry.sp.
.include ../build/spice/fgamp_point.spice
.param cload=100f vcm_reset=0.625 vcm_away=0.8 t_back=7.98u
.csparam nominal_ua={ipair_nominal_ua}

Vdd vdd 0 pwl(0 0 100n {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {ibias_ua*1e-6}
Vrst rst 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)
Vrstg rstg 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)
Vinp inp 0 pwl(0 {vcm_reset} 5.5u {vcm_reset} 6u {vcm_away} {t_back} {vcm_away} {t_back+1n} {vcm_reset})
Vinn inn 0 pwl(0 {vcm_reset} 5.5u {vcm_reset} 6u {vcm_away} {t_back} {vcm_away} {t_back+1n} {vcm_reset})
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.options gmin=1e-15 reltol=1e-5

.control
tran 2n 13u uic
let ipair = i(vsp) * 1e6
meas tran ipair_first_ua find ipair at=5u
meas tran ipair_away_ua find ipair at=7.9u
meas tran ipair_second_ua find ipair at=13u
let step_dev_pct = abs(ipair_second_ua / ipair_first_ua - 1) * 100
print step_dev_pct
.endc
.end
