* benches_end_early: a card after .end
.include ../build/spice/fgamp_point.spice
.param cload=100f
Cload out 0 {cload}
.end
.param cload=200f
