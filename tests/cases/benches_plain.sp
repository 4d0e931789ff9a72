* benches_plain: the point include and a load, the smallest deck render takes
.include ../build/spice/fgamp_point.spice
.param cload=100f
Cload out 0 {cload}
.end
