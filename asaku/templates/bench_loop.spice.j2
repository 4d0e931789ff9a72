* bench_loop: replica loop of fgamp with ideal coupling and a behavioural error amplifier
* Rendered by asaku/testbench.py from {{ source }} for corner {{ corner }}; do not edit.
{% import "bench_parts.spice.j2" as parts -%}
{{ header }}
Vdd vdd 0 {vdd}

* inputs about the common mode vic
Vic vic 0 {{ vcm_reset }}
Vinp inp vic dc 0 ac 0
Vinn inn vic dc 0 ac 0 180

* Ideal coupling. The weights and the held gate voltage are sources so that
* the control block can switch from reset (gates equal to vbc) to hold.
Vwin win 0 0
Vwbc wbc 0 1
Vfgr fgr 0 0
Vicr icr 0 {{ vcm_reset }}
Bfg1 fg1 0 V = v(fgr) + v(win) * (v(inp) - v(icr)) + v(wbc) * (v(vbc) - v(fgr))
Bfg2 fg2 0 V = v(fgr) + v(win) * (v(inn) - v(icr)) + v(wbc) * (v(vbc) - v(fgr))
{{ parts.block1(devices, "fg1", "fg2", cload) }}

* replica and IB
{{- parts.fingers(devices.M1r, "x", "fg1", "0", "0") }}
{{- parts.fingers(devices.M2r, "x", "fg2", "0", "0") }}
Iib vdd x {{ ib }}
XRX x rx 0 {{ devices.RX.model }} l={{ devices.RX.l }}
Vrx rx vref 0
{{ parts.vref(devices.M3d, iref) }}

* Error amplifier A: gain a0 on V(x) - V(vref), one pole, output clamped.
* The loop is negative because the front end from vbc to x inverts.
Vgain gain 0 1
Vmid mid 0 {{ (low + high) / 2 }}
Bea 0 na I = v(gain) * {{ a0 }} * (v(x) - v(vref))
Rea na 0 1
Cea na 0 {{ 1 / (2 * 3.141592653589793 * pole) }}
Bbc bca 0 V = min(max(v(na) + v(mid), {{ low }}), {{ high }})

* loop break for T: a series source between A and vbc, a short until the last ac
Vloop vbc bca dc 0 ac 0

* A 1 TOhm shunt on every node keeps the ops and the dc sweep on the circuit's branch. Without it, with
* the drawn junctions, the reset op at ss -40 C and the sweep's last step at fs -40 C landed on states
* with vref hundreds of volts below ground and A at its clamp.
.options rshunt=1e12

.control
* reset
op
let vfg_reset_v = v(vbc)
let na_reset = v(na)
if vfg_reset_v gt {{ high - 1e-3 }} or vfg_reset_v lt {{ low + 1e-3 }}
  echo error: the reset state sits at the clamp of A (vbc = $&vfg_reset_v V)
else
  print vfg_reset_v

  * hold at the reset common mode; with A's gain scaled, mid moves so that vbc stays at VFG*
  let mid_hold = vfg_reset_v - {{ ea_gain }} * na_reset
  alter @vfgr[dc] = vfg_reset_v
  alter @vwin[dc] = {{ w_in }}
  alter @vwbc[dc] = {{ w_bc }}
  alter @vgain[dc] = {{ ea_gain }}
  alter @vmid[dc] = mid_hold
  op
  let ipair_ua = i(vsp) * 1e6
  let irep_ua = ({{ ib }} - i(vrx)) * 1e6
  let vbc_v = v(vbc)
  let vout_cm_v = (v(outp) + v(outn)) / 2
  let vref_v = v(vref)
  let vx_v = v(x)
  {{ parts.total("gm1_us", devices.M1, "gm", "1e6") | indent(2) }}
  {{ parts.total("gds1_us", devices.M1, "gds", "1e6") | indent(2) }}
  {{ parts.total("gm3_us", devices.M3, "gm", "1e6") | indent(2) }}
  {{ parts.total("gds3_us", devices.M3, "gds", "1e6") | indent(2) }}
  {{ parts.total("gm3d_us", devices.M3d, "gm", "1e6") | indent(2) }}
  {{ parts.total("gds3d_us", devices.M3d, "gds", "1e6") | indent(2) }}
  {{ parts.total("gm1r", devices.M1r, "gm", "1e6") | indent(2) }}
  {{ parts.total("gm2r", devices.M2r, "gm", "1e6") | indent(2) }}
  {{ parts.total("gds1r", devices.M1r, "gds", "1e6") | indent(2) }}
  {{ parts.total("gds2r", devices.M2r, "gds", "1e6") | indent(2) }}
  {{ parts.total("gmref_us", devices.M3d, "gm", "1e6", "Mref") | indent(2) }}
  {{ parts.total("gdsref_us", devices.M3d, "gds", "1e6", "Mref") | indent(2) }}
  let gmrep_us = gm1r + gm2r
  let gdsrep_us = gds1r + gds2r
  print ipair_ua irep_ua vbc_v vout_cm_v vref_v vx_v
  set ipair_hold = $&ipair_ua
  print gm1_us gds1_us gm3_us gds3_us gm3d_us gds3d_us gmrep_us gdsrep_us gmref_us gdsref_us

  * differential gain at 10 kHz
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  ac lin 1 10e3 10e3
  let adm_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let rcm_kohm = mag((v(outn) - v(cm)) / i(vrcm1)) / 1e3
  print adm_db rcm_kohm
  set adm_value = $&adm_db

  * common-mode gain at 10 kHz, single-ended at outp
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  alter @vic[acmag] = 1
  ac lin 1 10e3 10e3
  let acm_db = db(v(outp) / v(vic))
  let cmrr_db = $adm_value - acm_db
  print acm_db cmrr_db

  * loop gain at 10 kHz through the series source at vbc
  alter @vic[acmag] = 0
  alter @vloop[acmag] = 1
  ac lin 1 10e3 10e3
  let loop = -v(bca) / v(vbc)
  let t_10k = mag(loop)
  let t_phase_deg = ph(loop) * 180 / pi
  let rx_kohm = mag((v(x) - v(vref)) / i(vrx)) / 1e3
  print t_10k t_phase_deg rx_kohm
  alter @vloop[acmag] = 0

  * input common-mode sweep in hold over the CM range
  dc vic 0.35 0.8 5m
  let ipair_sweep = i(vsp) * 1e6
  let vbc_sweep = v(vbc)
  meas dc ipair_cm035_ua find ipair_sweep at=0.35
  meas dc ipair_cm080_ua find ipair_sweep at=0.8
  meas dc vbc_cm035_v find vbc_sweep at=0.35
  meas dc vbc_cm080_v find vbc_sweep at=0.8
  meas dc ipair_sweep_reset find ipair_sweep at={{ vcm_reset }}
  if abs(ipair_sweep_reset - $ipair_hold) gt 1e-3 * $ipair_hold
    echo error: the sweep left the hold solution ($&ipair_sweep_reset uA against $ipair_hold uA at the reset CM)
  end
  let ipair_dev_pct = vecmax(abs(ipair_sweep / {{ nominal * 1e6 }} - 1)) * 100
  print ipair_dev_pct
end
.endc
.end
