* bench_loopgain: loop gain of the replica loop opened at VBC ({{ mode }}), by voltage and current injection
* Rendered by asaku/block.py from {{ source }} for corner {{ corner }}; do not edit.
{% import "bench_loop_parts.spice.j2" as loop -%}
{{ header }}
{{ loop.circuit(netlist, ibias, vcm_reset, cload, rst, rstg, nodes, nodeset) }}

.control
set wr_singlescale
set wr_vecnames
op
let vbc_v = v(vbc)
let ipair_ua = i(vsp) * 1e6
let fg_offset_mv = (v(xdut.xquad.fg1) - v(vbc)) * 1e3
let rsw_gohm = 1e-9 / {{ switch }}[gds]
print vbc_v ipair_ua fg_offset_mv rsw_gohm

* small-signal values for the hand crossover, in uS
{%- for vector, parts_of in sums.items() %}
let {{ vector }} = 0
{%- for path, value in parts_of %}
let {{ vector }} = {{ vector }} + 1e6 * @m.xdut.{{ path | lower }}[{{ value }}]
{%- endfor %}
{%- endfor %}
print {{ sums | join(" ") }}

* voltage injection, then current injection; T = -(Tv Ti - 1) / (Tv + Ti - 2)
alter @vinj[acmag] = 1
ac dec {{ points }} {{ start }} {{ stop }}
let tv = v(vbca) / v(nb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec {{ points }} {{ start }} {{ stop }}
let ti = -i(vinj) / i(vmb)
let loop = -(ac1.tv * ti - 1) / (ac1.tv + ti - 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
let tmag = mag(loop)
let tphase = cph(loop) * 180 / pi
meas ac fc_hz when tmag=1
meas ac phase_fc find tphase when tmag=1
meas ac t10k find tmag at=10e3
let pm_deg = 180 + phase_fc
let fc_mhz = fc_hz / 1e6
print pm_deg fc_mhz
.endc
.end
