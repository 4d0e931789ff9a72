* benches_include_comment: another file by an .include with a trailing comment
.include ../build/spice/fgamp_point.spice
.include ../build/spice/fgquad.spice ; the quad alone
.param cload=100f
Cload out 0 {cload}
.end
