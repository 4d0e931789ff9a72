* reentry: fgamp reset, released and held for t_hold with the inputs at vcm_reset, then reset again
* The supply ramps in 100 ns, rst and rstg fall at 2 us and the first read is at 5 us. The second
* reset lasts 2 us from the end of the hold, and the second read is 3 us after it, as the first.
* With carry=1 the run starts from a state carried over as initial conditions (.ic cards): the
* supply is up from the start and there is no first reset, so only the second is read.
.include ../build/spice/fgamp_point.spice
.param cload=100f vcm_reset=0.625 t_hold=20m carry=0
.param t_second={2.01u+t_hold} on={vdd*(1-carry)}
.csparam nominal_ua={ipair_nominal_ua}
.csparam t_hold={t_hold}
.csparam carry={carry}
.csparam t_second={t_second}
.csparam t_stop={t_second+5u}
.csparam t_max={t_hold/200}

Vdd vdd 0 pwl(0 {vdd*carry} 100n {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {ibias_ua*1e-6}
Vrst rst 0 pwl(0 0 100n {on} 2u {on} 2.01u 0 {t_second} 0 {t_second+10n} {vdd} {t_second+2u} {vdd} {t_second+2.01u} 0)
Vrstg rstg 0 pwl(0 0 100n {on} 2u {on} 2.01u 0 {t_second} 0 {t_second+10n} {vdd} {t_second+2u} {vdd} {t_second+2.01u} 0)
Vinp inp 0 {vcm_reset}
Vinn inn 0 {vcm_reset}
* breakpoints every 50 ns over the second reset and read, which the long steps of the hold would skip
Vtick tick 0 pulse(0 1 {t_second} 25n 25n 0 50n 100)
Rtick tick 0 1k
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.options gmin=1e-15 reltol=1e-5

.control
* the drift of the hold is read from 50 us after release
if $&t_hold lt 100u
  echo void: t_hold is under 100 us
  quit 1
end
if $&carry ne 0 and $&carry ne 1
  echo void: carry is neither 0 nor 1
  quit 1
end
* A carried state is held by its .ic cards through the operating point, and the run starts from it.
if $&carry eq 0
  tran 10n $&t_stop 0 $&t_max uic
else
  tran 10n $&t_stop 0 $&t_max
end

let ipair = i(vsp) * 1e6
let idd = -i(vdd) * 1e6
let t_read = t_second + 5u
let t_release = t_second + 2u
meas tran ipair_second_ua find ipair at=$&t_read
meas tran idd_second_ua find idd at=$&t_read
meas tran idd_peak max idd from=$&t_second to=$&t_read
let idd_peak_ua = idd_peak
print idd_peak_ua
meas tran vbc_before_v find v(xdut.vbc) at=$&t_second
meas tran vbc_second_v find v(xdut.vbc) at=$&t_read
meas tran cz2_before_v find v(xdut.cz2) at=$&t_second
let fg1_mv = (v(xdut.xquad.fg1) - v(xdut.vbc)) * 1e3
let fg2_mv = (v(xdut.xquad.fg2) - v(xdut.vbc)) * 1e3
meas tran fg1_second_mv find fg1_mv at=$&t_release
meas tran fg2_second_mv find fg2_mv at=$&t_release

if $&carry eq 0
  meas tran ipair_first_ua find ipair at=5u
  meas tran fg1_first_mv find fg1_mv at=2u
  meas tran fg2_first_mv find fg2_mv at=2u
  * a first reset that has not settled leaves nothing to compare with: no figure
  if abs(fg1_first_mv) gt 1 or abs(fg2_first_mv) gt 1 or abs(ipair_first_ua / nominal_ua - 1) gt 0.05
    echo void: the first reset did not settle
  else
    let reentry_dev_pct = abs(ipair_second_ua / ipair_first_ua - 1) * 100
    print reentry_dev_pct
  end
end
.endc
.end
