* fgquad with d1 and d2 exchanged on its port line, for the bench's port check
.subckt fgquad d2 d1 vsp x inp inn vbc rst vss
XM1_1 d1 fg1 vsp vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.35
XM2_1 d2 fg2 vsp vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.35
.ends fgquad
