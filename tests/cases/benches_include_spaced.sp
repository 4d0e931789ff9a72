* benches_include_spaced: another file by a quoted path with a space in it
.include ../build/spice/fgamp_point.spice
.include "../build/spice/fg quad.spice"
.param cload=100f
Cload out 0 {cload}
.end
