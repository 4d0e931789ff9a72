* offset case: MA1 fingers in a subcircuit that is not fgamp
.subckt ea vdd vss x vref vbc
XMA1_1 a1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
XMA1_2 a1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
.ends ea
