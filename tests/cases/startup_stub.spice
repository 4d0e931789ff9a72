* startup_stub: fgamp's start-up nodes as sources, each gate stepping from its ramp offset to a set offset from VBC
.param fg1_mv=0 fg2_mv=0 fg1_us=1 fg2_us=1 peak_mv=20

* FG1 rises peak_mv above VBC and FG2 falls as far below during the ramp
.subckt fgquad vbc
Vfg1 fg1 vbc pwl(0 0 100n {peak_mv*1m} {fg1_us*1u} {peak_mv*1m} {fg1_us*1u+1n} {fg1_mv*1m})
Vfg2 fg2 vbc pwl(0 0 100n {-peak_mv*1m} {fg2_us*1u} {-peak_mv*1m} {fg2_us*1u+1n} {fg2_mv*1m})
.ends fgquad

.subckt fgamp vdd vss inp inn outp outn vsp ibias rst rstg
Vbc vbc vss pwl(0 0 100n 0.5)
Xquad vbc fgquad
Vx x vss 0.6
Vref vref vss 0.6
Ipair vdd vsp pwl(0 0 100n 24u)
Rbias ibias vss 100k
Routp outp vss 1meg
Routn outn vss 1meg
.ends fgamp
