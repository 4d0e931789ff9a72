* sine: fgamp released from a real reset, then a 10 kHz sine on the inputs, differential or common mode
* sine.dat holds the inputs and outputs over whole periods, after one period of settling from t_on.
.include ../build/spice/fgamp_point.spice
.param cload=100f vcm_reset=0.625 amp_dm=1m amp_cm=0 freq=10k t_on=5u periods=2 step=100n
.csparam t_start={t_on+1/freq}
.csparam t_stop={t_on+(1+periods)/freq}
.csparam t_step={step}

Vdd vdd 0 pwl(0 0 100n {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {ibias_ua*1e-6}
Vrst rst 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0)
Vrstg rstg 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0)
* input common mode and difference
Vcm cm 0 sin({vcm_reset} {amp_cm} {freq} {t_on})
Vdm dm 0 sin(0 {amp_dm} {freq} {t_on})
Einp inp cm dm 0 0.5
Einn inn cm dm 0 -0.5
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp
.options gmin=1e-15 reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)
* The step is held to 100 ns, a thousand points a period. Left to its error estimate at reltol 1e-5, the
* step grows while the 0.77 V outputs move by microvolts, a tenth of the 40 uV common-mode output at -48 dB.
tran $&t_step $&t_stop $&t_start $&t_step uic

* uniform grid for the fit
linearize v(inp) v(inn) v(outp) v(outn)
wrdata sine.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
