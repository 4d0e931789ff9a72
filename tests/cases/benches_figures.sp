* benches_figures: one good figure from op, then lines shaped like figures that are not numbers
V1 a 0 1
R1 a 0 1k
.control
op
let good_ma = -i(v1) * 1e3
print good_ma
echo adm_db = 1.2.3
echo acm_db = nan
echo bw_mhz = 1e
.endc
.end
