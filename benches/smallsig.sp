* smallsig: fgamp in held reset, differential and common-mode gain at 10 kHz and the -3 dB bandwidth
* The reset state comes from a short transient with rst high. The gate of a bench copy of the reset
* switch is then swept down from the supply with .dc, the block held in that state by nodesets, to the
* level where the copy reaches its target (20 GOhm, less where the junctions leak); op and ac start at
* that rst level from nodesets taken from the sweep there. rstg stays low.
.include ../build/spice/fgamp_point.spice
.param cload=100f vcm_reset=0.625
* set by the control block: the rst level as a share of the supply, and the nodesets
.param hold=1 sweep=1 ns_vbc=0 ns_x=0 ns_vref=0 ns_outp=0 ns_outn=0 ns_fg1=0 ns_fg2=0

Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vss vss 0 0
Vsp vsp 0 0
Iibias vdd ibias {ibias_ua*1e-6}
Vhold hold 0 {hold}
Erst rst 0 hold 0 {vdd}
Vrstg rstg 0 0
* input common mode and difference
Vcm cm 0 {vcm_reset} ac 0
Vdm dm 0 0 ac 1
Einp inp cm dm 0 0.5
Einn inn cm dm 0 -0.5
Coutp outp 0 {cload}
Coutn outn 0 {cload}
Xdut vdd vss inp inn outp outn vsp ibias rst rstg fgamp

* bench copy of the reset switch: gate on its own sweep, channel at VBC, no current
Vsweep sweep 0 {sweep}
Eswg swg 0 sweep 0 {vdd}
Esw sw 0 xdut.vbc 0 1
Xsw sw swg sw vss sky130_fd_pr__nfet_01v8_lvt W={sw_w} L={sw_l} ad={sw_ad} as={sw_as} pd={sw_pd} ps={sw_ps}

.nodeset v(xdut.vbc)={ns_vbc} v(xdut.x)={ns_x} v(xdut.vref)={ns_vref} v(outp)={ns_outp} v(outn)={ns_outn}
+ v(xdut.xquad.fg1)={ns_fg1} v(xdut.xquad.fg2)={ns_fg2}
.options gmin=1e-15 reltol=1e-5

.control
* reset state
tran 2n 3u uic
meas tran vbc_r find v(xdut.vbc) at=3u
meas tran x_r find v(xdut.x) at=3u
meas tran vref_r find v(xdut.vref) at=3u
meas tran outp_r find v(outp) at=3u
meas tran outn_r find v(outn) at=3u
meas tran fg1_r find v(xdut.xquad.fg1) at=3u
meas tran fg2_r find v(xdut.xquad.fg2) at=3u
meas tran ipair_r find i(vsp) at=3u
set ipair_reset = $&ipair_r
alterparam ns_vbc = $&vbc_r
alterparam ns_x = $&x_r
alterparam ns_vref = $&vref_r
alterparam ns_outp = $&outp_r
alterparam ns_outn = $&outn_r
alterparam ns_fg1 = $&fg1_r
alterparam ns_fg2 = $&fg2_r
reset

* switch copy at its target on the way down. The block stays in reset: with rst itself swept, the
* floating gates leave ngspice to gmin stepping, which passes through nonphysical points. In HSPICE
* mode every point of the sweep still ends in gmin stepping at the cold corners (about 0.1 s a point),
* hence a coarse sweep in steps of 1% of the supply, then a fine one in 0.05% across the crossing.
save all @m.xsw.msky130_fd_pr__nfet_01v8_lvt[gds]
dc vsweep 1 0.2 -0.01
let lrsw = log10(1 / @m.xsw.msky130_fd_pr__nfet_01v8_lvt[gds])

* The target is 20 GOhm, or less where the gate's junction leakage would drop more than 10 mV across
* it. At 125 C S1's drain leaks about 8 pA, more than a 20 GOhm channel can pass, and the gates ran
* away from vbc to the rail. The copy's channel carries nothing, so the current into it is the
* leakage of its two junctions, each about that of one gate.
let leak_a = abs(i(esw)[0]) / 2
let hold_ohm = 20e9
if 10e-3 / leak_a lt hold_ohm
  let hold_ohm = 10e-3 / leak_a
