* bench_fgblock1: Block I on the fgquad netlist, differential gain from a step after reset
* Rendered by asaku/testbench.py from {{ source }} and {{ netlist }} for corner {{ corner }}; do not edit.
{% import "bench_parts.spice.j2" as parts -%}
{{ header }}
.include {{ netlist }}

Vdd vdd 0 PWL(0 0 {{ ramp }}n {vdd})

* quad with its drains on the loads: d1 (M1) is outn, d2 (M2) is outp
Xq outn outp vsp x inp inn vbc rst 0 fgquad
Vsp vsp 0 0
Vx x 0 {{ vref }}
Vbc vbc 0 {{ vbc }}
{{ parts.loads(devices, cload) }}

* reset from the start, release, then a differential step about the reset level
Vrst rst 0 PWL(0 {vdd} {{ release }}n {vdd} {{ release + fall }}n 0)
Vinp inp 0 PWL(0 {{ vcm }} {{ step }}n {{ vcm }} {{ step + edge }}n {{ vcm + half_step }})
Vinn inn 0 PWL(0 {{ vcm }} {{ step }}n {{ vcm }} {{ step + edge }}n {{ vcm - half_step }})

.option gmin=1e-15 reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear
.tran 0.1n {{ late }}n 0 {{ longest_step }}n

.control
run
let target = {{ target }}
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let gates = v(xq.fg1) - v(xq.fg2)
* meas keeps seven digits, so the gates are read against vbc to see microvolts
let fg1_offset = v(xq.fg1) - v(vbc)
let fg2_offset = v(xq.fg2) - v(vbc)

* gates at the end of the reset, and held before the step
meas tran fg1_reset find fg1_offset at={{ release - settle }}n
meas tran fg2_reset find fg2_offset at={{ release - settle }}n
meas tran ipair_held find i(vsp) at={{ step - settle }}n
meas tran fg1_released find fg1_offset at={{ release + fall + settle }}n
meas tran fg2_released find fg2_offset at={{ release + fall + settle }}n
meas tran fg1_held find fg1_offset at={{ step - settle }}n
meas tran fg2_held find fg2_offset at={{ step - settle }}n
meas tran output_held find output at={{ step - settle }}n
meas tran input_held find input at={{ step - settle }}n
meas tran gates_held find gates at={{ step - settle }}n

* two reads after the step
meas tran output_early find output at={{ early }}n
meas tran output_late find output at={{ late }}n
meas tran input_late find input at={{ late }}n
meas tran gates_late find gates at={{ late }}n

let pair_error = ipair_held / target - 1
let settling = (output_early - output_held) / (output_late - output_held) - 1
if abs(pair_error) gt {{ pair_tolerance }}
  echo error: the pair current after release is $&ipair_held A against a target of $&target A (more than {{ pair_tolerance * 100 }}% off) so the reset left the wrong charge on the gates
else
  if abs(settling) gt {{ settle_tolerance }}
    echo error: the outputs moved by $&settling of the step from {{ early }} ns to {{ late }} ns (more than {{ settle_tolerance }}) so they have not settled
  else
    let ipair_ua = ipair_held * 1e6
    let adm_signed = (output_late - output_held) / (input_late - input_held)
    let adm_db = 20 * log10(abs(adm_signed))
    let wdm = (gates_late - gates_held) / (input_late - input_held)
    let gate_gain = (output_late - output_held) / (gates_late - gates_held)
    let fg_reset_uv = (fg1_reset + fg2_reset) / 2 * 1e6
    let fg_offset_mv = (fg1_held + fg2_held) / 2 * 1e3
    let fg1_drift_uv = (fg1_held - fg1_released) * 1e6
    let fg2_drift_uv = (fg2_held - fg2_released) * 1e6
    let settling_ppm = settling * 1e6
    print ipair_ua adm_signed adm_db wdm gate_gain fg_reset_uv fg_offset_mv fg1_drift_uv fg2_drift_uv settling_ppm
  end
end
.endc
.end
