* benches_include_twice: the point include twice
.include ../build/spice/fgamp_point.spice
.include ../build/spice/fgamp_point.spice
.param cload=100f
Cload out 0 {cload}
.end
