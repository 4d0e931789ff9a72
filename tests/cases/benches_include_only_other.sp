* benches_include_only_other: another file in place of the point include
.include ../build/spice/fgquad.spice
.param cload=100f
Cload out 0 {cload}
.end
