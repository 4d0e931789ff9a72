* cmsweep: fgamp reset with the inputs at vcm_reset, then the input common mode ramped from 0.3 to 0.85 V
* The supply ramps from 0 V in t_ramp with rst and rstg high, both fall t_reset after the ramp, the inputs
* move to 0.3 V from 1 to 6 us after release and ramp to 0.85 V from 8 us after release over t_cm, slowly
* enough to be quasi-static. Figures are read over 0.35 to 0.8 V. Every node starts at 0 V (uic) but the
* inputs (.ic), so both gates start discharged.
.include ../build/spice/fgamp_point.spice
.param cload=100f vcm_reset=0.625 t_cm=200u t_ramp=100n t_reset=2u
.csparam nominal_ua={ipair_nominal_ua}
.csparam t_stop={t_ramp+t_reset+8u+t_cm}
.csparam t_sweep={t_ramp+t_reset+8u}
.csparam vcm_ref={vcm_reset}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {ibias_ua*1e-6}
Vrst rst 0 pwl(0 0 {t_ramp} {vdd} {t_ramp+t_reset} {vdd} {t_ramp+t_reset+10n} 0)
Vrstg rstg 0 pwl(0 0 {t_ramp} {vdd} {t_ramp+t_reset} {vdd} {t_ramp+t_reset+10n} 0)
Vinp inp 0 pwl(0 {vcm_reset} {t_ramp+t_reset+1u} {vcm_reset} {t_ramp+t_reset+6u} 0.3 {t_ramp+t_reset+8u} 0.3 {t_ramp+t_reset+8u+t_cm} 0.85)
Vinn inn 0 pwl(0 {vcm_reset} {t_ramp+t_reset+1u} {vcm_reset} {t_ramp+t_reset+6u} 0.3 {t_ramp+t_reset+8u} 0.3 {t_ramp+t_reset+8u+t_cm} 0.85)
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.ic v(inp)={vcm_reset} v(inn)={vcm_reset}
.options gmin=1e-15 reltol=1e-5

.control
tran 20n $&t_stop uic

* the window: input CM from 0.35 V on the way up to 0.8 V
meas tran t_lo when v(inp)=0.35 rise=1
meas tran t_hi when v(inp)=0.8 rise=1
let ipair = i(vsp) * 1e6
let idd = -i(vdd) * 1e6
meas tran ipair_max max ipair from=$&t_lo to=$&t_hi
meas tran ipair_min min ipair from=$&t_lo to=$&t_hi
meas tran idd_max max idd from=$&t_lo to=$&t_hi
meas tran ipair_lo_ua find ipair at=$&t_lo
meas tran ipair_hi_ua find ipair at=$&t_hi
meas tran vbc_lo_v find v(xdut.vbc) at=$&t_lo
meas tran vbc_hi_v find v(xdut.vbc) at=$&t_hi
let ipair_dev_pct = max(abs(ipair_max / nominal_ua - 1), abs(ipair_min / nominal_ua - 1)) * 100
let idd_ua = idd_max
print ipair_dev_pct idd_ua

* flatness against the run's own current where the ramp passes the reset CM
meas tran t_ref when v(inp)=$&vcm_ref rise=1 td=$&t_sweep
meas tran ipair_ref_ua find ipair at=$&t_ref
let ipair_flat_pct = max(abs(ipair_max / ipair_ref_ua - 1), abs(ipair_min / ipair_ref_ua - 1)) * 100
print ipair_flat_pct
.endc
.end
