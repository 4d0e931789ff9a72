* bench_block1: Block I of fgamp with ideal gate drive at the nominal pair current
* Rendered by asaku/testbench.py from {{ source }} for corner {{ corner }}; do not edit.
{% import "bench_parts.spice.j2" as parts -%}
{{ header }}
Vdd vdd 0 {vdd}

* gates at vg plus and minus half the differential drive
Vg vg 0 0.5
Vg1 g1 vg dc 0 ac 0.5
Vg2 g2 vg dc 0 ac 0.5 180
{{ parts.block1(devices, "g1", "g2", cload) }}

* antiphase test currents for the output resistance, off until the second ac
Iinjn 0 outn dc 0 ac 0
Iinjp 0 outp dc 0 ac 0 180

.control
let target = {{ target }}

* gate search
dc vg 0 {{ vdd }} 1m
let ipair_sweep = i(vsp)
if vecmax(ipair_sweep) lt target
  echo error: no gate voltage up to {{ vdd }} V gives the target pair current of {{ target }} A
else
  meas dc vg_search when ipair_sweep=$&target rise=1
  alter @vg[dc] = vg_search

  * operating point
  op
  let ipair_ua = i(vsp) * 1e6
  let vg_v = v(vg)
  let vout_cm_v = (v(outp) + v(outn)) / 2
  {{ parts.total("gm1_us", devices.M1, "gm", "1e6") | indent(2) }}
  {{ parts.total("gds1_us", devices.M1, "gds", "1e6") | indent(2) }}
  {{ parts.total("gm3_us", devices.M3, "gm", "1e6") | indent(2) }}
  {{ parts.total("gds3_us", devices.M3, "gds", "1e6") | indent(2) }}
  {{ parts.total("gm3d_us", devices.M3d, "gm", "1e6") | indent(2) }}
  {{ parts.total("gds3d_us", devices.M3d, "gds", "1e6") | indent(2) }}

  * device capacitance on outn with every other node at AC ground
  {{ parts.total("cdrain1", devices.M1, "cdd", "1e15") | indent(2) }}
  {{ parts.total("coverlap1", devices.M1, "cgdo", "1e15") | indent(2) }}
  {{ parts.total("cjunction1", devices.M1, "capbd", "1e15") | indent(2) }}
  {{ parts.total("cdrain3", devices.M3, "cdd", "1e15") | indent(2) }}
  {{ parts.total("coverlap3", devices.M3, "cgdo", "1e15") | indent(2) }}
  {{ parts.total("cjunction3", devices.M3, "capbd", "1e15") | indent(2) }}
  {{ parts.total("cgate3d", devices.M3d, "cgg", "1e15") | indent(2) }}
  {{ parts.total("cgatedrain3d", devices.M3d, "cgd", "1e15") | indent(2) }}
  {{ parts.total("cdraingate3d", devices.M3d, "cdg", "1e15") | indent(2) }}
  {{ parts.total("cdrain3d", devices.M3d, "cdd", "1e15") | indent(2) }}
  {{ parts.total("csource3d", devices.M3d, "cgso", "1e15") | indent(2) }}
  {{ parts.total("cbulk3d", devices.M3d, "cgbo", "1e15") | indent(2) }}
  {{ parts.total("cjunction3d", devices.M3d, "capbd", "1e15") | indent(2) }}
  let cdev1_ff = cdrain1 + coverlap1 + cjunction1
  let cdev3_ff = cdrain3 + coverlap3 + cjunction3
  let cdev3d_ff = cgate3d + cgatedrain3d + cdraingate3d + cdrain3d + csource3d + cbulk3d + cjunction3d
  print ipair_ua vg_v vout_cm_v gm1_us gds1_us gm3_us gds3_us gm3d_us gds3d_us cdev1_ff cdev3_ff cdev3d_ff

  * differential gain
  ac dec 50 1k 10g
  let adm = (v(outp) - v(outn)) / (v(g1) - v(g2))
  let adm_sweep = db(adm)
  * db() drops the sign, so the real part is read as well
  let adm_real = real(adm)
  meas ac adm_db find adm_sweep at=10e3
  meas ac adm_re find adm_real at=10e3
  let edge = adm_db - 3
  meas ac bw_hz when adm_sweep=$&edge fall=1
  let bw_mhz = bw_hz / 1e6
  print bw_mhz
  set bw_edge = $&bw_hz

  * output resistance and capacitance, gates at AC ground
  alter @vg1[acmag] = 0
  alter @vg2[acmag] = 0
  alter @iinjn[acmag] = 1
  alter @iinjp[acmag] = 1
  ac dec 50 1k 10g
  * 1 A goes into each output, so v(outn) reads the impedance in ohms
  let zout = v(outn)
  let rout_sweep = mag(zout) / 1e3
  let rcm_sweep = mag((v(outn) - v(cm)) / i(vrcm1)) / 1e3
  let cout_sweep = imag(1 / zout) / (2 * pi * frequency) * 1e15
  meas ac rout_kohm find rout_sweep at=10e3
  meas ac rcm_kohm find rcm_sweep at=10e3
  meas ac cout_ff find cout_sweep at=$bw_edge
end
.endc
.end
