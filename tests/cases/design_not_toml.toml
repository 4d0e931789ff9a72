# fgamp written as SPICE instead of TOML

.param ib_ua=3.5 ratio=8
[design
cell = fgamp
XM1 d1 fg1 vsp vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.35
