* benches_no_end: the control block closes but the deck does not end
.include ../build/spice/fgamp_point.spice
.param cload=100f
Cload out 0 {cload}
.control
op
.endc
