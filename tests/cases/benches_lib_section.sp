* benches_lib_section: another file by a .lib section
.include ../build/spice/fgamp_point.spice
.lib ../build/spice/fgquad.lib quad
.param cload=100f
Cload out 0 {cload}
.end
