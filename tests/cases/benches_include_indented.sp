* benches_include_indented: another file by an indented .include
.include ../build/spice/fgamp_point.spice
  .include ../build/spice/fgquad.spice
.param cload=100f
Cload out 0 {cload}
.end
