* benches_include_other: the point include and another file
.include ../build/spice/fgamp_point.spice
.include ../build/spice/fgquad.spice
.param cload=100f
Cload out 0 {cload}
.end
