* a netlist without an fgquad subcircuit
.subckt fgpair d1 d2 vsp inp inn vss
XM1_1 d1 inp vsp vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.35
XM2_1 d2 inn vsp vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.35
.ends fgpair
