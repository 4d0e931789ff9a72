* benches_include_none: no point include
.param cload=100f
Cload out 0 {cload}
.end