end
let hold_gohm = hold_ohm / 1e9
let ltarget = log10(hold_ohm)
set hold_gohm = $&hold_gohm
set ltarget = $&ltarget
meas dc coarse find v(sweep) when lrsw=$ltarget rise=1
let fine_from = coarse + 0.01
let fine_to = coarse - 0.01
dc vsweep $&fine_from $&fine_to -0.0005
let lrsw = log10(1 / @m.xsw.msky130_fd_pr__nfet_01v8_lvt[gds])
meas dc hold_at find v(sweep) when lrsw=$ltarget rise=1
meas dc vbc_at find v(xdut.vbc) when lrsw=$ltarget rise=1
meas dc x_at find v(xdut.x) when lrsw=$ltarget rise=1
meas dc vref_at find v(xdut.vref) when lrsw=$ltarget rise=1
meas dc outp_at find v(outp) when lrsw=$ltarget rise=1
meas dc outn_at find v(outn) when lrsw=$ltarget rise=1
meas dc fg1_at find v(xdut.xquad.fg1) when lrsw=$ltarget rise=1
meas dc fg2_at find v(xdut.xquad.fg2) when lrsw=$ltarget rise=1
alterparam hold = $&hold_at
alterparam sweep = $&hold_at
alterparam ns_vbc = $&vbc_at
alterparam ns_x = $&x_at
alterparam ns_vref = $&vref_at
alterparam ns_outp = $&outp_at
alterparam ns_outn = $&outn_at
alterparam ns_fg1 = $&fg1_at
alterparam ns_fg2 = $&fg2_at
reset

* operating point at the held level, void unless the switch, the pair current and both gates are
* where the reset puts them
save all @m.xsw.msky130_fd_pr__nfet_01v8_lvt[gds]
op
let rst_v = v(rst)
let rsw_gohm = 1e-9 / @m.xsw.msky130_fd_pr__nfet_01v8_lvt[gds]
let ipair_ua = i(vsp) * 1e6
let vbc_v = v(xdut.vbc)
let fg1_mv = (v(xdut.xquad.fg1) - v(xdut.vbc)) * 1e3
let fg2_mv = (v(xdut.xquad.fg2) - v(xdut.vbc)) * 1e3
* Against the reset state and not the stated nominal, so that a mismatch sample is judged against
* its own current.
let pair_pct = (ipair_ua / ($ipair_reset * 1e6) - 1) * 100
let hold_gohm = $hold_gohm
print rst_v rsw_gohm hold_gohm ipair_ua pair_pct vbc_v fg1_mv fg2_mv
set void = 0
if rsw_gohm lt 0.15 * hold_gohm or rsw_gohm gt 5 * hold_gohm
  echo void: the switch is outside 0.15 to 5 times its target
  set void = 1
end
if abs(pair_pct) gt 10
  echo void: the pair current is over 10% from its reset state
  set void = 1
end
if abs(fg1_mv) gt 50 or abs(fg2_mv) gt 50
  echo void: a gate sits over 50 mV from vbc
  set void = 1
end

* differential
ac dec 20 1e3 1e9
let gdm = mag(v(outp) - v(outn))
meas ac adm find gdm at=10e3
let gdm_deg = cph(v(outp) - v(outn)) * 180 / pi
meas ac adm_deg find gdm_deg at=10e3
let band = gdm - adm / sqrt(2)
meas ac bw_hz when band=0 fall=1
set adm = $&adm
set adm_deg = $&adm_deg
set bw_hz = $&bw_hz

* common mode, to outp and to the difference
alter vdm acmag = 0
alter vcm acmag = 1
ac dec 20 1e3 1e9
let gcm = mag(v(outp))
let gcm_dm = mag(v(outp) - v(outn))
meas ac acm find gcm at=10e3
meas ac acm_dm find gcm_dm at=10e3
let gcm_deg = cph(v(outp)) * 180 / pi
meas ac acm_deg find gcm_deg at=10e3

if $void eq 0
  let adm_db = 20 * log10($adm)
  let acm_db = 20 * log10(acm)
  let cmrr_db = adm_db - acm_db
  let cmrr_dm_db = adm_db - 20 * log10(acm_dm)
  let bw_mhz = $bw_hz / 1e6
  let adm_phase_deg = $adm_deg
  let acm_phase_deg = acm_deg
  print adm_db acm_db cmrr_db cmrr_dm_db bw_mhz adm_phase_deg acm_phase_deg
end
.endc
.end
