* benches_inc_short: another file by the short form of .include
.include ../build/spice/fgamp_point.spice
.inc ../build/spice/fgquad.spice
.param cload=100f
Cload out 0 {cload}
.end
