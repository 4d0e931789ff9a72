* bench_leakage: drain junction leakage of one switch, off, with no channel current
* Rendered by asaku/leakage.py for corner {{ corner }}; do not edit.
{{ header }}
* ngspice adds gmin times the junction voltage to every BSIM4 junction current, 0.5 pA at 0.5 V with its
* default of 1e-12, which would hide the femtoamperes at 27 C. We lower gmin so that only the junction is read.
.option gmin={{ gmin }}

* gate and bulk at 0 V, drain and source at the same level so that the channel carries nothing
Vd d 0 {{ bias }}
Vs s 0 {{ bias }}
Vg g 0 0
Vb b 0 0
Xswitch d g s b {{ model }} w={{ w }} l={{ l }} nf=1 {{ junction }}

.control
op
let leak_pa = -i(vd) * 1e12
print leak_pa
.endc
.end
